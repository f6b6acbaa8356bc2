from dataclasses import dataclass

from ..geometry import Box, Drawing
from ..tech import GRID, rule, snap, snap_up

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MAX_ASPECT = 20.0  # capm length over width
VIA_PITCH = 1.0  # um, via3 along a strap, coarser than the rule because the plates carry nA

# Magic counts met4 over met3 as wiring capacitance between the plates even where the
# capm lies between them and shields it (84 aF/um2). The top plates are therefore strapped
# with narrow met4 rather than covered, which keeps that error near 0.4% on prim_mim.
STRAP = 0.4  # um, met4 over each row of via3

# The bottom plate runs past the capm far enough that met3 routed at m3.2 from it
# also clears capm.11, which Magic checks at 1.34 um.
MARGIN = snap_up(rule("capm.11") - rule("m3.2"))


@dataclass(frozen=True)
class Site:
    row: int  # on the drawn grid, dummies included
    column: int
    dummy: bool


@dataclass(frozen=True)
class MimArray:
    """cap_mim_m3_1 units of one size on one met3 bottom plate, top plates joined on met4."""

    name: str
    rows: int
    columns: int
    w: float = 20.0  # um, capm of one unit
    l: float = 20.0  # um
    dummy_ring: bool = False

    ports = ("TOP", "BOT")

    def __post_init__(self):
        for field in ("rows", "columns"):
            value = getattr(self, field)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{field} must be a whole number of at least 1, not {value!r}")
        for field in ("w", "l"):
            value = getattr(self, field)
            if value < rule("capm.1"):
                raise ValueError(f"{field} = {value} um is below the capm width of {rule('capm.1')} um")
            if snap(value) != value:
                raise ValueError(f"{field} = {value} um must lie on the {GRID} um grid")
        aspect = max(self.w, self.l) / min(self.w, self.l)
        if aspect > MAX_ASPECT:
            raise ValueError(f"a {self.w} x {self.l} um unit has an aspect ratio of {aspect:g}, "
                             f"above {MAX_ASPECT:g}")

    # UNITS

    @property
    def units(self) -> int:
        """Active units, the ones that count towards the capacitance."""
        return self.rows * self.columns

    def sites(self) -> list[Site]:
        ring = 1 if self.dummy_ring else 0
        rows, columns = self.rows + 2 * ring, self.columns + 2 * ring
        return [Site(r, c, dummy=not (ring <= r < rows - ring and ring <= c < columns - ring))
                for r in range(rows) for c in range(columns)]

    # SPICE

    def spice(self) -> str:
        size = f"W={self.w:g} L={self.l:g}"
        ring = 1 if self.dummy_ring else 0
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        dummies = 0
        for site in self.sites():
            if site.dummy:
                lines.append(f"XDUM{dummies} BOT BOT {DEVICE} {size}")
                dummies += 1
            else:
                lines.append(f"XC{site.row - ring}_{site.column - ring} TOP BOT {DEVICE} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # LAYOUT

    def plate(self, site: Site) -> Box:
        space = rule("capm.2a")
        x0 = snap(site.column * (self.w + space))
        y0 = snap(site.row * (self.l + space))
        return Box(x0, y0, x0 + self.w, y0 + self.l)

    def draw(self) -> Drawing:
        d = Drawing(self.name)
        sites = self.sites()
        plates = {(s.row, s.column): self.plate(s) for s in sites}
        for plate in plates.values():
            d.rect("capm", plate)

        # active top plates, one strap a row into a spine in the gap on the right
        active = [s for s in sites if not s.dummy]
        rows = sorted({s.row for s in active})
        columns = sorted({s.column for s in active})
        right = plates[(rows[0], columns[-1])].x1
        spine_x0 = snap(right + rule("capm.2a") / 2 - STRAP / 2)
        straps = []
        for row in rows:
            first = plates[(row, columns[0])]
            y0 = snap(first.cy - STRAP / 2)
            straps.append(Box(first.x0, y0, spine_x0 + STRAP, y0 + STRAP))
            for column in columns:
                self.strap_vias(d, plates[(row, column)], straps[-1], "x")
        d.pin("TOP", "met4", straps[0])
        for strap in straps[1:]:
            d.rect("met4", strap)
        d.rect("met4", Box(spine_x0, straps[0].y0, spine_x0 + STRAP, straps[-1].y1))

        if self.dummy_ring:
            self.draw_ring(d, plates)

        # bottom plate, pinned along its lower margin
        extent = self.extent(plates.values())
        sheet = extent.grown(MARGIN)
        d.rect("met3", sheet)
        d.pin("BOT", "met3", Box(sheet.x0, sheet.y0, sheet.x1, extent.y0 - rule("capm.3")))
        return d

    def draw_ring(self, d: Drawing, plates: dict[tuple[int, int], Box]) -> None:
        top, right = self.rows + 1, self.columns + 1
        corner = plates[(0, 0)]
        far = plates[(top, right)]

        # strap along the ring's centre line
        x0, y0 = snap(corner.cx - STRAP / 2), snap(corner.cy - STRAP / 2)
        x1, y1 = snap(far.cx - STRAP / 2) + STRAP, snap(far.cy - STRAP / 2) + STRAP
        sides = {
            "bottom": Box(corner.x0, y0, far.x1, y0 + STRAP),
            "top": Box(corner.x0, y1 - STRAP, far.x1, y1),
            "left": Box(x0, corner.y0, x0 + STRAP, far.y1),
            "right": Box(x1 - STRAP, corner.y0, x1, far.y1),
        }
        for side in sides.values():
            d.rect("met4", side)

        # contacts to each dummy plate, corners from the bottom and top sides only
        for (row, column), plate in plates.items():
            if row in (0, top):
                self.strap_vias(d, plate, sides["bottom" if row == 0 else "top"], "x")
            elif column in (0, right):
                self.strap_vias(d, plate, sides["left" if column == 0 else "right"], "y")

        # Dummy top plates reach the bottom plate through a via3 in every gap between
        # two dummies, which clears both plates by more than capm.5.
        half = rule("via3.1") / 2
        ties = []
        for column in range(right):
            gap = (plates[(0, column)].x1 + plates[(0, column + 1)].x0) / 2
            ties += [(gap, sides["bottom"].cy), (gap, sides["top"].cy)]
        for row in range(top):
            gap = (plates[(row, 0)].y1 + plates[(row + 1, 0)].y0) / 2
            ties += [(sides["left"].cx, gap), (sides["right"].cx, gap)]
        for x, y in ties:
            x, y = snap(x), snap(y)
            d.rect("via3", Box(x - half, y - half, x + half, y + half))

    @staticmethod
    def extent(plates) -> Box:
        plates = list(plates)
        result = plates[0]
        for plate in plates[1:]:
            result = result.union(plate)
        return result

    @staticmethod
    def strap_vias(d: Drawing, plate: Box, strap: Box, along: str) -> None:
        """A row of via3 under a strap, inside the plate by capm.4."""
        size = rule("via3.1")
        inset = rule("capm.4")
        if along == "x":
            start, length = plate.x0 + inset, plate.width - 2 * inset
            across = strap.y0 + (STRAP - size) / 2
        else:
            start, length = plate.y0 + inset, plate.height - 2 * inset
            across = strap.x0 + (STRAP - size) / 2
        count = int((length - size + 1e-9) // VIA_PITCH) + 1
        first = start + (length - (count - 1) * VIA_PITCH - size) / 2
        for k in range(count):
            position = snap(first + k * VIA_PITCH)
            x, y = (position, across) if along == "x" else (across, position)
            d.rect("via3", Box(x, y, x + size, y + size))
