from dataclasses import dataclass

from ..geometry import Box, Drawing, with_area
from ..tech import GRID, diff_contact_end, poly_contact_to_pdiff, rule, snap, snap_up, tap_width

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MIN_LENGTH = 0.35  # um, the project's floor for both devices


def check_device(device: str, w: float, l: float) -> None:
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if l < MIN_LENGTH:
        raise ValueError(f"L = {l} um is below {MIN_LENGTH} um")
    if w < rule("difftap.2"):
        raise ValueError(f"W = {w} um is below {rule('difftap.2')} um")
    if snap(w) != w or snap(l) != l:
        raise ValueError(f"W = {w} um and L = {l} um must lie on the {GRID} um grid")


def inner_strip() -> float:
    """Shared diffusion between two gates, with its licon column."""
    return snap_up(2 * rule("licon.11") + rule("licon.1"))


def is_pmos(device: str) -> bool:
    return device.startswith("pfet")


def device_line(name: str, drain: str, gate: str, source: str, bulk: str,
                device: str, w: float, l: float) -> str:
    return f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} W={w:g} L={l:g}"


def junctions(w: float, shared: bool) -> str:
    """Area and perimeter of a device's source and drain, as SPICE parameters.

    A shared strip lies between two gates, so each side owns half of it; an end strip holds
    a contact past a single gate.
    """
    if shared:
        area, perimeter = w * inner_strip() / 2, w + inner_strip()
    else:
        area, perimeter = w * diff_contact_end(), 2 * (w + diff_contact_end())
    return f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


