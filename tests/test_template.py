"""The row template follows from the kit's rules, and meets the kit's cells at the edges."""
import klayout.db as kdb
import pytest

from secells.tech import pdk
from secells.tech.rules import R, core_site, routing_layer
from secells.tech.template import template

T = template()


def test_row_and_site_from_tech_lef():
    m1, m2 = routing_layer("Metal1"), routing_layer("Metal2")
    assert (T.site_width, T.row_height) == core_site()
    # the row is a whole number of horizontal tracks; the site one vertical track
    assert T.row_height == pytest.approx(9 * m1.pitch)
    assert T.site_width == pytest.approx(m2.pitch)
    assert (T.m1_pitch, T.m1_offset, T.m2_pitch, T.m2_offset) == (m1.pitch, m1.offset, m2.pitch, m2.offset)
    assert m1.direction == "HORIZONTAL" and m2.direction == "VERTICAL"


def test_grid_lists():
    assert T.m2_tracks(1.44) == [0.0, 0.48, 0.96, 1.44]
    ys = T.m1_tracks()
    assert ys[0] == 0.0 and ys[-1] == pytest.approx(T.row_height) and len(ys) == 10


def test_values_follow_rules():
    assert T.tie_half == pytest.approx(R["Cnt.a"] / 2 + R["Cnt.c"])
    assert T.rail_half == pytest.approx(T.tie_half + R["Cnt.c"])
    assert T.psd_tie_half == pytest.approx(T.tie_half + R["pSD.c1"])
    assert T.nwell_top == pytest.approx(T.row_height + T.tie_half + R["NW.e"])
    assert T.nwell_overhang == pytest.approx(R["NW.e"])
    assert T.psd_top == pytest.approx(T.row_height - T.tie_half - R["pSD.d1"])
    # device regions respect every bounding rule
    assert T.n_active_bottom >= T.psd_tie_half + R["pSD.j"] - 1e-9
    assert T.n_active_bottom - R["Gat.c"] >= T.tie_half + R["Gat.d"] - 1e-9
    assert T.n_active_top <= T.nwell_bottom - R["NW.d"] + 1e-9
    assert T.p_active_bottom >= T.nwell_bottom + R["NW.c"] - 1e-9
    assert T.p_active_top <= T.psd_top - R["pSD.i"] + 1e-9
    assert T.m1_low == pytest.approx(T.rail_half + R["M1.b"])


def _kit_boxes(cell, layer, dt):
    ly = kdb.Layout()
    ly.read(str(pdk.KIT_GDS))
    c = ly.cell(cell)
    r = kdb.Region(c.begin_shapes_rec(ly.find_layer(layer, dt))).merged()
    return [b.bbox() for b in r.each()], ly.dbu


@pytest.mark.parametrize("kit_cell", ["sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_nand2_1"])
def test_rails_wells_and_ties_meet_the_kit(kit_cell):
    """Same rail edges, same NWell and pSD edges and tie strips as the kit's cells."""
    m1, dbu = _kit_boxes(kit_cell, 8, 0)
    full = [b for b in m1 if b.bottom * dbu < 0]
    assert any(b.bottom * dbu == pytest.approx(-T.rail_half) for b in full)
    nw, _ = _kit_boxes(kit_cell, 31, 0)
    assert nw[0].top * dbu == pytest.approx(T.nwell_top)
    # wells overlap across the boundary (dlhq_1 reaches 0.25, inv_1 0.24)
    assert -nw[0].left * dbu >= T.nwell_overhang - 1e-9
    act, _ = _kit_boxes(kit_cell, 1, 0)
    assert any(b.bottom * dbu == pytest.approx(-T.tie_half) for b in act)
    psd, _ = _kit_boxes(kit_cell, 14, 0)
    assert any(b.bottom * dbu == pytest.approx(-T.psd_tie_half) and
               b.left * dbu == pytest.approx(-T.psd_overhang) for b in psd)
