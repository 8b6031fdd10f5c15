"""Sign-off DRC (the kit's run_drc.py --no_density) on every cell, and a damaged copy."""
import pytest

from conftest import CELLS
from secells.paths import BUILD
from secells.course import damage
from secells.check import drc


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(built, cell):
    r = drc.run(built[cell], cell, BUILD / "drc" / cell)
    print(r.summary())
    assert r.count == 0, r.summary()


def test_spacing_cut_below_rule_is_caught(built):
    cell = CELLS[0]
    bad = damage.spacing_cut(built[cell], cell, BUILD / "damage" / cell / "spacing.gds")
    r = drc.run(bad, cell, BUILD / "damage" / cell / "drc_spacing")
    print(r.summary())
    assert r.by_rule.get("M1.b", 0) > 0, r.summary()