@dataclass(frozen=True)
class MosFinger:
    """Fingers of one device on shared diffusion, gates contacted on top, a tap at each end."""

    name: str
    device: str
    w: float  # um, per finger
    l: float  # um
    fingers: int = 1

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        if self.fingers < 1:
            raise ValueError("a device needs at least one finger")
        farthest = self.length / 2 + rule("difftap.3")
        if farthest > rule("LU.3"):
            raise ValueError(f"{self.fingers} fingers put diffusion {farthest:.2f} um from a tap, "
                             f"past the {rule('LU.3')} um latch-up limit")

    ports = ("D", "G", "S", "B")

    # SPICE

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for i in range(self.fingers):
            lines.append(device_line(f"M{i}", "D", "G", "S", "B", self.device, self.w, self.l))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # LAYOUT

    @property
    def length(self) -> float:
        """Diffusion length along the current."""
        return 2 * diff_contact_end() + self.fingers * self.l + (self.fingers - 1) * inner_strip()

    def strip_nets(self) -> list[str]:
        return ["S" if k % 2 == 0 else "D" for k in range(self.fingers + 1)]

    def draw(self) -> Drawing:
        d = Drawing(self.name)
        w, l = self.w, self.l
        licon, to_gate = rule("licon.1"), rule("licon.11")
        end = diff_contact_end()
        inner = inner_strip()
        length = self.length
        diff = d.rect("diff", Box(0, 0, length, w))

        # gates
        gate_x = [end + i * (l + inner) for i in range(self.fingers)]
        contact_y0 = snap_up(w + poly_contact_to_pdiff())
        contact = Box(0, contact_y0, 0, contact_y0 + licon)
        poly_top = contact.y1 + rule("licon.8a")
        for x in gate_x:
            d.rect("poly", Box(x, -rule("poly.8"), x + l, poly_top))
        gate_licons = []
        for x in gate_x:
            area = Box(x + rule("licon.8a"), contact.y0, x + l - rule("licon.8a"), contact.y1)
            gate_licons += d.cuts("licon", area, ny=1)
        npc = Box(gate_licons[0].x0, contact.y0, gate_licons[-1].x1, contact.y1)
        d.rect("npc", npc.grown(rule("licon.15")))
        gate_li = d.rect("li", Box(npc.x0 - rule("li.5"), contact.y0, npc.x1 + rule("li.5"), contact.y1))
        mcons = d.cuts("mcon", gate_li, ny=1)
        gate_met1 = Box(mcons[0].x0 - rule("m1.5"), contact.y0 - rule("m1.4"),
                        mcons[-1].x1 + rule("m1.5"), contact.y1 + rule("m1.4"))
        gate_met1 = with_area(gate_met1, rule("m1.6"), "x")
        d.pin("G", "met1", gate_met1)

        # source and drain strips
        edges = [0.0] + [x for g in gate_x for x in (g, g + l)] + [length]
        column = Box(0, rule("licon.5c"), 0, w - rule("licon.5c"))
        stripes = []
        for k, net in enumerate(self.strip_nets()):
            x0, x1 = edges[2 * k], edges[2 * k + 1]
            if k == 0:
                x1 -= to_gate
                x0 = x1 - licon
            elif k == self.fingers:
                x0 += to_gate
                x1 = x0 + licon
            else:
                x0, x1 = x0 + to_gate, x1 - to_gate
            _, metal = d.contact_stack(Box(x0, column.y0, x1, column.y1), "y", "diff")
            stripes.append((net, metal))

        # source bus below, drain bus on met2 across the middle
        bus_w = 0.26
        space = rule("m1.2")
        lowest = min(0.0, min(m.y0 for _, m in stripes))
        source_bus = Box(stripes[0][1].x0, lowest - space - bus_w, stripes[-1][1].x1, lowest - space)
        for net, metal in stripes:
            bottom = source_bus.y0 if net == "S" else min(metal.y0, 0)
            d.rect("met1", Box(metal.x0, bottom, metal.x1, max(metal.y1, w)))
        d.pin("S", "met1", Box(source_bus.x0, source_bus.y0,
                               max(m.x1 for n, m in stripes if n == "S"), source_bus.y1))
        drains = [m for n, m in stripes if n == "D"]
        bus_y = snap(w / 2)
        for metal in drains:
            d.via_stack(metal.cx, bus_y)
        d.pin("D", "met2", Box(drains[0].cx - 0.16, bus_y - 0.13, drains[-1].cx + 0.16, bus_y + 0.13))

        # implants and well
        pmos = is_pmos(self.device)
        d.rect("lvtn", diff.grown(rule("lvtn.4b")))
        tap_w = tap_width()
        tap_h = max(w, snap_up(licon + 2 * rule("licon.7")))
        gap = rule("difftap.3")
        taps = [Box(-gap - tap_w, 0, -gap, tap_h), Box(length + gap, 0, length + gap + tap_w, tap_h)]
        inner_edge = [snap(-gap / 2), snap(length + gap / 2)]
        d.rect("psdm" if pmos else "nsdm",
               Box(inner_edge[0], -rule("psd.5a"), inner_edge[1], w + rule("psd.5a")))
        if pmos:
            well = Box(taps[0].x0, 0, taps[1].x1, tap_h).grown(rule("difftap.8"))
            if well.height < rule("nwell.1"):
                well = well.grown(0, snap_up((rule("nwell.1") - well.height) / 2))
            d.rect("nwell", well)

        # taps at both ends, tied by a bus under the source bus
        bulk_bus = Box(taps[0].x0, source_bus.y0 - space - bus_w, taps[1].x1, source_bus.y0 - space)
        for tap in taps:
            d.rect("tap", tap)
            implant = tap.grown(rule("nsd.5b" if pmos else "psd.5b"))
            if tap.x0 < 0:
                implant = Box(implant.x0, implant.y0, inner_edge[0], implant.y1)
            else:
                implant = Box(inner_edge[1], implant.y0, implant.x1, implant.y1)
            d.rect("nsdm" if pmos else "psdm", implant)
            _, metal = d.contact_stack(tap.grown(0, -rule("licon.7")), "y", "tap")
            d.rect("met1", Box(metal.x0, bulk_bus.y0, metal.x1, max(metal.y1, tap.y1)))
        d.pin("B", "met1", bulk_bus)
        return d
