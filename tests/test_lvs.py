"""LVS against the hand-written CDL with netgen and the kit's run_lvs.py; damaged copies fail."""
import pytest

from conftest import CELLS
from secells.paths import BUILD
from secells.draw import cells
from secells.course import damage
from secells.check import lvs

TOOLS = {"netgen": lvs.netgen, "klayout": lvs.klayout}


@pytest.mark.parametrize("tool", sorted(TOOLS))
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches_schematic(built, cell, tool):
    r = TOOLS[tool](built[cell], cells.info(cell).cdl, cell, BUILD / "lvs" / cell / tool)
    print(r.summary())
    assert r.match, r.summary()


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_only_contact_removed_is_caught(built, tool):
    cell = CELLS[0]
    work = BUILD / "damage" / cell
    bad = damage.remove_only_contact(built[cell], cell, work / "nocontact.gds")
    r = TOOLS[tool](bad, cells.info(cell).cdl, cell, work / f"lvs_nocontact_{tool}")
    print(r.summary())
    assert not r.match


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_swapped_inputs_are_caught(built, tool):
    cell = "sec_tglat_1"
    work = BUILD / "damage" / cell
    bad = damage.swap_pins(built[cell], cell, work / "swapped.gds", "D", "GATE")
    r = TOOLS[tool](bad, cells.info(cell).cdl, cell, work / f"lvs_swapped_{tool}")
    print(r.summary())
    assert not r.match


def test_size_mismatch_is_a_failure(built, tmp_path):
    """netgen says 'match uniquely' with different sizes; we call that a failure."""
    cell = "sec_tglat_1"
    src = cells.info(cell).cdl.read_text().replace("w=0.90u", "w=0.50u")
    sch = tmp_path / f"{cell}.cdl"
    sch.write_text(src)
    r = lvs.netgen(built[cell], sch, cell, tmp_path / "netgen")
    print(r.summary())
    assert not r.match and "sizes" in r.detail
