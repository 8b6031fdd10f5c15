"""None of our cells is a copy of a kit cell (XOR of Activ, GatPoly, Cont, Metal1, layer by layer),
and copies are found however they are dressed: every kit cell, any width, all eight orientations,
a shape moved by 10 nm."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
from _cells import CELLS as _PINS, _ensure_gds  # noqa: E402

CELLS = sorted(_PINS)
ORIENTS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
           "MX": (0, True), "MX_R90": (1, True), "MY": (2, True), "MY_R90": (3, True)}


@pytest.fixture(scope="module", params=CELLS)
def our_gds(request):
    return request.param, _ensure_gds(request.param)


def _fake(kit_cell: str, name: str, orient: str = "R0", nudge_metal1=False, wider_by: float = 0.0,
          at_x: float = 0.0) -> Path:
    """A copy of a kit cell, renamed `name`, written to build/kitxor/: in an orientation, with one
    Metal1 shape moved 10 nm, or placed at x = at_x in a cell whose boundary, rails and ties run
    on `wider_by` um past it."""
    import klayout.db as kdb
    from secells.tech import pdk
    src = kdb.Layout()
    src.read(str(pdk.KIT_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(src.cell(kit_cell))
    c.flatten(True)
    rot, mirror = ORIENTS[orient]
    t = kdb.Trans(rot, mirror, 0, 0)
    c.transform(t)
    b = c.bbox_per_layer(ly.find_layer(189, 4))
    c.transform(kdb.Trans(-b.left + int(round(at_x / ly.dbu)), -b.bottom))
    if nudge_metal1:
        li = ly.find_layer(8, 0)
        shape = next(iter(c.shapes(li).each()))
        shape.transform(kdb.Trans(0, 10))
    if wider_by:
        right = int(round((wider_by + at_x) / ly.dbu)) + b.width()
        li = ly.find_layer(189, 4)
        c.shapes(li).clear()
        c.shapes(li).insert(kdb.Box(0, 0, right, 3780))
        for ld, half in (((8, 0), 220), ((1, 0), 150)):        # rails and ties run on
            for yc in (0, 3780):
                c.shapes(ly.find_layer(*ld)).insert(kdb.Box(0, yc - half, right, yc + half))
    out = ROOT / "build" / "kitxor" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_our_cell_is_no_kit_cell(our_gds):
    from secells.check import kitxor
    cell, gds = our_gds
    assert kitxor.equal_kit_cells(gds, cell) == []


def test_copy_of_kit_cell_is_found():
    from secells.check import kitxor
    assert "sg13g2_dlhrq_1" in kitxor.equal_kit_cells(_fake("sg13g2_dlhrq_1", "sec_fake"), "sec_fake")


@pytest.mark.parametrize("orient", sorted(ORIENTS))
def test_copy_in_any_orientation_is_found(orient):
    from secells.check import kitxor
    name = f"sec_fake_{orient.lower()}"
    assert "sg13g2_nand2_1" in kitxor.equal_kit_cells(_fake("sg13g2_nand2_1", name, orient), name)


def test_copy_with_a_shape_moved_10nm_is_a_copy():
    """Issue 12: a kit cell with one Metal1 shape moved 10 nm counts as a copy."""
    from secells.check import kitxor
    assert "sg13g2_dlhrq_1" in kitxor.equal_kit_cells(
        _fake("sg13g2_dlhrq_1", "sec_fake_m1", nudge_metal1=True), "sec_fake_m1")


def test_copy_in_a_wider_cell_is_found():
    """A kit cell two sites in from the left of a cell 5 sites wider (boundary, rails, ties run on)."""
    from secells.check import kitxor
    assert "sg13g2_xor2_1" in kitxor.equal_kit_cells(
        _fake("sg13g2_xor2_1", "sec_fake_wide", wider_by=2.4, at_x=0.96), "sec_fake_wide")


def test_changed_device_is_not_a_copy():
    """Control: a kit inverter whose Metal1 output moved by half a micron is no copy of it."""
    import klayout.db as kdb
    from secells.check import kitxor
    gds = _fake("sg13g2_inv_1", "sec_fake_changed")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell("sec_fake_changed")
    li = ly.find_layer(8, 0)
    m1 = kdb.Region(c.shapes(li)).merged()
    inner = [p for p in m1.each() if 0 < p.bbox().bottom and p.bbox().top < 3780]
    c.shapes(li).insert(kdb.Box(inner[0].bbox().left, 1000, inner[0].bbox().left + 500, 1300).moved(0, 0))
    c.shapes(li).insert(kdb.Box(100, 1500, 700, 1800))
    ly.write(str(gds))
    assert "sg13g2_inv_1" not in kitxor.equal_kit_cells(gds, "sec_fake_changed")
