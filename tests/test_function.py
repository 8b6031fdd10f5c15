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


def test_fewer_samples_than_vectors_fails(built, tmp_path):
    """A model that leaves every output at x compares nothing: that is a failure, never a pass."""
    cell = "sec_celem_1"
    model = tmp_path / "x.v"
    model.write_text("module sec_celem_1 (A, B, Y, YN);\n  input A, B;\n  output Y, YN;\n"
                     "  assign Y = 1'bx;\n  assign YN = 1'bx;\nendmodule\n")
    with pytest.raises(funcsim.TooFewSamples, match="0 output sample"):
        funcsim.compare(cell, pex.extract(cell), "typ", verilog=model, work=tmp_path)
