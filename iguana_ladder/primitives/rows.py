from dataclasses import dataclass, field

from ..geometry import Box, Drawing, ordered, with_area
from ..tech import diff_contact_end, poly_contact_to_pdiff, rule, snap, snap_up, tap_width
from .mos import check_device, device_line, inner_strip, is_pmos

TRACK = 0.26  # um, met2 track and met1 column width, wide enough to land a via1
TRACK_PITCH = TRACK + rule("m2.2")
COLUMN = rule("licon.1") + 2 * rule("m1.4")  # met1 over a column of mcons

# A via's met1 pad runs past its track, so tracks of two channels that meet in one
# column sit further apart than tracks of one channel.
PAD_OVERHANG = rule("via.1a") / 2 + rule("via.5a") - TRACK / 2
CHANNEL_GAP = max(rule("m2.2"), rule("m1.2") + 2 * PAD_OVERHANG)


@dataclass(frozen=True)
class Island:
    """Fingers on one piece of diffusion: a gate net per finger, a net per strip between them."""

    gates: tuple[str, ...]
    strips: tuple[str, ...]

    def __post_init__(self):
        if not self.gates:
            raise ValueError("an island needs at least one finger")
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"{len(self.gates)} fingers need {len(self.gates) + 1} strips, "
                             f"not {len(self.strips)}")


@dataclass(frozen=True)
class Tap:
    net: str


@dataclass(frozen=True)
class WellBreak:
    """Ends one well and starts the next, nwell.2a apart."""


Item = Island | Tap | WellBreak


@dataclass
class Placed:
    item: Item
    box: Box
    segment: int


@dataclass
class Channel:
    """Horizontal met2 tracks, one a net, that the columns of one side of a row land on."""

    nets: list[str]
    y0: float  # centre of the first track
    step: float  # +pitch going up, -pitch going down
    columns: list[tuple[str, float]] = field(default_factory=list)  # net, x

    def y(self, net: str) -> float:
        return self.y0 + self.nets.index(net) * self.step

    @property
    def far(self) -> float:
        """Outer edge of the last track."""
        last = self.y0 + (len(self.nets) - 1) * self.step
        return last + (TRACK / 2 if self.step > 0 else -TRACK / 2)


@dataclass
class RowsLayout:
    channels: list[Channel]
    wells: list[Box]
    right: float  # right edge of everything drawn in the rows


def length(item: Item, l: float) -> float:
    if isinstance(item, Island):
        return 2 * diff_contact_end() + len(item.gates) * l + (len(item.gates) - 1) * inner_strip()
    if isinstance(item, Tap):
        return tap_width()
    return 0.0


def place(items: tuple[Item, ...], l: float) -> list[Placed]:
    """Items from left to right, difftap.3 apart, wells a well spacing apart."""
    placed, x, segment = [], 0.0, 0
    spacing = rule("difftap.3")
    well_gap = rule("nwell.2a") + 2 * rule("difftap.8")
    previous = None
    for item in items:
        if isinstance(item, WellBreak):
            if previous is None or isinstance(previous, WellBreak):
                raise ValueError("a well break must follow an island or a tap")
            segment += 1
            x = snap_up(x - spacing + well_gap)
            previous = item
            continue
        size = snap_up(length(item, l))
        placed.append(Placed(item, Box(x, 0, x + size, 0), segment))
        x = snap_up(x + size + spacing)
        previous = item
    if not placed or isinstance(items[-1], WellBreak):
        raise ValueError("a row must hold diffusion and must not end in a well break")
    return placed


def check_tap_reach(placed: list[Placed]) -> None:
    """Every island must lie within the latch-up distance of a tap in its own well."""
    limit = rule("LU.3")
    for spot in placed:
        if not isinstance(spot.item, Island):
            continue
        taps = [p.box for p in placed if isinstance(p.item, Tap) and p.segment == spot.segment]
        if not taps:
            raise ValueError("an island has no tap in its well")
        for x in (spot.box.x0, spot.box.cx, spot.box.x1):
            distance = min(min(abs(x - t.x0), abs(x - t.x1)) for t in taps)
            if distance > limit:
                raise ValueError(f"diffusion lies {distance:.2f} um from a tap, past the {limit} um "
                                 f"latch-up limit; add taps or split the row")


