"""What the DICE interlock buys (Lab 7), on the extracted sec_dicelat_1 with the critical-charge
measurement of reports/qcrit.md (secells/char/qcritsim.py): one struck storage node never flips it
up to the ceiling, where the plain latch flips at a tenth of it; two nodes struck together do (its
weakness, the `pairs` of its [qcrit] table).  Planted: a report whose DICE node flips and whose
X1 + X3 holds is refused; a bridge between X1 and X3 (a layout defect that makes them one node) lets
one struck node flip it; 5 fF more on both struck nodes of a pair raises the pair's charge."""
import pytest

from secells.char import qcrit, qcritsim
from secells.char.qcritspec import spec
from secells.tech.corners import CORNERS

pytestmark = pytest.mark.xdist_group("upset")

DICE, LATCH = "sec_dicelat_1", qcrit.LATCH
STATE = "GATE=0"
PAIR, PAIR_V = ("X1", "X3"), 1      # the two nodes holding Q = 1's 1s, discharged together
EXTRA_F = 5e-15


@pytest.fixture(scope="module")
def dice(built):
    return qcritsim.bench(spec(DICE))


@pytest.fixture(scope="module")
def levels(dice):
    return qcritsim.written(dice, "typ", tag="qcrit-ci")


def single_node_holds(b, levels, node: str, v: int, bridge=None) -> bool:
    """The check: one node of the DICE latch, struck at the ceiling at typ the way that can flip
    it, leaves Q as it was."""
    vdd = CORNERS["typ"].vdd
    d = levels[(0, v)][node] > vdd / 2
    o, = qcritsim.simulate(b, "typ", [qcritsim.Trial(0, v, (node,), (d,), qcritsim.CEILING, bridge=bridge)],
                           levels, tag="qcrit-ci")
    return (o.after > vdd / 2) == bool(v)


def report_problems(rows: dict) -> list[str]:
    """The check of the committed numbers (read_report's dict): every single DICE node "> ceiling"
    at both corners, while the plain latch flips under a third of it; X1 + X3 and X2 + X4 (the
    nodes holding the same value) flip it at both corners, both stored values, under half of it."""
    bad, top = [], f"> {qcritsim.CEILING:g}"
    single = {k: x for k, x in rows.items() if k[0] == DICE and "+" not in k[3]}
    if len(single) != 8:                            # X1..X4, v = 0 and 1
        bad.append(f"{len(single)} single-node rows of {DICE}, not 8")
    bad += [f"{k}: {x}" for k, x in single.items() if x != (top, top)]
    latch = [float(x) for k, xs in rows.items() if k[0] == LATCH for x in xs]
    if not latch or max(latch) >= qcritsim.CEILING / 3:
        bad.append(f"{LATCH}: {latch}")
    for pair in ("X1+X3", "X2+X4"):
        for v in (0, 1):
            xs = rows.get((DICE, STATE, v, pair), (top, top))
            bad += [f"{pair} v={v}: {x}" for x in xs if x == top or float(x) >= qcritsim.CEILING / 2]
    return bad


def test_report_shows_the_hardening_and_the_weakness(committed):
    assert not report_problems(committed)


def test_planted_report_with_a_flipping_single_node_and_a_pair_that_holds(committed):
    planted = dict(committed)
    planted[(DICE, STATE, 1, "X2")] = ("42.00", f"> {qcritsim.CEILING:g}")
    planted[(DICE, STATE, 0, "X1+X3")] = (f"> {qcritsim.CEILING:g}", "13.55")
    assert report_problems(planted) == ["('sec_dicelat_1', 'GATE=0', 1, 'X2'): ('42.00', '> 100')",
                                        "X1+X3 v=0: > 100"]


@pytest.mark.parametrize("node, v", [("X1", 1), ("X4", 1)])   # X1 discharged, X4 charged (Q = 1)
def test_dice_survives_one_struck_node(dice, levels, node, v):
    assert single_node_holds(dice, levels, node, v)


def test_planted_bridge_x1_x3_makes_one_node_enough(dice, levels):
    """The same check on a DICE latch whose X1 and X3 are shorted (1 ohm): X1 struck alone flips it."""
    assert not single_node_holds(dice, levels, "X1", 1, bridge=("X1", "X3"))


@pytest.fixture(scope="module")
def pair(dice):
    base, = qcritsim.search(dice, "typ", [(0, PAIR_V, PAIR)], tag="qcrit-ci")
    loaded, = qcritsim.search(dice, "typ", [(0, PAIR_V, PAIR)], extra_cap=EXTRA_F, tag="qcrit-ci")
    return base, loaded


def test_pair_recomputed_matches_the_report(pair, committed):
    base, _ = pair
    assert base.nodes == PAIR and base.discharge == (True, True), (base.node, base.strike)
    assert base.qcrit is not None, f"{DICE} {base.node} no longer flips at {qcritsim.CEILING} fC"
    written = float(committed[(DICE, STATE, PAIR_V, base.node)][0])
    assert abs(base.qcrit - written) <= qcritsim.RESOLUTION / 2 + 0.005, (base.qcrit, written)


def test_planted_capacitance_on_the_pair_raises_its_charge(pair):
    """5 fF more on each struck node needs at least C * VDD / 4 more charge on each."""
    base, loaded = pair
    assert loaded.qcrit is not None and base.qcrit is not None
    assert loaded.qcrit - base.qcrit >= EXTRA_F * 1e15 * 1.2 / 4, (base.qcrit, loaded.qcrit)
