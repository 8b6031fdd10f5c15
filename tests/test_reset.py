"""sec_wpffr10_1's RESET_B on its extracted (Magic RC) netlist: asserted while CLK is low and while it
is high, with Q = 1 or ERROR = 1 before it, it clears both; released while CLK is high, the masters'
old value does not come through.  Negative control: without the reset pMOS of master M1's NAND2 the
master keeps its 1 through a reset, and ERROR stays high."""
import pytest

from secells.check import funcsim
from secells.course import damage
from secells.netlist import pex
from secells.paths import BUILD

CELL = "sec_wpffr10_1"
# (CLK, D1, D2, RESET_B) -> (Q, ERROR) after each step (the cell's [test] step_ns)
STEPS = [
    ((0, 1, 1, 0), (0, 0)),    # power-up in reset
    ((0, 1, 1, 1), (0, 0)),
    ((1, 1, 1, 1), (1, 0)),    # Q = 1
    ((0, 1, 1, 1), (1, 0)),    # masters transparent, holding 1
    ((0, 1, 1, 0), (0, 0)),    # reset while CLK is low
    ((0, 1, 1, 1), (0, 0)),
    ((1, 1, 1, 1), (1, 0)),
    ((1, 1, 1, 0), (0, 0)),    # reset while CLK is high
    ((1, 1, 1, 1), (0, 0)),    # released while CLK is high: Q stays 0 until the next rising edge
    ((0, 1, 0, 1), (0, 1)),    # ERROR = 1
    ((1, 1, 0, 1), (0, 1)),    # held while CLK is high
    ((1, 1, 0, 0), (0, 0)),    # reset while CLK is high clears ERROR
    ((1, 1, 0, 1), (0, 0)),    # and it stays low until CLK falls
    ((0, 1, 0, 1), (0, 1)),
    ((0, 1, 0, 0), (0, 0)),    # reset while CLK is low clears ERROR
    ((0, 1, 1, 1), (0, 0)),
    ((1, 1, 1, 1), (1, 0)),    # and the flip-flop captures again
]
FAULT = "MM1_P4R"     # master M1's reset pMOS (NAND2 of X and rb): M1's XB is no longer forced high


def failures(netlist, corner, work):
    """The steps where Q or ERROR on `netlist` differ from STEPS."""
    steps = [(ins, {"Q": q, "ERROR": e}) for ins, (q, e) in STEPS]
    return funcsim.step_failures(CELL, ("CLK", "D1", "D2", "RESET_B"), steps, netlist, corner, work)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_reset_clears_q_and_error_in_both_clock_phases(built, corner):
    bad = failures(pex.extract(CELL), corner, BUILD / "reset" / CELL / "good")
    assert not bad, "\n".join(bad)


def test_missing_reset_transistor_is_caught(built):
    net = damage.remove_device(pex.extract(CELL), CELL, FAULT,
                               BUILD / "reset" / CELL / "fault" / f"{CELL}_rcx.spice")
    bad = failures(net, "typ", BUILD / "reset" / CELL / "fault")
    print("\n".join(bad))
    assert any("ERROR=0" in b for b in bad)
