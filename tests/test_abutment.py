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
from secells.paths import BUILD
from secells.check import abutment
from secells.draw import cells


@pytest.fixture(scope="module")
def arrays(built):
    """Every cell's array in one DRC run (each violation given back to its array)."""
    return abutment.check_cells(CELLS)


@pytest.mark.xdist_group("abutment")       # the arrays' DRC runs once, in one worker
@pytest.mark.parametrize("cell", CELLS)
def test_abutment_array_clean(arrays, cell):
    r = arrays[cell]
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


# ------------------------------------------------------------------ the kit's QA arrangement
def one_row() -> list[str]:
    from secells.check.geometry import read_cell
    from secells.draw.gds import cell_gds
    return [c for c in cells.names() if abs(read_cell(cell_gds(c), c).height - 3.78) < 1e-6]


def test_kit_qa_arrangement_clean(built):
    """Every cell of ours against every cell of ours and the kit cells they compete with, arranged
    as the kit's libs.qa/stdcells/check_abutment.py arranges its own: one run_drc.py --no_density.
    One-row cells (the arrangement is the kit's, for row cells); the double-height flip-flops are
    abutted with themselves and the kit's cells in test_abutment_clean's arrays."""
    ours = one_row()
    r = abutment.check_qa(ours)
    print(f"neighbours: {sorted(ours) + abutment.competitors(ours)}")
    print(r.summary())
    assert r.count == 0, r.summary()


def test_kit_qa_arrangement_geometry(built):
    """Each tested cell T with each neighbour N: N|T|N in R0, above it N(R180)|T(MX)|N(R180)
    sharing the rail, as the kit's script places them; every pair of ours and every competitor."""
    ours = one_row()
    neighbours = sorted(ours) + abutment.competitors(ours)
    assert {cells.info(c).meta["kit_counterpart"] for c in ours} <= set(neighbours)
    out = BUILD / "abutment" / "geom" / "qa.gds"
    top, pl = abutment.build_qa(ours, neighbours, out, "geom_qa")
    pairs = {(t, n) for *_, t, n in pl}
    assert pairs == {(t, n) for t in ours for n in neighbours}
    ly = kdb.Layout()
    ly.read(str(out))
    h = round(3.78 / ly.dbu)
    placed = {}
    for inst in ly.cell(top).each_inst():
        b = inst.cell.bbox_per_layer(ly.find_layer(189, 4)).transformed(inst.trans)
        placed[(inst.cell.name, b.left, b.bottom)] = (inst.trans.angle, inst.trans.is_mirror())
    for name, orient, x, row, t, n in pl:
        want = {"R0": (0, False), "R180": (2, False), "MX": (0, True)}[orient]
        assert placed[(name, x, row * h)] == want, (name, orient, x, row)
    for k in range(0, len(pl), 3):      # each row: N | T | N edge to edge, T in the middle
        (ln, _, lx, lr, t, n), (tn, _, tx, tr, *_), (rn, _, rx, rr, *_) = pl[k:k + 3]
        assert tn == t and ln == rn == n and lr == tr == rr
        assert lx + round(abutment.boundary(*_cell(n))[0]) == tx
        assert tx + round(abutment.boundary(*_cell(t))[0]) == rx


def _cell(name):
    ly = kdb.Layout()
    ly.read(str(abutment.gds_of(name)))
    return ly, ly.cell(name)


def test_kit_qa_shifted_copy_gives_errors(built):
    """Negative control: the tested cell of one pair moved 0.10 um right: the rule it breaks is named."""
    c = "sec_xor2c_1"
    r = abutment.check_qa([c], [c, "sg13g2_inv_1"], perturb={(c, "sg13g2_inv_1"): (100, 0)},
                          top="abut_qa_shifted")
    print(r.summary())
    assert r.count > 0 and all(n > 0 for n in r.by_rule.values()), r.summary()
