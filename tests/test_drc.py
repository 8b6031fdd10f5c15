"""Sign-off DRC (the kit's run_drc.py --no_density) on every cell, and a damaged copy.

Every cell in one DRC run (a gallery of the cells placed apart, each violation given back to its
cell): one start of the deck instead of one per cell.  The damaged copy runs in a gallery beside
a clean cell, which must stay clean: the attribution is checked too."""
import pytest

from conftest import CELLS
from secells.paths import BUILD
from secells.course import damage
from secells.check import drc

pytestmark = pytest.mark.xdist_group("drc")     # the gallery runs once, in one worker


@pytest.fixture(scope="module")
def gallery(built):
    return drc.run_gallery(dict(built), BUILD / "drc" / "gallery")


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(gallery, cell):
    r = gallery[cell]
    print(r.summary())
    assert r.count == 0, r.summary()


def test_spacing_cut_below_rule_is_caught(built):
    cell, clean = CELLS[0], CELLS[1]
    bad = damage.spacing_cut(built[cell], cell, BUILD / "damage" / cell / "spacing.gds")
    r = drc.run_gallery({cell: bad, clean: built[clean]}, BUILD / "damage" / cell / "drc_spacing")
    print(r[cell].summary(), r[clean].summary())
    assert r[cell].by_rule.get("M1.b", 0) > 0, r[cell].summary()
    assert r[clean].count == 0, r[clean].summary()
