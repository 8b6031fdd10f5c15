"""None of our cells is a copy of a kit cell (XOR of Activ, GatPoly, Metal1)."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
from _cells import CELLS as _PINS, _ensure_gds  # noqa: E402

CELLS = sorted(_PINS)


@pytest.fixture(scope="module", params=CELLS)
def our_gds(request):
    return request.param, _ensure_gds(request.param)


def _fake(kit_cell: str, name: str, mirror=False, nudge_metal1=False) -> Path:
    """A copy of a kit cell, renamed `name`, written to build/kitxor/."""
    import klayout.db as kdb
    from secells.tech import pdk
    src = kdb.Layout()
    src.read(str(pdk.KIT_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(src.cell(kit_cell))
    if mirror:
        w = c.bbox_per_layer(ly.find_layer(189, 4)).width()
        c.flatten(True)
        c.transform(kdb.Trans(2, True, w, 0))
    if nudge_metal1:
        li = ly.find_layer(8, 0)
        c.flatten(True)
        shape = next(iter(c.shapes(li).each()))
        shape.transform(kdb.Trans(0, 10))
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
    assert kitxor.equal_kit_cells(_fake("sg13g2_dlhrq_1", "sec_fake"), "sec_fake") == ["sg13g2_dlhrq_1"]


def test_mirrored_copy_is_found():
    from secells.check import kitxor
    assert "sg13g2_inv_1" in kitxor.equal_kit_cells(_fake("sg13g2_inv_1", "sec_fake_my", mirror=True), "sec_fake_my")


def test_altered_copy_is_not_equal():
    from secells.check import kitxor
    assert kitxor.equal_kit_cells(_fake("sg13g2_dlhrq_1", "sec_fake_m1", nudge_metal1=True), "sec_fake_m1") == []
