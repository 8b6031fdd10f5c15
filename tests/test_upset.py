"""What the DICE interlock buys (Lab 7), on the extracted sec_dicelat_1 with the critical-charge
measurement of reports/qcrit.md (secells/char/qcritsim.py): one struck storage node never flips it
up to the ceiling, where the plain latch flips at a tenth of it; two nodes struck together do (its
weakness, the `pairs` of its [qcrit] table).  Planted: a bridge between X1 and X3 (a layout defect
that makes them one node) lets one struck node flip it; 5 fF more on both struck nodes of a pair
raises the pair's charge."""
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
def committed():
    return qcrit.read_report(qcrit.REPORT.read_text())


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


def test_report_single_nodes_never_flip_the_dice_and_flip_the_latch(committed):
    rows = {k: x for k, x in committed.items() if k[0] == DICE and "+" not in k[3]}
    assert len(rows) == 8, sorted(rows)             # X1..X4, v = 0 and 1
    for key, (typ, slow) in rows.items():
        assert typ == slow == f"> {qcritsim.CEILING:g}", (key, typ, slow)
    latch = [float(x) for k, xs in committed.items() if k[0] == LATCH for x in xs]
    assert latch and max(latch) < qcritsim.CEILING / 3, latch


def test_report_pairs_flip_the_dice(committed):
    """The weakness: X1 + X3 and X2 + X4 (the nodes holding the same value) flip it at both
    corners, both stored values, each well under the ceiling."""
    for pair in ("X1+X3", "X2+X4"):
        for v in (0, 1):
            typ, slow = committed[(DICE, STATE, v, pair)]
            assert float(typ) < qcritsim.CEILING / 2 and float(slow) < qcritsim.CEILING / 2, (pair, v, typ, slow)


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
