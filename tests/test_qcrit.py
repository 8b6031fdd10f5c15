"""Critical charge (secells/char/qcrit.py, reports/qcrit.md), cheaply: the whole report costs far
more CPU than CI can spend, so CI recomputes one node of the plain latch at typ against the
committed report, checks that the report covers every case of every cell with a [qcrit] table
(single nodes and pairs), and plants a control: extra capacitance on that node must raise its
Qcrit.  The DICE latch's single and double-node strikes: tests/test_upset.py."""
import pytest

from secells.char import qcrit, qcritsim
from secells.char.qcritspec import QcritError, spec

pytestmark = pytest.mark.xdist_group("qcrit")

CELL, STATE, V, NODE = "sec_tglat_1", "GATE=0", 1, "X"    # the latch's storage node, holding 1
EXTRA_F = 5e-15


@pytest.fixture(scope="module")
def latch(built):
    sp = spec(CELL)
    b = qcritsim.bench(sp)
    s = [st.name for st in sp.states].index(STATE)
    base, = qcritsim.search(b, "typ", [(s, V, NODE)], tag="qcrit-ci")
    loaded, = qcritsim.search(b, "typ", [(s, V, NODE)], extra_cap=EXTRA_F, tag="qcrit-ci")
    return base, loaded


def test_report_covers_every_cell_with_a_qcrit_table(committed):
    for cell in qcrit.qcrit_cells():
        sp = spec(cell)
        want = {(cell, sp.states[s].name, v, "+".join(ns)) for s, v, ns in qcritsim.all_cases(sp)}
        missing = want - set(committed)
        assert not missing, f"reports/qcrit.md lacks {sorted(missing)[:4]}: run `make`"
        for key in want:
            assert all(x != "-" for x in committed[key]), (key, committed[key])


def test_one_latch_node_recomputed_matches_the_report(latch, committed):
    base, _ = latch
    assert base.qcrit is not None, f"{CELL} {NODE} no longer flips at {qcritsim.CEILING} fC"
    assert base.discharge == (True,), "a node at 1 is struck by discharging it"
    written = float(committed[(CELL, STATE, V, NODE)][0])
    # the report rounds the bracket's middle to 0.01 fC; the bracket is RESOLUTION wide
    assert abs(base.qcrit - written) <= qcritsim.RESOLUTION / 2 + 0.005, (base.qcrit, written)


def test_extra_capacitance_raises_qcrit(latch):
    """The planted control: 5 fF more on the node needs at least C * VDD / 4 more charge (about
    C * VDD / 2 moves the node to the storage inverter's threshold)."""
    base, loaded = latch
    assert loaded.qcrit is not None and base.qcrit is not None
    assert loaded.qcrit - base.qcrit >= EXTRA_F * 1e15 * 1.2 / 4, (base.qcrit, loaded.qcrit)


def test_a_node_the_schematic_lacks_is_named_with_its_file(tmp_path):
    table = {"output": "Q", "nodes": ["X", "NOPE"], "states": [
        {"name": "GATE=0", "steps": [{"GATE": 1, "D": "v"}, {"GATE": 0, "D": "!v"}]}]}
    with pytest.raises(QcritError, match=r"cells/sec_tglat_1/cell.toml: \[qcrit\] names node\(s\) "
                                         r"\['NOPE'\] that the schematic of sec_tglat_1 does not have"):
        spec(CELL, table, "cells/sec_tglat_1/cell.toml")
    table["nodes"] = ["X"]
    table["states"][0]["steps"][1]["D"] = "maybe"
    with pytest.raises(QcritError, match=r"D = 'maybe'"):
        spec(CELL, table, "cells/sec_tglat_1/cell.toml")


@pytest.mark.parametrize("pairs, says", [
    ([["X", "XB"]], None),
    ([["X", "F"]], r"pairs: \['X', 'F'\] is not two different nodes of nodes = \['X', 'XB'\]"),
    ([["X", "X"]], r"pairs: \['X', 'X'\] is not two different nodes"),
    ([["X"]], r"pairs: \['X'\] is not two different nodes"),
    ([["X", "XB"], ["XB", "X"]], r"pairs: \['XB', 'X'\] is given twice"),
    ("X XB", r"nodes, states and pairs are lists"),
])
def test_pairs_name_two_different_nodes_of_the_table(pairs, says):
    table = {"output": "Q", "nodes": ["X", "XB"], "pairs": pairs, "states": [
        {"name": "GATE=0", "steps": [{"GATE": 1, "D": "v"}, {"GATE": 0, "D": "!v"}]}]}
    if says is None:
        assert spec(CELL, table, "t.toml").pairs == (("X", "XB"),)
        return
    with pytest.raises(QcritError, match=r"t.toml: \[qcrit\] " + says):
        spec(CELL, table, "t.toml")


def test_storage_nodes_are_found_on_the_extracted_netlist(built):
    """The CDL's names on Magic's nets: X is the net on TG1 and TG2 and the storage inverter's gate;
    a layout with a transistor missing does not match at all."""
    from secells.draw import cells
    from secells.netlist import netmap, pex
    sch = netmap.from_cdl(cells.info(CELL).cdl)
    lay = netmap.from_spice(pex.extract(CELL), CELL)
    names = netmap.match(sch, lay, CELL)
    x = names["X"]
    gates = [d for d in lay.devices if d.g == x]
    assert len(gates) == 2 and {d.model for d in gates} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert sum(x in d.sd for d in lay.devices) == 4        # TG1 and TG2, both halves
    assert len(set(names.values())) == len(names)
    lay.devices.pop()
    with pytest.raises(netmap.NetMapError, match="do not match"):
        netmap.match(sch, lay, CELL)


def test_cache_key_follows_the_table_not_the_checkout(built):
    """A result is keyed on what it depends on: another checkout's path reuses it, another table
    (one node more) does not."""
    import dataclasses
    b = qcritsim.bench(spec(CELL))
    key = qcrit._cache(b, "typ")
    moved = dataclasses.replace(b, spec=dataclasses.replace(b.spec, source="/elsewhere/cell.toml"))
    assert qcrit._cache(moved, "typ") == key
    grown = dataclasses.replace(b, spec=dataclasses.replace(b.spec, nodes=b.spec.nodes + ("Q",)))
    assert qcrit._cache(grown, "typ") != key
    assert qcrit._cache(b, "slow") != key