def draw_rows(d: Drawing, rows: list[tuple[tuple[Item, ...], float]], device: str, w: float) -> RowsLayout:
    """Rows of islands and taps, each of its own L, with a strip channel below and a gate channel above."""
    pmos = is_pmos(device)
    licon = rule("licon.1")
    end = diff_contact_end()
    inner = inner_strip()
    contact_y = snap_up(w + poly_contact_to_pdiff())  # gate licon, from the row's base
    gate_pad_top = contact_y + licon + rule("m1.5")

    channels: list[Channel] = []
    wells: list[Box] = []
    right = 0.0
    base = 0.0
    for items, l in rows:
        check_device(device, w, l)
        placed = place(items, l)
        check_tap_reach(placed)
        strip_nets = ordered(net for p in placed for net in
                             (p.item.strips if isinstance(p.item, Island) else
                              (p.item.net,) if isinstance(p.item, Tap) else ()))
        gate_nets = ordered(g for p in placed if isinstance(p.item, Island) for g in p.item.gates)

        # channel below, then the row on top of it
        below = Channel(strip_nets, 0, -TRACK_PITCH)
        first = base + TRACK / 2 + (len(strip_nets) - 1) * TRACK_PITCH
        row_y = snap_up(first + TRACK / 2 + CHANNEL_GAP)
        below.y0 = snap(first)
        above = Channel(gate_nets, snap_up(row_y + gate_pad_top + rule("m1.2") + PAD_OVERHANG + TRACK / 2),
                        TRACK_PITCH)
        channels += [below, above]

        # diffusion, taps and their contacts
        tap_h = max(w, snap_up(licon + 2 * rule("licon.7")))
        gate_contacts: list[Box] = []
        for p in placed:
            box = Box(p.box.x0, row_y, p.box.x1, row_y + (w if isinstance(p.item, Island) else tap_h))
            p.box = box
            if isinstance(p.item, Tap):
                d.rect("tap", box)
                _, metal = d.contact_stack(box.grown(0, -rule("licon.7")), "y", "tap", met1_width=COLUMN)
                d.rect("met1", Box(metal.x0, below.y(p.item.net), metal.x1, max(metal.y1, box.y1)))
                below.columns.append((p.item.net, snap(metal.cx)))
                continue
            d.rect("diff", box)
            island = p.item
            gate_x = [box.x0 + end + i * (l + inner) for i in range(len(island.gates))]
            edges = [box.x0] + [x for g in gate_x for x in (g, g + l)] + [box.x1]
            for k, net in enumerate(island.strips):
                x0, x1 = edges[2 * k], edges[2 * k + 1]
                if k == 0:
                    x1 -= rule("licon.11")
                    x0 = x1 - licon
                elif k == len(island.gates):
                    x0 += rule("licon.11")
                    x1 = x0 + licon
                else:
                    x0, x1 = x0 + rule("licon.11"), x1 - rule("licon.11")
                area = Box(x0, row_y + rule("licon.5c"), x1, row_y + w - rule("licon.5c"))
                _, metal = d.contact_stack(area, "y", "diff", met1_width=COLUMN)
                d.rect("met1", Box(metal.x0, below.y(net), metal.x1, max(metal.y1, row_y + w)))
                below.columns.append((net, snap(metal.cx)))

            # gates, each contacted on top and carried up to its track
            for x, net in zip(gate_x, island.gates):
                d.rect("poly", Box(x, row_y - rule("poly.8"), x + l, row_y + contact_y + licon + rule("licon.8a")))
                area = Box(x + rule("licon.8a"), row_y + contact_y, x + l - rule("licon.8a"), row_y + contact_y + licon)
                licons = d.cuts("licon", area, ny=1)
                cut_span = Box(licons[0].x0, area.y0, licons[-1].x1, area.y1)
                gate_contacts.append(cut_span)
                li = with_area(cut_span.grown(rule("li.5"), 0), rule("li.6"), "x")
                d.rect("li", li)
                mcons = d.cuts("mcon", Box(x + l / 2 - licon / 2, area.y0, x + l / 2 + licon / 2, area.y1), ny=1)
                pad = Box(mcons[0].x0 - rule("m1.4"), mcons[0].y0 - rule("m1.5"),
                          mcons[-1].x1 + rule("m1.4"), mcons[-1].y1 + rule("m1.5"))
                cx = snap(x + l / 2)
                d.rect("met1", pad)
                d.rect("met1", Box(cx - TRACK / 2, pad.y0, cx + TRACK / 2, above.y(net)))
                above.columns.append((net, cx))
        if gate_contacts:
            npc = Box(min(b.x0 for b in gate_contacts), row_y + contact_y,
                      max(b.x1 for b in gate_contacts), row_y + contact_y + licon)
            d.rect("npc", npc.grown(rule("licon.15")))

        # implants meet halfway between neighbours, and stop at a well break
        diff_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
        for i, p in enumerate(placed):
            grow = rule("psd.5a")
            x0, x1 = p.box.x0 - grow, p.box.x1 + grow
            if i > 0 and placed[i - 1].segment == p.segment:
                x0 = snap((placed[i - 1].box.x1 + p.box.x0) / 2)
            if i + 1 < len(placed) and placed[i + 1].segment == p.segment:
                x1 = snap((p.box.x1 + placed[i + 1].box.x0) / 2)
            implant = diff_implant if isinstance(p.item, Island) else tap_implant
            d.rect(implant, Box(x0, row_y - grow, x1, row_y + tap_h + grow))
            if isinstance(p.item, Island):
                d.rect("lvtn", p.box.grown(rule("lvtn.4b")))

        # a well over each segment
        if pmos:
            for segment in ordered(p.segment for p in placed):
                spots = [p.box for p in placed if p.segment == segment]
                well = Box(spots[0].x0, row_y, spots[-1].x1, row_y + tap_h).grown(rule("difftap.8"))
                if well.height < rule("nwell.1"):
                    well = well.grown(0, snap_up((rule("nwell.1") - well.height) / 2))
                d.rect("nwell", well)
                wells.append(well)

        right = max(right, placed[-1].box.x1)
        base = above.far + CHANNEL_GAP
    return RowsLayout(channels, wells, right)


