from dataclasses import dataclass

from ..geometry import Box, Drawing
from ..tech import rule
from .guard import GuardRing
from .mos import check_device, is_pmos
from .rows import Island, RowsLayout, Tap, draw_rows, island_lines, route, spread


def unit_strips(source: str, drain: str, fingers: int) -> list[str]:
    """Strips of one unit, sources outside: S D S for two fingers."""
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def units_island(pattern: list[tuple[str, str]], gate: str, fingers: int) -> Island:
    """Units side by side on one diffusion, each (source, drain), with a dummy at both ends.

    Neighbours share their source strip, so they must share the source net.
    """
    strips = [pattern[0][0]]
    for i, (source, drain) in enumerate(pattern):
        if source != strips[-1]:
            raise ValueError(f"units with sources {strips[-1]} and {source} can't share a strip")
        strips += unit_strips(source, drain, fingers)[0 if i == 0 else 1:]
    strips.append(strips[-1])
    return Island(gates=(gate,) * (len(strips) - 1), strips=tuple(strips))


def check_units(inputs: int, outputs: int, fingers: int) -> None:
    if inputs < 1 or outputs < 1:
        raise ValueError("a mirror needs at least one input and one output unit")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a unit needs an even number of fingers, so that its sources lie outside, "
                         f"not {fingers}")


def substrate_ring(d: Drawing, name: str, margin: float) -> None:
    GuardRing(f"{name}_sub", "p", d.bbox().grown(margin), "VSS").draw(d)


def merge_wells(d: Drawing, layout: RowsLayout) -> None:
    """One well over rows that share a bulk, so that no two wells sit closer than their spacing."""
    if layout.wells:
        box = layout.wells[0]
        for well in layout.wells[1:]:
            box = box.union(well)
        d.rect("nwell", box)


class MirrorLayout:
    """Drawing of a mirror's rows: one well over them for pfets, tracks and pins, and the optional ring."""

    def draw(self) -> Drawing:
        d = Drawing(self.name)
        layout = self.rows_drawn(d)
        if is_pmos(self.device):
            merge_wells(d, layout)
        route(d, layout, [p for p in self.ports if p != "VSS"])
        if self.guard:
            substrate_ring(d, self.name, self.margin)
        return d


@dataclass(frozen=True)
class Mirror(MirrorLayout):
    """A ratioed mirror: input and output units interdigitated in one row, a dummy at each end.

    The input units are diode-connected, and the ratio is the unit count.
    """

    name: str
    device: str
    w: float  # um, per finger
    l: float  # um
    inputs: int = 1  # units
    outputs: int = 1
    fingers: int = 2  # per unit
    per_row: int = 0  # units, all in one row if 0
    guard: bool = False  # p+ substrate ring, pfets only
    margin: float = 0.5  # um, from the rows to the ring

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        check_units(self.inputs, self.outputs, self.fingers)
        if self.per_row < 0:
            raise ValueError("units a row can't be negative")
        if self.guard and not is_pmos(self.device):
            raise ValueError("an nfet mirror taps the substrate itself, so it takes no substrate ring")
        self.rows_drawn(Drawing(self.name))

    @property
    def ports(self) -> list[str]:
        return ["IN", "OUT", "S", "B"] + (["VSS"] if self.guard else [])

    def pattern(self) -> list[str]:
        return ["IN" if k == 0 else "OUT" for k in spread(self.inputs, self.outputs)]

    def islands(self) -> list[Island]:
        pattern = self.pattern()
        size = self.per_row or len(pattern)
        return [units_island([("S", drain) for drain in pattern[i:i + size]], "IN", self.fingers)
                for i in range(0, len(pattern), size)]

    def spice(self) -> str:
        counts: dict[str, int] = {}
        lines = [line for island in self.islands() for line in
                 island_lines(island, self.l, self.device, self.w, "B", {"IN": "A", "OUT": "B"}, counts)]
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *lines, f".ends {self.name}"]) + "\n"

    def rows_drawn(self, d: Drawing) -> RowsLayout:
        rows = [((Tap("B"), island, Tap("B")), self.l) for island in self.islands()]
        return draw_rows(d, rows, self.device, self.w)


@dataclass(frozen=True)
class CascodeMirror(MirrorLayout):
    """A mirror row under a row of cascodes.

    The mirror's gates sit on X, the input's lower drain, and the cascodes' gates on
    IN. With a regulated output the output cascode's gate is the port VC instead,
    and the lower drains X and Y become ports for the amplifier that drives it.
    """

    name: str
    device: str
    w: float  # um, per finger
    l: float  # um, mirror devices
    l_cascode: float = 0.0  # um, that of the mirror devices if 0
    inputs: int = 1
    outputs: int = 1
    fingers: int = 2
    regulated: bool = False
    guard: bool = False
    margin: float = 0.5

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        check_device(self.device, self.w, self.cascode_l)
        check_units(self.inputs, self.outputs, self.fingers)
        if self.guard and not is_pmos(self.device):
            raise ValueError("an nfet mirror taps the substrate itself, so it takes no substrate ring")
        self.rows_drawn(Drawing(self.name))

    @property
    def cascode_l(self) -> float:
        return self.l_cascode or self.l

    @property
    def ports(self) -> list[str]:
        regulated = ["VC", "X", "Y"] if self.regulated else []
        return ["IN", "OUT", *regulated, "S", "B"] + (["VSS"] if self.guard else [])

    def mirror_island(self) -> Island:
        drains = ["X" if k == 0 else "Y" for k in spread(self.inputs, self.outputs)]
        return units_island([("S", drain) for drain in drains], "X", self.fingers)

    def cascode_islands(self) -> list[Island]:
        """Input and output cascodes on diffusion of their own, because their sources differ."""
        output_gate = "VC" if self.regulated else "IN"
        return [units_island([("X", "IN")] * self.inputs, "IN", self.fingers),
                units_island([("Y", "OUT")] * self.outputs, output_gate, self.fingers)]

    def rows(self) -> list[tuple[tuple, float]]:
        return [((Tap("B"), self.mirror_island(), Tap("B")), self.l),
                ((Tap("B"), *self.cascode_islands(), Tap("B")), self.cascode_l)]

    def spice(self) -> str:
        counts: dict[str, int] = {}
        lines = island_lines(self.mirror_island(), self.l, self.device, self.w, "B",
                             {"X": "A", "Y": "B"}, counts)
        for island in self.cascode_islands():
            lines += island_lines(island, self.cascode_l, self.device, self.w, "B",
                                  {"IN": "CA", "OUT": "CB"}, counts)
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *lines, f".ends {self.name}"]) + "\n"

    def rows_drawn(self, d: Drawing) -> RowsLayout:
        return draw_rows(d, self.rows(), self.device, self.w)
