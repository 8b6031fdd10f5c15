"""A submission's cell frame, from its geometry (every layer), not from its outline alone.

The row template (secells.tech.template) says where a row cell's shapes may lie.  Everything
must lie inside the prBoundary (189/4), except what the kit's own cells put past it, and only
as far as the template's rules put it (REACH, each with its reason):

  NWell  31/0   NW.e past the left and right edges, so that neighbours' wells merge into one;
                up to the template's NWell top above the top edge (NW.e past the N+ well tie
                centred on that edge).  Not below the bottom edge.
  pSD    14/0   the template's pSD overhang past the left and right edges (full width, as the
                kit's: abutted implants merge, no pSD.b notch at the boundary); the substrate
                tie's pSD (pSD.c1 around its Activ) below the bottom edge.  Not above the top edge.
  Activ  1/0    the tie strips are centred on the row edges: tie_half above and below them.
  Cont   6/0    the tie cuts lie in those strips: as Activ.
  Metal1 8/0, its pin shapes 8/2 and labels 8/25: the rails are centred on the row edges:
                rail_half above and below them.
Nothing reaches past the left or right edge but NWell and pSD; no other layer past any edge.

The cell's extent (for the area score) is the prBoundary together with every shape, each layer
pulled in by its allowed reach: a reference cell's extent is its prBoundary; a cell whose rails
run 2.4 um past its outline is 2.4 um wider than its outline says.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from secells.tech import pdk
from secells.tech.template import template

BOUNDARY = (189, 4)
NAMES = {(1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (7, 0): "nSD", (8, 0): "Metal1",
         (8, 2): "Metal1 pin", (8, 25): "Metal1 text", (10, 0): "Metal2", (14, 0): "pSD", (19, 0): "Via1",
         (31, 0): "NWell", (189, 4): "prBoundary"}
MAX_SITES = 100          # a row cell wider than this is not a lab cell: the grader does not run tools on it


@lru_cache(maxsize=1)
def kit_layers() -> frozenset[tuple[int, int]]:
    """Every GDS layer/datatype the kit's KLayout layer properties (sg13g2.lyp) know."""
    text = (pdk.TECH / "klayout" / "tech" / "sg13g2.lyp").read_text()
    return frozenset((int(a), int(b)) for a, b in re.findall(r"<source>\s*(\d+)/(\d+)", text))


def layer_name(ld: tuple[int, int]) -> str:
    return f"{NAMES[ld]} ({ld[0]}/{ld[1]})" if ld in NAMES else f"layer {ld[0]}/{ld[1]}"


def reach(rows: int = 1) -> dict[tuple[int, int], tuple[float, float, float]]:
    """Layer -> (past the left and right edges, below the bottom edge, above the top edge), um.
    A double-height cell (VSS - VDD - VSS, the upper row mirrored) has the substrate tie on both
    its top and bottom edges: NWell stays inside, pSD reaches past both."""
    t = template()
    rail = (0.0, t.rail_half, t.rail_half)
    tie = (0.0, t.tie_half, t.tie_half)
    single = rows == 1
    return {(31, 0): (t.nwell_overhang, 0.0, round(t.nwell_top - t.row_height, 4) if single else 0.0),
            (14, 0): (t.psd_overhang, t.psd_tie_half, 0.0 if single else t.psd_tie_half),
            (1, 0): tie, (6, 0): tie,
            (8, 0): rail, (8, 2): rail, (8, 25): rail}


REASON = {(31, 0): "the well tie's NW.e enclosure, and wells that merge with the neighbours'",
          (14, 0): "the substrate tie's pSD.c1 enclosure, and implants that merge with the neighbours'",
          (1, 0): "the tie strips centred on the row edges", (6, 0): "the tie cuts centred on the row edges",
          (8, 0): "the rails centred on the row edges", (8, 2): "the rails centred on the row edges",
          (8, 25): "the rails centred on the row edges"}


@dataclass
class Frame:
    ok: bool
    problems: list[str]
    width: float                  # prBoundary width (um)
    height: float
    extent: tuple[float, float] = (0.0, 0.0)      # width, height of the geometry's extent (um)
    outside: list[str] = field(default_factory=list)   # shapes past the template's reach
    unknown_layers: list[tuple[int, int]] = field(default_factory=list)


def _layers(ly, cell) -> dict[tuple[int, int], tuple[object, list]]:
    """(layer, datatype) -> (merged Region of polygons, [text points]) of a cell, flattened."""
    import klayout.db as kdb
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = cell.begin_shapes_rec(li)
        reg, pts = kdb.Region(), []
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                pts.append((t.x, t.y))
            elif s.is_box() or s.is_polygon() or s.is_path():
                reg.insert(s.polygon.transformed(it.trans()))
            it.next()
        if not reg.is_empty() or pts:
            out[(info.layer, info.datatype)] = (reg.merged(), pts)
    return out


def _fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".")


