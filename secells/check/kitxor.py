"""Is one of our cells (or a student's) a copy of a kit cell?  KLayout XOR, layer by layer.

Every cell of the kit's sg13g2_stdcell.gds that has a prBoundary (189/4) and transistors is
compared, whatever its width, in all eight orientations (R0, R90, R180, R270 and their mirrors),
and wherever it could sit inside our cell: the kit cell is placed so that one of its gates lands
on one of ours, and the comparison is made inside the kit cell's prBoundary at that place.  So a
copy is found in a wider cell too (rails and ties run on, or other devices beside it).

Each layer (Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0), flattened and merged, is XORed
separately; differences narrower than 2 x TOL_UM (slivers left by a shape moved a few nm) are
ignored.  Our cell "is" the kit cell when every one of those layers is equal that way: a kit cell
with one Metal1 shape moved 10 nm is still a copy.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from secells.paths import gds_path
from secells.tech import pdk

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)
TOL_UM = 0.010          # differences narrower than 20 nm are slivers of a moved shape, not a design


def _read(path: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(path)
    return ly


def _size(ly, cell) -> tuple[int, int] | None:
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        return None
    box = cell.bbox_per_layer(li)
    return None if box.empty() else (box.width(), box.height())


@dataclass
class Geom:
    box: object                   # prBoundary (kdb.Box)
    layers: dict                  # name -> merged Region
    gates: list                   # gate boxes (GatPoly & Activ), sorted


def _geom(ly, cell) -> Geom:
    import klayout.db as kdb
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        regs[name] = (kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))).merged()
    li = ly.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(li) if li is not None else cell.bbox()
    gates = sorted((p.bbox() for p in (regs["GatPoly"] & regs["Activ"]).merged().each()),
                   key=lambda b: (b.left, b.bottom))
    return Geom(box, regs, gates)


def _oriented(g: Geom, code: int) -> Geom:
    """g in orientation `code` (0..7: rotation code % 4 quarter turns, mirrored if code >= 4),
    moved back so its prBoundary starts at (0, 0)."""
    import klayout.db as kdb
    t = kdb.Trans(code % 4, code >= 4, 0, 0)
    b = g.box.transformed(t)
    t = kdb.Trans(-b.left, -b.bottom) * t
    regs = {k: v.transformed(t) for k, v in g.layers.items()}
    gates = sorted((x.transformed(t) for x in g.gates), key=lambda x: (x.left, x.bottom))
    return Geom(g.box.transformed(t), regs, gates)


@lru_cache(maxsize=1)
def _kit():
    """[(name, dbu, [Geom in each of the 8 orientations])] for every kit cell with a prBoundary
    and at least one transistor."""
    ly = _read(str(pdk.KIT_GDS))
    out = []
    for cell in ly.each_cell():
        if _size(ly, cell) is None:
            continue
        g = _geom(ly, cell)
        if g.gates:
            out.append((cell.name, ly.dbu, [_oriented(g, k) for k in range(8)]))
    return out


def _gate_sizes(gates) -> dict:
    out: dict = {}
    for b in gates:
        out[(b.width(), b.height())] = out.get((b.width(), b.height()), 0) + 1
    return out


def layer_residues(ours: Geom, kit: Geom, dx: int, dy: int, tol: int) -> dict[str, int]:
    """Area (DBU^2) left per layer by XOR of ours against `kit` moved by (dx, dy), inside the
    kit cell's prBoundary there, after differences narrower than 2*tol are dropped."""
    import klayout.db as kdb
    win = kdb.Region(kit.box.moved(dx, dy))
    out = {}
    for name in LAYERS:
        x = (ours.layers[name] & win) ^ (kit.layers[name].moved(dx, dy) & win)
        out[name] = x.sized(-tol).sized(tol).area() if not x.is_empty() else 0
    return out


def _match(ours: Geom, kit: Geom, tol: int) -> dict[str, int] | None:
    """Per-layer residues at the first placement where every layer is equal, else None."""
    have = _gate_sizes(ours.gates)
    for size, n in _gate_sizes(kit.gates).items():
        if have.get(size, 0) < n:
            return None
    g0 = kit.gates[0]
    for g in ours.gates:
        if (g.width(), g.height()) != (g0.width(), g0.height()):
            continue
        dx, dy = g.left - g0.left, g.bottom - g0.bottom
        res = layer_residues(ours, kit, dx, dy, tol)
        if not any(res.values()):
            return res
    return None


def equal_kit_cells(gds, top: str) -> list[str]:
    """Names of the kit cells our cell `top` in `gds` contains a copy of (any width, any of the eight
    orientations, every compared layer equal but for slivers under 2 x TOL_UM)."""
    gds = Path(gds)
    ly = _read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    ours = _geom(ly, cell)
    found = []
    for name, kdbu, orients in _kit():
        if abs(kdbu - ly.dbu) > 1e-12:
            raise ValueError(f"dbu {ly.dbu} of {gds} differs from the kit's {kdbu}")
        tol = int(round(TOL_UM / ly.dbu))
        if any(_match(ours, k, tol) is not None for k in orients):
            found.append(name)
    return found


def same_size_kit_cells(gds, top: str) -> list[str]:
    ly = _read(str(gds))
    size = _size(ly, ly.cell(top))
    return [n for n, _, o in _kit() if (o[0].box.width(), o[0].box.height()) == size]


if __name__ == "__main__":
    for arg in sys.argv[1:] or ["sec_tglat_1"]:
        g = gds_path(arg)
        print(arg, "same size:", same_size_kit_cells(g, arg), "equal:", equal_kit_cells(g, arg))
