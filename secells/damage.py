"""Damaged copies of a cell's GDS, to prove each check can fail (negative controls).

Each function reads a good GDS, applies one fault with KLayout, writes the copy
and returns its path.  The faults are those CI must catch: a spacing cut below
its rule, the only contact of a node removed, two inputs swapped, an inner node
cut, a pin moved off the Metal2 track grid.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .rules import R

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
M1_PIN, M1_TEXT = (8, 2), (8, 25)


def _load(gds: Path, top: str):
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    return ly, cell


def _li(ly, ld):
    return ly.layer(*ld)


def _save(ly, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _um(ly, v: float) -> int:
    return int(round(v / ly.dbu))


def spacing_cut(gds: Path, top: str, out: Path) -> Path:
    """A Metal1 stub placed M1.b minus two grid steps beside a signal pin's Metal1."""
    ly, cell = _load(gds, top)
    pins = kdb.Region(cell.shapes(_li(ly, M1_PIN)))
    m1 = kdb.Region(cell.shapes(_li(ly, METAL1))).merged()
    rails_y = (_um(ly, 0.5), _um(ly, 3.3))
    target = None
    for poly in m1.each():
        b = poly.bbox()
        if b.bottom > rails_y[0] or b.top < rails_y[1]:   # not a rail
            if not (kdb.Region(poly) & pins).is_empty():
                target = b
                break
    if target is None:
        raise ValueError(f"{gds}: no signal pin Metal1 to damage")
    gap = _um(ly, R["M1.b"]) - 2 * _um(ly, 0.005)
    w = _um(ly, R["M1.a"])
    mid = (target.bottom + target.top) // 2
    stub = kdb.Box(target.left - gap - w, mid - 2 * w, target.left - gap, mid + 2 * w)
    cell.shapes(_li(ly, METAL1)).insert(stub)
    return _save(ly, out)


def remove_only_contact(gds: Path, top: str, out: Path, net_hint: str = "poly") -> Path:
    """Remove one poly contact: the only contact joining a gate to its Metal1."""
    ly, cell = _load(gds, top)
    poly = kdb.Region(cell.shapes(_li(ly, GATPOLY)))
    activ = kdb.Region(cell.shapes(_li(ly, ACTIV)))
    shapes = cell.shapes(_li(ly, CONT))
    for s in list(shapes.each()):
        r = kdb.Region(s.bbox())
        if not (r & poly).is_empty() and (r & activ).is_empty():
            shapes.erase(s)
            return _save(ly, out)
    raise ValueError(f"{gds}: no poly contact found")


def swap_pins(gds: Path, top: str, out: Path, a: str, b: str) -> Path:
    """Swap the labels (and pin shapes) of two pins."""
    ly, cell = _load(gds, top)
    found = set()
    for ld in (M1_TEXT, M1_PIN, METAL1):
        shapes = cell.shapes(_li(ly, ld))
        for s in list(shapes.each()):
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                found.add(s.text_string)
                s.text = t
    if found != {a, b}:
        raise ValueError(f"{gds}: labels {a}, {b} not both found (found {sorted(found)})")
    return _save(ly, out)


def cut_inner_node(gds: Path, top: str, out: Path) -> Path:
    """Cut an inner node: remove a Via1 joining internal Metal1 to Metal2 (no pin touches it)."""
    ly, cell = _load(gds, top)
    shapes = cell.shapes(_li(ly, VIA1))
    vias = list(shapes.each())
    if not vias:
        # a cell wired in Metal1 only: cut the first Metal1 wire that is no pin and no rail
        return _cut_m1(ly, cell, gds, out)
    shapes.erase(vias[0])
    return _save(ly, out)


def _cut_m1(ly, cell, gds, out):
    pins = kdb.Region(cell.shapes(_li(ly, M1_PIN)))
    m1 = cell.shapes(_li(ly, METAL1))
    for s in list(m1.each()):
        b = s.bbox()
        if b.width() > 3 * b.height() and (kdb.Region(b) & pins).is_empty() and \
                _um(ly, 0.5) < b.bottom < _um(ly, 3.3):
            m1.erase(s)
            return _save(ly, out)
    raise ValueError(f"{gds}: no inner Metal1 wire to cut")


def move_pin_off_grid(gds: Path, top: str, out: Path, pin: str, dx: float) -> Path:
    """Shift a pin's label and Metal1 pin shape by dx (off the Metal2 track grid)."""
    ly, cell = _load(gds, top)
    d = _um(ly, dx)
    hit = False
    for ld in (M1_TEXT, M1_PIN):
        shapes = cell.shapes(_li(ly, ld))
        for s in list(shapes.each()):
            if s.is_text() and s.text_string == pin:
                s.transform(kdb.Trans(d, 0))
                hit = True
    if not hit:
        raise ValueError(f"{gds}: no pin {pin}")
    return _save(ly, out)
