"""ngspice on the Magic RC netlist agrees with the Verilog model at typical and slow."""
import pytest

from conftest import CELLS
from secells.paths import BUILD
from secells.course import damage
from secells.netlist import extract, pex
from secells.check import funcsim


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_matches_model(built, cell, corner):
    net = pex.extract(cell)
    bad = funcsim.compare(cell, net, corner)
    for m in bad:
        print(f"step {m.step}: {m.pin} model={m.model} spice={m.spice}")
    assert not bad


def test_inner_node_cut_is_caught(built):
    cell = "sec_tglat_1"
    gds = damage.cut_inner_node(built[cell], cell, BUILD / "damage" / cell / "cut" / f"{cell}.gds")
    net = extract.rc_netlist(gds, cell, BUILD / "damage" / cell / "cut_pex")
    bad = funcsim.compare(cell, net, "typ", work=BUILD / "damage" / cell / "cut_sim")
    print(bad)
    assert bad
