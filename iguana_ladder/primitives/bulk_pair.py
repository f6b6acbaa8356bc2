from dataclasses import dataclass

from ..geometry import Drawing
from .mirror import substrate_ring, units_island
from .mos import check_device
from .rows import Island, RowsLayout, Tap, WellBreak, draw_rows, island_lines, route

DEVICE = "pfet_01v8_lvt"
ORDER = "ABBA"


@dataclass(frozen=True)
class BulkPair:
    """A bulk-driven pair in four n-wells, ABBA, each well an input with taps of its own.

    Sources and gates are shared. The wells of a side are joined, and the row sits in a
    p+ substrate ring.
    """

    name: str
    w: float  # um, per finger
    l: float  # um
    fingers: int = 2  # per well, between its two dummies
    margin: float = 0.5  # um, from the wells to the ring

    def __post_init__(self):
        check_device(DEVICE, self.w, self.l)
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"a well needs an even number of fingers, so that its sources lie outside, "
                             f"not {self.fingers}")
        self.rows_drawn(Drawing(self.name))

    ports = ("DA", "DB", "S", "G", "INA", "INB", "VSS")

    def island(self, side: str) -> Island:
        return units_island([("S", f"D{side}")], "G", self.fingers)

    def spice(self) -> str:
        counts: dict[str, int] = {}
        lines = []
        for side in ORDER:
            lines += island_lines(self.island(side), self.l, DEVICE, self.w, f"IN{side}",
                                  {"DA": "A", "DB": "B"}, counts)
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *lines, f".ends {self.name}"]) + "\n"

    def rows_drawn(self, d: Drawing) -> RowsLayout:
        items = []
        for k, side in enumerate(ORDER):
            if k:
                items.append(WellBreak())
            items += [Tap(f"IN{side}"), self.island(side), Tap(f"IN{side}")]
        return draw_rows(d, [(tuple(items), self.l)], DEVICE, self.w)

    def draw(self) -> Drawing:
        d = Drawing(self.name)
        route(d, self.rows_drawn(d), [p for p in self.ports if p != "VSS"])
        substrate_ring(d, self.name, self.margin)
        return d
