"""Layout primitives: rectangles on Magic's layers, composed into a cell.

A `Cell` is a list of rectangles (um, cell origin at the lower-left of the row)
on Magic's short layer names, plus pins.  Small composable functions add the
row frame, transistor columns, contacts and Metal1 wires.  `magic.py` turns a
Cell into Magic Tcl; nothing here knows about Magic's syntax.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from secells.tech.rules import R
from secells.tech.template import snap, template

T = template()
CNT = R["Cnt.a"]                  # contact cut size
L_MIN = R["Gat.a1"]               # 1.2 V gate length


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        self.x1, self.x2 = sorted((snap(self.x1), snap(self.x2)))
        self.y1, self.y2 = sorted((snap(self.y1), snap(self.y2)))

    @property
    def w(self) -> float:
        return round(self.x2 - self.x1, 4)

    @property
    def h(self) -> float:
        return round(self.y2 - self.y1, 4)

    def contains(self, other: "Rect") -> bool:
        return (self.x1 <= other.x1 + 1e-9 and self.y1 <= other.y1 + 1e-9
                and self.x2 >= other.x2 - 1e-9 and self.y2 >= other.y2 - 1e-9)


@dataclass
class Pin:
    name: str
    direction: str      # input | output | inout
    use: str            # signal | power | ground
    rect: Rect          # a Metal1 rectangle that carries the label


@dataclass
class Cell:
    name: str
    sites: int
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    rows: int = 1        # 2: a double-height cell, the second row mirrored (shared middle rail)

    @property
    def width(self) -> float:
        return snap(self.sites * T.site_width)

    @property
    def height(self) -> float:
        return snap(self.rows * T.row_height)

    def add(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Rect:
        r = Rect(layer, x1, y1, x2, y2)
        self.rects.append(r)
        return r

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def pin(self, name: str, direction: str, rect: Rect, use: str = "signal") -> None:
        self.pins.append(Pin(name, direction, use, rect))

    # -- wiring ------------------------------------------------------------
    def wire(self, points: list[tuple[float, float]], width: float | None = None,
             layer: str = "metal1") -> list[Rect]:
        """A Manhattan path through `points`, `width` wide, square-ended."""
        w = width if width is not None else (R["M1.a"] if layer == "metal1" else R["Gat.a"])
        h = w / 2
        out = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError(f"{self.name}: wire segment {(xa, ya)}->{(xb, yb)} is not Manhattan")
            out.append(self.add(layer, min(xa, xb) - h, min(ya, yb) - h,
                                max(xa, xb) + h, max(ya, yb) + h))
        return out


# -- the row frame --------------------------------------------------------------
def frame(cell: Cell) -> None:
    """Rails, substrate and well ties, NWell: as the kit's cells carry them."""
    W, H = cell.width, cell.height
    cell.add("psubdiff", 0, -T.tie_half, W, T.tie_half)
    cell.add("nsubdiff", 0, H - T.tie_half, W, H + T.tie_half)
    for x in T.tie_cut_centres(W):
        cell.add("psc", x - CNT / 2, -CNT / 2, x + CNT / 2, CNT / 2)
        cell.add("nsc", x - CNT / 2, H - CNT / 2, x + CNT / 2, H + CNT / 2)
    vss = cell.add("metal1", 0, -T.rail_half, W, T.rail_half)
    vdd = cell.add("metal1", 0, H - T.rail_half, W, H + T.rail_half)
    cell.add("nwell", -T.nwell_overhang, T.nwell_bottom, W + T.nwell_overhang, T.nwell_top)
    cell.pin("VDD", "inout", vdd, use="power")
    cell.pin("VSS", "inout", vss, use="ground")


def psd_hints(cell: Cell) -> list[Rect]:
    """Full-width pSD over the substrate tie and over the pMOS half, as the kit draws it."""
    W, H = cell.width, T.row_height
    o = T.psd_overhang
    out = []
    for r in range(cell.rows):     # odd rows are mirrored: their pMOS half lies below
        y0 = r * H
        if r % 2 == 0:
            out += [Rect("psd", -o, y0 - T.psd_tie_half, W + o, y0 + T.psd_tie_half),
                    Rect("psd", -o, y0 + T.psd_bottom, W + o, y0 + T.psd_top)]
        else:
            out += [Rect("psd", -o, y0 + H - T.psd_tie_half, W + o, y0 + H + T.psd_tie_half),
                    Rect("psd", -o, y0 + H - T.psd_top, W + o, y0 + H - T.psd_bottom)]
    return out


# -- contacts ---------------------------------------------------------------------
def diff_contact(cell: Cell, kind: str, x: float, y1: float, y2: float) -> Rect:
    """A column of diffusion contacts centred on x from y1 to y2, with its Metal1 strap.

    Metal1 covers the cuts with M1.c on the sides and the M1.c1 end-cap above and below.
    """
    cell.add("ndc" if kind == "n" else "pdc", x - CNT / 2, y1, x + CNT / 2, y2)
    return cell.add("metal1", x - CNT / 2 - R["M1.c"], y1 - R["M1.c1"],
                    x + CNT / 2 + R["M1.c"], y2 + R["M1.c1"])


def poly_contact(cell: Cell, x: float, y: float, m1_horizontal: bool = False) -> Rect:
    """A poly contact centred at (x, y): poly pad (Cnt.d), cut, Metal1 pad (M1.c1 end-caps)."""
    e = R["Cnt.d"]
    cell.add("poly", x - CNT / 2 - e, y - CNT / 2 - e, x + CNT / 2 + e, y + CNT / 2 + e)
    cell.add("pc", x - CNT / 2, y - CNT / 2, x + CNT / 2, y + CNT / 2)
    ex, ey = (R["M1.c1"], R["M1.c"]) if m1_horizontal else (R["M1.c"], R["M1.c1"])
    return cell.add("metal1", x - CNT / 2 - ex, y - CNT / 2 - ey, x + CNT / 2 + ex, y + CNT / 2 + ey)


def min_area_pad(cell: Cell, layer: str, x: float, y: float, w: float, area: float,
                 vertical: bool = True) -> Rect:
    """A pad of width w centred at (x, y), stretched along one axis to the layer's minimum area."""
    from secells.tech.template import snap_up
    h = snap_up(max(w, area / w))
    if vertical:
        return cell.add(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    return cell.add(layer, x - h / 2, y - w / 2, x + h / 2, y + w / 2)


def poly_pad_height() -> float:
    return CNT + 2 * R["Cnt.d"]


def via1(cell: Cell, x: float, y: float, m1_pad: bool = False, m1_vertical: bool = True) -> None:
    """Via1 with Metal1 and Metal2 pads (V1.c1 / Mn.c1 end-caps)."""
    v = R["V1.a"]
    # Magic's via1 is a contact *area*: its GDS output puts one V1.a cut inside a
    # border of Mn.c, so the area is drawn that much larger than the cut.
    a = v / 2 + R["Mn.c"]
    cell.add("via1", x - a, y - a, x + a, y + a)
    cell.add("metal1", x - v / 2 - R["V1.c"], y - v / 2 - R["V1.c1"],
             x + v / 2 + R["V1.c"], y + v / 2 + R["V1.c1"])
    if m1_pad:   # a via on a poly contact alone: make the Metal1 island M1.d large
        min_area_pad(cell, "metal1", x, y, v + 2 * R["V1.c"], R["M1.d"], vertical=m1_vertical)
    cell.add("metal2", x - v / 2 - R["Mn.c"], y - v / 2 - R["Mn.c1"],
             x + v / 2 + R["Mn.c"], y + v / 2 + R["Mn.c1"])