def inspect(gds: Path, top: str, rows: int = 1) -> Frame:
    """The frame of `top` in `gds`: boundary, row height, sites, rails, reach, orientation, extent.
    rows: 1 for a row cell, 2 for a double-height cell (VSS - VDD - VSS)."""
    import klayout.db as kdb
    t = template()
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    dbu = ly.dbu
    u = lambda v: int(round(v / dbu))
    layers = _layers(ly, cell)
    unknown = sorted(ld for ld in layers if ld not in kit_layers())
    bnd = layers.get(BOUNDARY, (kdb.Region(), []))[0]
    all_box = kdb.Box()
    for reg, pts in layers.values():
        all_box += reg.bbox()
        for x, y in pts:
            all_box += kdb.Point(x, y)
    if bnd.is_empty():
        ext = (round(all_box.width() * dbu, 3), round(all_box.height() * dbu, 3)) if not all_box.empty() \
            else (0.0, 0.0)
        return Frame(False, ["no cell boundary (layer 189/4): set it with "
                             "'property FIXED_BBOX [box values]' on the box 0 0 W 3.78um"], 0.0, 0.0, ext,
                     unknown_layers=unknown)
    b = bnd.bbox()
    x1, y1, x2, y2 = (round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
    w, h = round(x2 - x1, 3), round(y2 - y1, 3)
    bad = []
    if (x1, y1) != (0, 0):
        bad.append(f"the boundary starts at ({x1:g}, {y1:g}); it must start at (0, 0)")
    if abs(h - rows * t.row_height) > 1e-6:
        what = "a row cell" if rows == 1 else f"this lab's cell ({rows} rows)"
        bad.append(f"the cell is {h:g} um high, off the row height: {what} is {rows * t.row_height:g} um")
    sites = w / t.site_width
    if abs(sites - round(sites)) > 1e-6 or w <= 0:
        bad.append(f"the cell is {w:g} um wide, {sites:.3f} sites: not a multiple of the "
                   f"{t.site_width:g} um site (try {max(1, round(sites)) * t.site_width:g} um)")
    m1 = layers.get((8, 0), (kdb.Region(), []))[0]
    for k in range(rows + 1):
        rail, yc = ("VSS" if k % 2 == 0 else "VDD"), k * t.row_height
        want = kdb.Region(kdb.Box(b.left, b.bottom + u(yc - t.rail_half), b.right, b.bottom + u(yc + t.rail_half)))
        if not (want - m1).is_empty():
            bad.append(f"the {rail} rail does not cover y {yc - t.rail_half:g}..{yc + t.rail_half:g} um "
                       f"across the whole cell in Metal1")
    bad += _upside_down(ly, cell, layers, b, dbu) if rows == 1 else []
    # every shape inside the boundary, but for the template's stated reach
    outside = []
    ext = kdb.Box(b)
    allowed = reach(rows)
    for ld, (reg, pts) in sorted(layers.items()):
        if ld == BOUNDARY:
            continue
        rx, rb, ra = allowed.get(ld, (0.0, 0.0, 0.0))
        win = kdb.Box(b.left - u(rx), b.bottom - u(rb), b.right + u(rx), b.top + u(ra))
        lb = kdb.Box(reg.bbox())
        for x, y in pts:
            lb += kdb.Point(x, y)
        if lb.empty():
            continue
        over = {"left": win.left - lb.left, "right": lb.right - win.right,
                "bottom": win.bottom - lb.bottom, "top": lb.top - win.top}
        past = {k: v * dbu for k, v in over.items() if v > 0}
        if past:
            where = ", ".join(f"{_fmt(v)} um further past the {k} edge" for k, v in past.items())
            allow = "no reach past the prBoundary" if not any((rx, rb, ra)) else \
                (f"{_fmt(rx)} um past the left/right edges, {_fmt(rb)} um below, {_fmt(ra)} um above: "
                 f"{REASON[ld]}")
            outside.append(f"{layer_name(ld)} reaches {where} than the template allows ({allow})")
        ext += kdb.Box(lb.left + u(rx), lb.bottom + u(rb), lb.right - u(rx), lb.top - u(ra))
    if outside:
        bad.append(f"shapes lie outside the cell's prBoundary: {outside[0]}")
        bad += outside[1:]
    extent = (round(ext.width() * dbu, 3), round(ext.height() * dbu, 3))
    return Frame(not bad, bad, w, h, extent, outside, unknown)


def _upside_down(ly, cell, layers, b, dbu) -> list[str]:
    """A cell drawn mirrored about the x axis: VDD on the bottom rail, VSS on the top, NWell below."""
    t = template()
    mid = b.bottom + t.row_height / 2 / dbu
    hints = []
    labels = _labels(ly, cell)
    for name, want_top in (("VDD", True), ("VSS", False)):
        for y in labels.get(name, []):
            if (y > mid) != want_top:
                hints.append(f"{name} is labelled on the {'bottom' if want_top else 'top'} rail")
                break
    nw = layers.get((31, 0))
    if nw is not None and not nw[0].is_empty() and nw[0].bbox().center().y < mid:
        hints.append("the NWell lies in the bottom half")
    if not hints:
        return []
    return ["the cell is drawn upside down (mirrored about the x axis): " + " and ".join(hints) +
            f"; a row cell has VSS on the bottom rail (y = 0), VDD on the top rail (y = {t.row_height:g} um) "
            "and the pMOS devices in the NWell above the nMOS"]


def _labels(ly, cell) -> dict[str, list[int]]:
    out: dict[str, list[int]] = {}
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                tx = s.text.transformed(it.trans())
                out.setdefault(tx.string, []).append(tx.y)
            it.next()
    return out
