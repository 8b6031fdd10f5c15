"""A cell's GDS read for its geometry: layers by GDS layer/datatype, pins and the nets they reach.

A pin is the label on 8/25, the 8/2 pin shape under it and every merged Metal1 polygon
touching that shape.  Antenna areas come from a flood over the pin's net:
Metal1 <-> Via1 <-> Metal2, Metal1 -> Cont -> GatPoly (gate = GatPoly & Activ)
and Metal1 -> Cont -> diffusion (Activ - GatPoly pieces).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from secells.tech.rules import core_site

L_BOUNDARY = (189, 4)
L_M1, L_M1PIN, L_M1TXT = (8, 0), (8, 2), (8, 25)
L_V1, L_M2 = (19, 0), (10, 0)
L_V2, L_M3 = (29, 0), (30, 0)
L_ACTIV, L_POLY, L_CONT = (1, 0), (5, 0), (6, 0)

POWER = {"VDD": "POWER", "VSS": "GROUND"}


@dataclass
class CellGeom:
    name: str
    dbu: float
    width: float
    height: float
    layers: dict[tuple[int, int], kdb.Region]
    labels: list[tuple[str, kdb.Point]]

    def region(self, ld: tuple[int, int]) -> kdb.Region:
        return self.layers.get(ld, kdb.Region()).dup()


def read_cell(gds: str | Path, top: str | None = None) -> CellGeom:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise KeyError(f"cell {top} not in {gds}")
    layers: dict[tuple[int, int], kdb.Region] = {}
    labels: list[tuple[str, kdb.Point]] = []
    for ld in (L_BOUNDARY, L_M1, L_M1PIN, L_V1, L_M2, L_V2, L_M3, L_ACTIV, L_POLY, L_CONT, L_M1TXT):
        li = ly.find_layer(*ld)
        if li is None:
            continue
        if ld == L_M1TXT:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    labels.append((t.string, kdb.Point(t.x, t.y)))
                it.next()
        else:
            r = kdb.Region(cell.begin_shapes_rec(li))
            r.merge()
            layers[ld] = r
    if L_BOUNDARY in layers and not layers[L_BOUNDARY].is_empty():
        bb = layers[L_BOUNDARY].bbox()
    else:
        bb = cell.bbox()
    width = round(bb.right * ly.dbu, 3)
    # one row, or a whole number of rows (double-height cells)
    rows = max(1, round(bb.top * ly.dbu / core_site()[1])) if L_BOUNDARY in layers else 1
    height = round(rows * core_site()[1], 3)
    return CellGeom(cell.name, ly.dbu, width, height, layers, sorted(labels, key=lambda t: t[0]))


def pin_metal(g: CellGeom) -> dict[str, kdb.Region]:
    """Pin name -> merged Metal1 polygons touching the pin's 8/2 shape (or its label)."""
    m1 = g.region(L_M1)
    pinshapes = g.region(L_M1PIN)
    out: dict[str, kdb.Region] = {}
    for name, pt in g.labels:
        probe = kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        shapes = pinshapes.interacting(probe)
        if shapes.is_empty():
            shapes = probe
        metal = m1.interacting(shapes)
        if name in out:
            metal = (out[name] + metal).merged()
        out[name] = metal
    return out


def net_of(g: CellGeom, seed_m1: kdb.Region) -> tuple[kdb.Region, kdb.Region]:
    """Flood Metal1/Via1/Metal2 from a Metal1 seed: (net Metal1, net Metal2)."""
    m1_all, m2_all, v1 = g.region(L_M1), g.region(L_M2), g.region(L_V1)
    m1 = m1_all.interacting(seed_m1)
    m2 = kdb.Region()
    while True:
        vias = v1.interacting(m1) + v1.interacting(m2)
        m2n = m2_all.interacting(vias)
        m1n = m1_all.interacting(vias) + m1
        m1n.merge()
        m2n.merge()
        if m1n.count() == m1.count() and m2n.count() == m2.count():
            return m1n, m2n
        m1, m2 = m1n, m2n


def antenna(g: CellGeom, pin_m1: kdb.Region) -> tuple[float, float]:
    """(gate area, diffusion area) in um^2 connected to a pin's net."""
    m1, _ = net_of(g, pin_m1)
    cont = g.region(L_CONT).interacting(m1)
    poly, activ = g.region(L_POLY), g.region(L_ACTIV)
    gate = (poly.interacting(cont) & activ)
    diff = (activ - poly).interacting(cont)
    a = g.dbu * g.dbu
    return gate.area() * a, diff.area() * a


def rects(region: kdb.Region, dbu: float) -> list[tuple[float, float, float, float]]:
    """A Manhattan region as sorted rectangles (horizontal slabs, merged vertically where equal)."""
    out = set()
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            out.add((round(b.left * dbu, 3), round(b.bottom * dbu, 3),
                     round(b.right * dbu, 3), round(b.top * dbu, 3)))
    return sorted(out)


def rects_region(rs, dbu: float) -> kdb.Region:
    r = kdb.Region()
    for x1, y1, x2, y2 in rs:
        r.insert(kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    return r