def route(d: Drawing, layout: RowsLayout, ports: list[str]) -> float:
    """Vias onto the tracks, met1 joins at the right for nets in several channels, and pins.

    Returns the right edge of the joins.
    """
    half = TRACK / 2
    spans: dict[tuple[str, float], list[float]] = {}
    for channel in layout.channels:
        for net, x in channel.columns:
            d.via_stack(x, channel.y(net))
            spans.setdefault((net, channel.y(net)), []).append(x)

    by_net: dict[str, list[float]] = {}
    for net, y in spans:
        by_net.setdefault(net, []).append(y)
    joined = [net for net, ys in by_net.items() if len(ys) > 1]
    join_x0 = snap_up(layout.right + rule("difftap.3") + half)
    join_x = {net: join_x0 + j * TRACK_PITCH for j, net in enumerate(joined)}
    for net in joined:
        ys = by_net[net]
        d.rect("met1", Box(join_x[net] - half, min(ys), join_x[net] + half, max(ys)))
        for y in ys:
            d.via_stack(join_x[net], y)

    labelled = set()
    reach = rule("via.1a") / 2 + rule("m2.5")
    for (net, y), xs in spans.items():
        x0, x1 = min(xs), max(xs + [join_x.get(net, min(xs))])
        track = Box(x0 - reach, y - half, x1 + reach, y + half)
        if net in ports and net not in labelled:
            d.pin(net, "met2", track)
            labelled.add(net)
        else:
            d.rect("met2", track)
    missing = set(ports) - labelled
    if missing:
        raise ValueError(f"ports {sorted(missing)} reach no track")
    return max([layout.right] + [x + half for x in join_x.values()])


def spread(first: int, second: int) -> list[int]:
    """Indices 0 and 1 spread evenly over first + second places, mirror-symmetric where counts allow."""
    def even(a: int, b: int) -> list[int]:
        out, taken = [], [0, 0]
        n = a + b
        for k in range(n):
            lag = [a * (k + 1) / n - taken[0], b * (k + 1) / n - taken[1]]
            pick = 0 if lag[0] > lag[1] else 1
            out.append(pick)
            taken[pick] += 1
        return out

    if first % 2 and second % 2:
        return even(first, second)
    half = even(first // 2, second // 2)
    middle = [0] * (first % 2) + [1] * (second % 2)
    return half + middle + half[::-1]


def island_lines(island: Island, l: float, device: str, w: float, bulk: str,
                 drains: dict[str, str], counts: dict[str, int]) -> list[str]:
    """A device line a finger, named by the prefix of its drain net; a finger with both strips on one net is a dummy."""
    lines = []
    for k, gate in enumerate(island.gates):
        left, right = island.strips[k], island.strips[k + 1]
        if left == right:
            prefix, drain, source = "DUM", left, right
        elif left in drains or right in drains:
            drain = left if left in drains else right
            source = right if drain == left else left
            prefix = drains[drain]
        else:
            raise ValueError(f"finger {k} joins {left} and {right}, and neither is a drain")
        index = counts.get(prefix, 0)
        counts[prefix] = index + 1
        lines.append(device_line(f"{prefix}{index}", drain, gate, source, bulk, device, w, l))
    return lines
