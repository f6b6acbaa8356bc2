from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import DBU, GRID, LABELS, LAYERS, LEF_LAYERS, PINS, rule, snap, snap_up


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grown(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box


# Size and spacing rules of each cut layer
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
}


def cut_count(length: float, size: float, space: float) -> int:
    return max(0, int((length - size + 1e-9) // (size + space)) + 1)


class Drawing:
    """Flat geometry of one cell, in um, with the pins that its ports need."""

    def __init__(self, name: str):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins: list[Pin] = []
        self.uses: dict[str, str] = {}  # LEF USE of a net, SIGNAL unless named
        self._layers = {}

    def _index(self, spec: tuple[int, int]) -> int:
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    @staticmethod
    def _dbox(box: Box) -> db.Box:
        return db.Box(round(snap(box.x0) / DBU), round(snap(box.y0) / DBU),
                      round(snap(box.x1) / DBU), round(snap(box.y1) / DBU))

    def rect(self, layer: str, box: Box) -> Box:
        self.cell.shapes(self._index(LAYERS[layer])).insert(self._dbox(box))
        return box

    def cuts(self, cut: str, area: Box, nx: int | None = None, ny: int | None = None) -> list[Box]:
        """Fill an area with the largest centred array of cuts that fits."""
        size, space = rule(CUTS[cut][0]), rule(CUTS[cut][1])
        nx = cut_count(area.width, size, space) if nx is None else nx
        ny = cut_count(area.height, size, space) if ny is None else ny
        if nx < 1 or ny < 1:
            raise ValueError(f"no {cut} fits in {area}")
        pitch = size + space
        x_start = snap(area.cx - ((nx - 1) * pitch + size) / 2)
        y_start = snap(area.cy - ((ny - 1) * pitch + size) / 2)
        placed = []
        for i in range(nx):
            for j in range(ny):
                x, y = x_start + i * pitch, y_start + j * pitch
                placed.append(self.rect(cut, Box(x, y, x + size, y + size)))
        return placed

    def pin(self, net: str, layer: str, box: Box) -> None:
        """Label a port on metal: drawing, pin shape and text, all in this cell."""
        self.rect(layer, box)
        self.cell.shapes(self._index(PINS[layer])).insert(self._dbox(box))
        x, y = round(snap(box.cx) / DBU), round(snap(box.cy) / DBU)
        self.cell.shapes(self._index(LABELS[layer])).insert(db.Text(net, db.Trans(x, y)))
        self.pins.append(Pin(net, layer, box))

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self._index(LAYERS[layer])))

    def boxes(self, layer: str) -> list[Box]:
        """Bounding boxes of the merged shapes on a layer."""
        found = []
        for polygon in self.region(layer).merged().each():
            b = polygon.bbox()
            found.append(Box(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
        return found

    def bbox(self, layer: str | None = None) -> Box:
        b = self.cell.bbox() if layer is None else self.region(layer).bbox()
        return Box(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)

    def place(self, other: "Drawing", dx: float, dy: float, nets: dict[str, str | None] | None = None,
              keep_pins: bool = False) -> None:
        """Copy another drawing in flat, shifted; its pins come along renamed when asked.

        A pin whose net maps to None is left as bare metal.
        """
        shift = db.Trans(round(snap(dx) / DBU), round(snap(dy) / DBU))
        for spec, index in other._layers.items():
            if spec in PINS.values() or spec in LABELS.values():
                continue
            for shape in other.cell.shapes(index).each():
                self.cell.shapes(self._index(spec)).insert(shape.polygon.transformed(shift))
        if keep_pins:
            nets = nets or {}
            for pin in other.pins:
                net = nets.get(pin.net, pin.net)
                if net is not None:
                    self.pin(net, pin.layer, pin.box.moved(dx, dy))
                    if pin.net in other.uses:
                        self.uses[net] = other.uses[pin.net]

    def write_gds(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def write_lef(self, path: Path) -> None:
        """An abstract with every pin and the rest of the metal as obstruction."""
        bbox = self.bbox()
        if abs(bbox.x0) > 1e-9 or abs(bbox.y0) > 1e-9:
            raise ValueError(f"{self.name} must start at the origin to write LEF")
        lines = [
            "VERSION 5.7 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            f"MACRO {self.name}",
            "  CLASS BLOCK ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {self.name} 0 0 ;",
            f"  SIZE {bbox.width:.3f} BY {bbox.height:.3f} ;",
        ]
        for net in ordered(pin.net for pin in self.pins):
            use = self.uses.get(net, "SIGNAL")
            lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
            for pin in self.pins:
                if pin.net == net:
                    b = pin.box
                    lines += [f"      LAYER {LEF_LAYERS[pin.layer]} ;",
                              f"        RECT {b.x0:.3f} {b.y0:.3f} {b.x1:.3f} {b.y1:.3f} ;"]
            lines += ["    END", f"  END {net}"]
        lines.append("  OBS")
        for layer, lef_name in LEF_LAYERS.items():
            rest = self.region(layer)
            for pin in self.pins:
                if pin.layer == layer:
                    rest -= db.Region(self._dbox(pin.box))
            if rest.is_empty():
                continue
            lines.append(f"    LAYER {lef_name} ;")

            # LEF polygons have no holes, so rings go out as trapezoids, which are
            # rectangles on this Manhattan geometry
            for polygon in rest.merged().decompose_trapezoids_to_region().each():
                if polygon.is_box():
                    b = polygon.bbox()
                    lines.append(f"      RECT {b.left * DBU:.3f} {b.bottom * DBU:.3f} "
                                 f"{b.right * DBU:.3f} {b.top * DBU:.3f} ;")
                else:
                    coords = " ".join(f"{p.x * DBU:.3f} {p.y * DBU:.3f}" for p in polygon.each_point_hull())
                    lines.append(f"      POLYGON {coords} ;")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines))

    def moved_to_origin(self) -> "Drawing":
        """A copy shifted so that its bounding box starts at (0, 0)."""
        bbox = self.bbox()
        moved = Drawing(self.name)
        moved.place(self, -bbox.x0, -bbox.y0, keep_pins=True)
        return moved

    def contact_stack(self, area: Box, along: str, base: str, met1: bool = True,
                      met1_width: float = 0.26) -> tuple[Box, Box | None]:
        """Licons in an area of diff, tap or poly, li over them and, if asked, mcons and met1.

        The li and met1 take their larger enclosure along the row, so a row of cuts
        needs no extra width across it.
        """
        licons = self.cuts("licon", area)
        li = _bounds(licons)
        li = li.grown(0, rule("li.5")) if along == "y" else li.grown(rule("li.5"), 0)
        self.rect("li", li)
        if base == "poly":
            self.rect("npc", _bounds(licons).grown(rule("licon.15")))
        if not met1:
            return li, None
        mcons = self.cuts("mcon", _bounds(licons))
        metal = _bounds(mcons)
        across = max(rule("m1.4"), (met1_width - rule("ct.1")) / 2)
        metal = metal.grown(across, rule("m1.5")) if along == "y" else metal.grown(rule("m1.5"), across)
        self.rect("met1", metal)
        return li, metal

    def via_stack(self, center_x: float, center_y: float, met1_along: str = "y",
                  met2_along: str = "x") -> Box:
        """One via1 with the met1 and met2 pads that it needs, each longer along its wire."""
        center_x, center_y = snap(center_x), snap(center_y)
        half = rule("via.1a") / 2
        cut = Box(center_x - half, center_y - half, center_x + half, center_y + half)
        self.rect("via", cut)
        wide, narrow = rule("via.5a"), rule("via.4a")
        self.rect("met1", cut.grown(narrow, wide) if met1_along == "y" else cut.grown(wide, narrow))
        wide, narrow = rule("m2.5"), rule("m2.4")
        self.rect("met2", cut.grown(narrow, wide) if met2_along == "y" else cut.grown(wide, narrow))
        return cut


def with_area(box: Box, area: float, along: str) -> Box:
    """Stretch a box about its centre until it has at least the given area."""
    if box.width * box.height >= area:
        return box
    if along == "y":
        extra = area / box.width - box.height
        return box.grown(0, snap_up(extra / 2 + GRID))
    extra = area / box.height - box.width
    return box.grown(snap_up(extra / 2 + GRID), 0)


def ordered(names) -> list[str]:
    """Names in order of first appearance, each once."""
    return list(dict.fromkeys(names))


def _bounds(boxes: list[Box]) -> Box:
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result
