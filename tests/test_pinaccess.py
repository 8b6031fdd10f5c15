"""On-grid Via1 pin access: every signal pin of our cells has >= 2 legal positions."""
import klayout.db as kdb
import pytest

from _cells import CELLS, _ensure_gds
from secells.check import geometry
from secells.check import pinaccess

MIN_POSITIONS = 2


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_two_positions_per_pin(cell):
    res = pinaccess.count(_ensure_gds(cell), cell)
    print()
    print(pinaccess.report(cell, _ensure_gds(cell)))
    assert set(res) == set(CELLS[cell])
    few = {p: len(v) for p, v in res.items() if len(v) < MIN_POSITIONS}
    assert not few, f"{cell}: pins with fewer than {MIN_POSITIONS} on-grid Via1 positions: {few}"


def test_kit_dlhq_for_comparison():
    res = pinaccess.kit_count("sg13g2_dlhq_1")
    print()
    print(pinaccess.report("sg13g2_dlhq_1", kit=True))
    assert set(res) == {"D", "GATE", "Q"}
    # the notes: kit input pins mostly have 1 on-grid position
    assert all(len(res[p]) >= 1 for p in ("D", "GATE"))


def _shift_pin(gds, cell, pin, dx, out):
    """A copy of the GDS with the pin's Metal1 polygons (and its pin shape and label) moved by dx um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    metal = geometry.pin_metal(geometry.read_cell(gds, cell))[pin]
    t = kdb.Trans(int(round(dx / ly.dbu)), 0)
    moved = 0
    for ld in (geometry.L_M1, geometry.L_M1PIN, geometry.L_M1TXT):
        shapes = top.shapes(ly.layer(*ld))
        for s in list(shapes.each()):
            if s.is_text():
                hit = s.text.string == pin
            else:
                hit = not metal.interacting(kdb.Region(s.polygon)).is_empty()
            if hit:
                s.transform(t)
                moved += 1
    assert moved >= 3
    ly.write(str(out))
    return out


@pytest.mark.parametrize("cell,pin", [(c, p) for c in sorted(CELLS)
                                      for p, d in sorted(CELLS[c].items()) if d == "input"])
def test_off_grid_pin_is_caught(cell, pin, tmp_path):
    """Negative control: the pin's Metal1 moved by half a Metal2 pitch loses its access."""
    from secells.tech.template import template
    half = template().m2_pitch / 2
    gds = _shift_pin(_ensure_gds(cell), cell, pin, half, tmp_path / f"{cell}.gds")
    before = pinaccess.count(_ensure_gds(cell), cell)[pin]
    after = pinaccess.count(gds, cell)[pin]
    print(f"\n{cell}.{pin}: {len(before)} -> {len(after)} after a {half} um shift")
    assert len(before) >= MIN_POSITIONS
    assert len(after) < MIN_POSITIONS
