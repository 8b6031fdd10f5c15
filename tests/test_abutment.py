"""Abutment: each cell in a placer array, beside itself in every orientation and beside kit cells.

Arrays are built in KLayout (not Magic) and signed off with the kit's DRC deck.
One array per cell: four self rows (rows mirrored as a placer mirrors them, every
left/right and up/down orientation pairing), then three rows with sg13g2_inv_1 and
sg13g2_dlhq_1 in both orientations between copies of the cell.
"""
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CELLS
from secells import BUILD, abutment


@pytest.mark.parametrize("cell", CELLS)
def test_abutment_array_clean(built, cell):
    r = abutment.check_cell(cell)
    print(r.summary())
    assert r.count == 0, r.summary()


def test_shifted_copy_gives_errors(built):
    """Negative control: one copy moved 0.10 um right leaves gaps below M1.b and Act.b."""
    c = "sec_tglat_1"
    r = abutment.check([c], perturb={(0, 2): (100, 0)}, top=f"abut_{c}_shifted",
                       rows=abutment.cell_rows(c))
    print(r.summary())
    assert r.count > 0 and r.by_rule.get("M1.b", 0) > 0, r.summary()


@pytest.mark.parametrize("cell", CELLS)
def test_array_geometry(built, cell):
    """At least 3x2; rows mirrored as a placer mirrors them; every orientation used; kit neighbours."""
    out = BUILD / "abutment" / "geom" / f"{cell}.gds"
    double = abutment.rows_of(cell) == 2
    top = abutment.build_array([cell, *abutment.DEFAULT_KIT], out, top=f"geom_{cell}",
                               rows=abutment.double_rows(cell) if double else abutment.cell_rows(cell))
    ly = kdb.Layout()
    ly.read(str(out))
    orients, per_row = {}, Counter()
    h = round(3.78 / ly.dbu)
    for inst in ly.cell(top).each_inst():
        t = inst.trans
        # the lowest row the cell covers (bbox includes rails/well overhangs)
        row = round(inst.bbox().center().y / h - (1.0 if double and inst.cell.name == cell else 0.5))
        per_row[row] += inst.cell.name == cell
        orients.setdefault(inst.cell.name, set()).add((row % 2, t.angle, t.is_mirror()))
    assert len([r for r, n in per_row.items() if n >= 3]) >= 2
    # even rows R0 / MY (180 deg + mirror), odd rows MX (0 deg + mirror) / R180;
    # a double-height cell (VSS - VDD - VSS) starts on even rows only, in all four orientations
    want = {(0, 0, False), (0, 2, True), (1, 0, True), (1, 2, False)}
    if double:
        want = {(0, 0, False), (0, 2, True), (0, 0, True), (0, 2, False)}
    assert orients[cell] == want, orients[cell]
    for k in abutment.DEFAULT_KIT:
        assert {(0, 0, False), (0, 2, True)} <= orients[k], (k, orients[k])
