"""On-grid pin access: where a Via1 can legally land on each signal pin.

A candidate is a crossing of a Metal2 track (x = template().m2_tracks(W), the tech-LEF
Metal2 OFFSET + i*PITCH) with a horizontal track (y = template().m1_tracks()).  It is legal when
  * the V1.a via centred there is enclosed by the pin's Metal1 by V1.c on all sides and V1.c1
    on two opposite sides (either orientation);
  * its Metal2 landing pad (the via grown by Mn.c, and Mn.c1 on two opposite sides, either
    orientation) keeps Mn.b from every other Metal2 of the cell and lies inside the cell's x-extent;
  * the via keeps V1.b from every Via1 of the cell.
All values come from the kit's rules (secells.tech.rules).  The pad is the bare landing pad: its
minimum-area extension (Mn.d) is the router's business and not checked here.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from secells.check import geometry
from secells.paths import gds_path
from secells.tech import lefread
from secells.tech import pdk
from secells.tech.rules import R
from secells.tech.template import template


rule = R.__getitem__


def _grow(box: kdb.Box, dx: int, dy: int) -> kdb.Box:
    return kdb.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    out = []
    for poly in region.merged().each():
        out += [t.bbox() for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
    return out


def _too_close(box: kdb.Box, others: list[kdb.Box], space: int) -> bool:
    """Euclidean spacing below `space` (as the DRC deck measures it); touching/overlap counts too."""
    for o in others:
        dx = max(0, o.left - box.right, box.left - o.right)
        dy = max(0, o.bottom - box.top, box.bottom - o.top)
        if dx * dx + dy * dy < space * space:
            return True
    return False


def count(gds: str | Path, top: str, pins: dict | None = None) -> dict[str, list[tuple[float, float]]]:
    """Legal on-grid Via1 positions per pin.

    `pins`: pin name -> Metal1 of the pin, as a klayout Region (dbu of the GDS) or a list of
    (x1, y1, x2, y2) rectangles in um (e.g. the kit LEF's pin RECTs).  None: the signal pins
    found in the GDS itself (label on 8/25, pin shape 8/2, the Metal1 polygons touching it).
    """
    g = geometry.read_cell(gds, top)
    dbu = g.dbu
    if pins is None:
        pins = {k: v for k, v in geometry.pin_metal(g).items() if k not in geometry.POWER}

    def u(v: float) -> int:
        return int(round(v / dbu))

    half = u(rule("V1.a")) // 2
    v1c, v1c1 = u(rule("V1.c")), u(rule("V1.c1"))
    mnc, mnc1, mnb, v1b = u(rule("Mn.c")), u(rule("Mn.c1")), u(rule("Mn.b")), u(rule("V1.b"))
    m2_all, v1_all = g.region(geometry.L_M2), _boxes(g.region(geometry.L_V1))
    x_max = u(g.width)
    t = template()
    xs = t.m2_tracks(g.width)
    # horizontal tracks over the whole cell (a double-height cell has two rows of them)
    ys = [round(t.m1_offset + j * t.m1_pitch, 4)
          for j in range(int(round((g.height - t.m1_offset) / t.m1_pitch)) + 1)]

    out: dict[str, list[tuple[float, float]]] = {}
    for name in sorted(pins):
        metal = pins[name]
        if not isinstance(metal, kdb.Region):
            metal = geometry.rects_region(metal, dbu)
        metal = metal.merged()
        # Metal2 of the pin's own net (reached through Via1 on its Metal1) is not an obstacle.
        _, own_m2 = geometry.net_of(g, metal) if not g.region(geometry.L_M1).interacting(metal).is_empty() \
            else (None, kdb.Region())
        other_m2 = _boxes(m2_all - own_m2)
        ok = []
        for x in xs:
            for y in ys:
                cx, cy = u(x), u(y)
                via = kdb.Box(cx - half, cy - half, cx + half, cy + half)
                if not metal.interacting(kdb.Region(via)).count():
                    continue
                enclosed = any((kdb.Region(_grow(via, ax, ay)) - metal).is_empty()
                               for ax, ay in ((v1c1, v1c), (v1c, v1c1)))
                if not enclosed:
                    continue
                pad_ok = False
                for ax, ay in ((mnc1, mnc), (mnc, mnc1)):
                    pad = _grow(via, ax, ay)
                    if pad.left < 0 or pad.right > x_max:
                        continue
                    if not _too_close(pad, other_m2, mnb):
                        pad_ok = True
                        break
                if not pad_ok:
                    continue
                if _too_close(via, v1_all, v1b):
                    continue
                ok.append((x, y))
        out[name] = ok
    return out


def kit_count(cell: str, signal_only: bool = True) -> dict[str, list[tuple[float, float]]]:
    """The same count on a kit cell: kit GDS geometry, kit LEF pin RECTs."""
    pins = lefread.parse_pins(pdk.KIT_LEF, cell)
    if signal_only:
        pins = {k: v for k, v in pins.items() if k not in geometry.POWER}
    return count(pdk.KIT_GDS, cell, pins)


def report(cell: str, gds: str | Path | None = None, kit: bool = False) -> str:
    if kit:
        res = kit_count(cell)
    else:
        res = count(gds or gds_path(cell), cell)
    lines = [f"pin access of {cell} (on-grid Via1 positions)"]
    for name, pts in res.items():
        where = " ".join(f"({x:.2f},{y:.2f})" for x, y in pts)
        lines.append(f"  {name:8s} {len(pts):2d}  {where}")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    for c in sys.argv[1:] or ["sec_tglat_1"]:
        print(report(c, kit=c.startswith("sg13g2_")))
