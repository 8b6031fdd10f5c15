"""Is one of our cells a copy of a kit cell?  KLayout XOR of Activ, GatPoly and Metal1.

Each of our cells is compared with every cell of the kit's sg13g2_stdcell.gds whose
prBoundary (189/4) has the same size.  Our cell "equals" a kit cell when Activ (1/0),
GatPoly (5/0) and Metal1 (8/0), flattened and merged, XOR to nothing, either as drawn
or mirrored about the vertical axis (MY, x -> W - x) — a mirrored copy is still a copy.
"""
from __future__ import annotations

import sys
from functools import lru_cache
from pathlib import Path

from secells.paths import gds_path
from secells.tech import pdk

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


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


def _regions(ly, cell) -> dict:
    """{layer name: merged Region, flattened} plus the boundary box under '_box'."""
    import klayout.db as kdb
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    out["_box"] = cell.bbox_per_layer(ly.find_layer(*BOUNDARY))
    return out


def _mirror_y(regions: dict) -> dict:
    """Mirror about the boundary's vertical centre line: x -> left + right - x."""
    import klayout.db as kdb
    box = regions["_box"]
    t = kdb.Trans(2, True, box.left + box.right, 0)     # M90 then shift
    return {k: (v.transformed(t) if k != "_box" else v) for k, v in regions.items()}


def _same(a: dict, b: dict) -> bool:
    if a["_box"] != b["_box"]:
        return False
    return all((a[n] ^ b[n]).is_empty() for n in LAYERS)


@lru_cache(maxsize=1)
def _kit():
    """[(name, (W, H) in DBU, regions)] for every kit cell with a prBoundary."""
    ly = _read(str(pdk.KIT_GDS))
    out = []
    for cell in ly.each_cell():
        size = _size(ly, cell)
        if size is not None:
            out.append((cell.name, size, _regions(ly, cell), ly.dbu))
    return out


def xor_counts(gds, top: str, kit_cell: str, mirror: bool = False) -> dict[str, int]:
    """Polygons per layer left by XOR of our `top` against `kit_cell` (diagnostics)."""
    ly = _read(str(gds))
    ours = _regions(ly, ly.cell(top))
    kit = next(r for n, _, r, _ in _kit() if n == kit_cell)
    if mirror:
        ours = _mirror_y(ours)
    return {n: (ours[n] ^ kit[n]).count() for n in LAYERS}


def equal_kit_cells(gds, top: str) -> list[str]:
    """Names of the kit cells our cell `top` in `gds` equals (as drawn, or mirrored MY)."""
    gds = Path(gds)
    ly = _read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    size = _size(ly, cell)
    if size is None:
        raise ValueError(f"{gds}:{top}: no prBoundary {BOUNDARY}")
    ours = _regions(ly, cell)
    mirrored = _mirror_y(ours)
    found = []
    for name, ksize, kregs, kdbu in _kit():
        if abs(kdbu - ly.dbu) > 1e-12:
            raise ValueError(f"dbu {ly.dbu} of {gds} differs from the kit's {kdbu}")
        if ksize != size:
            continue
        if _same(ours, kregs) or _same(mirrored, kregs):
            found.append(name)
    return found


def same_size_kit_cells(gds, top: str) -> list[str]:
    ly = _read(str(gds))
    size = _size(ly, ly.cell(top))
    return [n for n, s, _, _ in _kit() if s == size]


if __name__ == "__main__":
    for arg in sys.argv[1:] or ["sec_tglat_1"]:
        g = gds_path(arg)
        print(arg, "same size:", same_size_kit_cells(g, arg), "equal:", equal_kit_cells(g, arg))
