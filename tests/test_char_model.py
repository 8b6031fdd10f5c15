"""What the characterizer models, checked without simulating: the xor's transistor network
against its schematic, the arcs it then has, the pin-capacitance convention in the committed
Liberty, and the datasheets naming the kit's conditional arcs."""
import itertools
import re
from types import SimpleNamespace

import pytest

from secells.char import arcs
from secells.char.spec import load_cell
from secells.netlist import cdl
from secells.paths import CELLS_DIR
from secells.tech import libread as lb
from secells.tech.corners import CORNERS, lib_path

XOR = "sec_xor2c_1"


def _drive(sub, values):
    """Switch-level value of every net: 1/0 where a conducting path reaches only VDD/VSS."""
    on = [d for d in sub.devices
          if values.get(d.g) == (1 if d.model.endswith("nmos") else 0)]
    out = {}
    for net in sub.nets:
        seen, todo = {net}, [net]
        while todo:
            n = todo.pop()
            for d in on:
                for a, b in ((d.d, d.s), (d.s, d.d)):
                    if a == n and b not in seen and b not in values:
                        seen.add(b)
                        todo.append(b)
                    elif a == n and b in ("VDD", "VSS"):
                        seen.add(b)
        hi, lo = "VDD" in seen, "VSS" in seen
        out[net] = 1 if hi and not lo else 0 if lo and not hi else None
    return out


def test_xor_network_is_the_schematic():
    """cell.toml's network expression equals the CDL's switch-level output wherever the
    output is driven, for all 16 combinations of A, A_N, B, B_N (legal or not)."""
    spec = load_cell(XOR, netlist=CELLS_DIR / XOR / f"{XOR}.cdl")
    sub = cdl.parse(CELLS_DIR / XOR / f"{XOR}.cdl")
    f = spec.beh.network["X"]
    driven = 0
    for bits in itertools.product((0, 1), repeat=4):
        ins = dict(zip(("A", "A_N", "B", "B_N"), bits))
        x = _drive(sub, dict(ins, VDD=1, VSS=0))["X"]
        if x is not None:
            driven += 1
            assert f.eval(ins) == x, ins
    assert driven >= 12


def test_xor_arcs_start_at_the_pin_that_switches_the_output():
    spec = load_cell(XOR, netlist=CELLS_DIR / XOR / f"{XOR}.cdl")
    b = SimpleNamespace(cell=spec, beh=spec.beh, configs=spec.beh.known_configs())
    found = {a["related"]: a for a in arcs.find(b)}
    assert set(found) == {"A", "A_N", "B", "B_N"}
    for p, a in found.items():
        assert a["sense"] == "negative_unate"
        for ins, st, path, rel in a["rise"] + a["fall"]:
            partner = {"A": "B", "A_N": "B", "B": "A", "B_N": "A"}[p]
            # A (B) produces the edge while the other true input is 1, A_N (B_N) while it is 0
            assert ins[partner] == (0 if p.endswith("_N") else 1), (p, ins)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_liberty_has_complement_arcs(corner):
    text = lib_path(corner).read_text()
    cell = text[text.index(f"cell ({XOR})"):]
    cell = cell[:cell.index("\n  cell (") if "\n  cell (" in cell else len(cell)]
    for p in ("A", "A_N", "B", "B_N"):
        assert f'related_pin : "{p}";' in cell, p


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pin_capacitance_is_the_largest_state(corner):
    """The library's convention: rise/fall_capacitance is the largest over every reachable state
    (the top of its range), so it never under-states the load in the state timing uses."""
    lib = lb.read(lib_path(corner))
    for c in lib.get_groups("cell"):
        for pin in c.get_groups("pin"):
            if lb._s(pin["direction"]) != "input":
                continue
            for a in ("rise_capacitance", "fall_capacitance"):
                nominal = float(pin[a])
                top = float(re.findall(r"[-\d.e]+", str(pin[a + "_range"]))[-1])
                assert nominal == pytest.approx(top, rel=1e-6), (c.args[0], pin.args[0], a)


def test_datasheet_names_the_kits_conditions():
    """xor2_1's A->X appears with each of its `when` conditions, never twice the same row."""
    text = (CELLS_DIR / XOR / "datasheet.md").read_text()
    rows = [r.split("|")[1].strip() for r in text.splitlines() if r.startswith("| kit: A->X")]
    assert len(rows) == 3
    assert len(set(rows)) == 3, rows
    assert sum("when" in r for r in rows) == 2, rows


# ------------------------------------------------------------------ per-cell table grids
def test_grid_must_be_a_subset_of_the_kit_index():
    """A cell's [char] grid off the kit's indices, without its ends or without the datasheet
    point is refused, naming the file."""
    from secells.char.settings import Grid
    assert Grid.from_toml({}, "x").is_default
    assert Grid.from_toml({"slew": [0.0186, 0.174, 2.5074]}, "x").slew == (0.0186, 0.174, 2.5074)
    for bad in ({"slew": [0.0186, 0.2, 2.5074]}, {"load": [0.001, 0.039]},
                {"slew": [0.0186, 0.3294, 2.5074]}, {"cons": [2.5074, 0.0186]}):
        with pytest.raises(ValueError, match="cell.toml.*must be an ascending subset"):
            Grid.from_toml(bad, "cells/x/cell.toml")


def test_a_grid_cell_tables_are_on_its_grid(tmp_path):
    """The Liberty writer puts a cell with a [char] grid on its own indices and declares their
    templates; liberty-parser reads the table back at the datasheet point by value."""
    import dataclasses
    from secells.char.settings import DATASHEET_LOAD, DATASHEET_SLEW, Grid
    from secells.tech.corners import CORNERS
    from secells.views import liberty
    g = Grid.from_toml({"slew": [0.0186, 0.174, 2.5074], "load": [0.001, 0.039, 0.3],
                        "cons": [0.0186, 2.5074]}, "test")
    spec = dataclasses.replace(load_cell("sg13g2_inv_1"), grid=g)
    tab = [[1.0 + i + 10 * j for i in range(3)] for j in range(3)]
    pin = {"rise_capacitance": 0.002, "fall_capacitance": 0.002, "rise_capacitance_range": (0.002, 0.002),
           "fall_capacitance_range": (0.002, 0.002)}
    res = {"leakage": [{"inputs": {"A": 0}, "outputs": {"Y": 1}, "value": 1.0}],
           "arcs": [{"related": "A", "output": "Y", "type": "combinational", "sense": "negative_unate",
                     "tables": {n: tab for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                 "rise_power", "fall_power")}}],
           "constraints": [], "mpw": [], "pins": {"A": pin}}
    text = liberty.write_library(CORNERS["typ"], [(spec, res, 1.0)])
    assert 'lu_table_template (secells_delay_3x3)' in text and 'lu_table_template (secells_delay_7x7)' in text
    assert 'cell_rise (secells_delay_3x3) {\n' in text.replace("  ", "")
    path = tmp_path / "grid.lib"
    path.write_text(text)
    (row,) = lb.arcs_at(lb.read(path), "sg13g2_inv_1", DATASHEET_SLEW, DATASHEET_LOAD)
    assert row["cell_rise"] == tab[1][1]


def test_step_control_where_the_method_sets_it():
    """The fast method's arc runs and preambles leave the step to ngspice's error control (max
    step 50 ps, tightened tolerances); constraint runs keep fixed steps; a leakage run's 20 ns steps
    are not shortened; the legacy method has no step control at all."""
    from secells.char import deck
    from secells.char.bench import Bench
    from secells.char.settings import CONS_TSTEP, FAST, LEGACY, MAX_STEP, STEP_CONTROL
    spec = load_cell("sec_dly6_1")
    b = Bench(spec, CORNERS["typ"], FAST)
    ev = {"A": [(0.0, 0), (0.5, 1, 0.0966)]}
    arc = b.inst(ev, {"X": 0.001}, 3.0, tstep=0.005)
    cons = b.inst(ev, {"X": 0.001}, 3.0, tstep=CONS_TSTEP, fixed_step=True)
    leak = b.inst(ev, {"X": 0.001}, 100.0, tstep=20)
    assert (arc.tmax, arc.options) == (MAX_STEP, STEP_CONTROL)
    assert (cons.tmax, cons.options) == (0.0, "") and (leak.tmax, leak.options) == (0.0, "")
    text = deck._loop_deck(spec, CORNERS["typ"], [(0, arc)], ["VDD", "VSS", "A", "X"])
    assert f".option {STEP_CONTROL}" in text and f"tran 5p 3n 0 {MAX_STEP:g}n" in text
    text = deck._loop_deck(spec, CORNERS["typ"], [(0, cons)], ["VDD", "VSS", "A", "X"])
    assert "chgtol" not in text and "tran 20p 3n\n" in text
    old = Bench(spec, CORNERS["typ"], LEGACY).inst(ev, {"X": 0.001}, 3.0)
    assert (old.tmax, old.options) == (0.0, "")
    # runs into 0.01 pF and more (a first step of 10 ps or more) take the looser charge tolerance
    from secells.char.settings import STEP_CONTROL_LOADED
    loaded = b.inst(ev, {"X": 0.039}, 3.0, tstep=0.01)
    assert (loaded.tmax, loaded.options) == (MAX_STEP, STEP_CONTROL_LOADED) != (MAX_STEP, STEP_CONTROL)


def test_decks_do_not_depend_on_the_machine():
    """Which runs share a loop deck moves their results in the last digits, so the cut must be the
    same whatever the number of parallel jobs (a 2-core CI must regenerate the committed Liberty)."""
    from secells.char import deck
    from secells.char.deck import Inst
    insts = [Inst({"A": [(0.0, 0)]}, {}, {"X": 0.001 * (1 + i % 7)}, 1.0 + i % 5, tstep=0.005 * (1 + i % 3))
             for i in range(150)]
    cuts = []
    for jobs in (2, 8, 13):
        deck.set_jobs(jobs)
        cuts.append([[i for i, _ in c] for c in deck.decks_of(insts, loop=40)])
    deck.set_jobs(len(__import__("os").sched_getaffinity(0)))
    assert cuts[0] == cuts[1] == cuts[2]
    assert sorted(i for c in cuts[0] for i in c) == list(range(150)) and len(cuts[0]) >= deck.SPREAD


def test_ngspice_runs_with_one_device_thread(tmp_path):
    """ngspice's default is two OpenMP device threads, which cost CPU and no wall time here; every
    run gets num_threads = 1 in its .spiceinit unless the caller asks for ngspice's default."""
    from secells.netlist import spice
    deck = "* t\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    spice.run(deck, tmp_path / "one")
    assert "set num_threads=1" in (tmp_path / "one" / ".spiceinit").read_text()
    spice.run(deck, tmp_path / "two", threads=None)
    assert "num_threads" not in (tmp_path / "two" / ".spiceinit").read_text()


def test_resim_cache_is_keyed_on_the_netlist(tmp_path, monkeypatch):
    """A re-simulated value is reused for the same netlist and point (the damage suite checks a
    good and a halved Liberty against one simulation), never for another netlist: a damaged copy
    (one device resized) is simulated again."""
    from secells.char import resim
    runs = []

    def fake_run(spec, corner, insts, tag, **kw):
        runs.append(spec.netlist)
        return {f"d{i}": 1e-10 * len(runs) for i in range(len(insts))}
    monkeypatch.setattr(resim, "run_insts", fake_run)
    monkeypatch.setattr(resim.arcs_of, "probe_delay", lambda bench, only=None: None)
    monkeypatch.setattr(resim, "CHAR_DIR", tmp_path / "char")
    good = load_cell("sec_dly6_1")
    bad_net = tmp_path / "bad.spice"
    text = good.netlist.read_text()
    m = re.search(r"w=([\d.]+)u", text)
    bad_net.write_text(text[:m.start(1)] + f"{float(m.group(1)) * 2:g}" + text[m.end(1):])
    bad = load_cell("sec_dly6_1", bad_net)
    a = resim.simulate(good, "typ", "cell_rise", None, None, None, None)
    b = resim.simulate(good, "typ", "cell_rise", None, None, None, None)
    c = resim.simulate(bad, "typ", "cell_rise", None, None, None, None)
    assert len(runs) == 2 and a == b and c["simulated"] != a["simulated"], (runs, a, b, c)


@pytest.mark.parametrize("option", ["kit_pincap", "kit_leakage"])
def test_kit_option_leaves_the_cache_key_while_off(option):
    """Method.kit_pincap and kit_leakage (issue 11 part 3) are off by default and out of the cache key
    while off: every cached characterization (hours of CPU) keeps its key; on, it is another result."""
    import dataclasses
    from secells.char.characterize import cache_key
    from secells.char.settings import DEFAULT_METHOD, FAST
    assert getattr(DEFAULT_METHOD, option) is False
    assert option not in FAST.key()
    cell = load_cell("sg13g2_inv_1")
    on = dataclasses.replace(DEFAULT_METHOD, **{option: True})
    assert cache_key(cell, CORNERS["typ"], on) != cache_key(cell, CORNERS["typ"])
    # the key the default method had before the option existed (asdict without threads)
    old = {k: v for k, v in dataclasses.asdict(DEFAULT_METHOD).items()
           if k not in ("threads", "kit_pincap", "kit_leakage")}
    assert FAST.key() == old


def test_seeded_search_ends_on_the_bisection_grid_point():
    """The setup/hold search seeded by a neighbour's answer (constraints._seeded_search) and the
    pulse-width search galloping from its floor probe land on the grid point plain bisection finds,
    with fewer probes, on a model boundary whose push-out rises steeply near it."""
    import math
    from secells.char.search import grid_search
    bounds = lambda k: (-1.0, 1.0)
    truth = {("c", a, b): 0.137 + 0.05 * a - 0.031 * b for a in range(3) for b in range(3)}
    probes = {"n": 0}

    def run(insts, tag):
        probes["n"] += len(insts)
        return dict(enumerate(insts))

    def judge(m, k, i, ref):
        x = m[i]
        if ref is None:
            return True, 1.0, None, 0.1
        d = x - truth[k]
        if d < 0:
            return False, None, None, 0.1
        return True, 1.0, 0.1 * math.exp(-d / 0.02), 0.1

    make = lambda k, x, i: x
    keys = list(truth)
    plain = grid_search(run, judge, make, keys, bounds, "bisect", "t")
    n_plain, probes["n"] = probes["n"], 0
    seeded = {}
    for wave in range(5):      # as constraints._seeded_search: anti-diagonals, each seeded
        ks = [k for k in keys if k[1] + k[2] == wave]

        def seed(k):
            a, b = k[1], k[2]
            for nb in (("c", a, b - 1), ("c", a - 1, b)):
                if nb in seeded:
                    return seeded[nb]
            return None
        seeded.update(grid_search(run, judge, make, ks, bounds, "secant", "t", seed=seed))
    assert seeded == plain
    assert probes["n"] < n_plain
    # a planted wrong seed (far off) still ends on the same grid point
    probes["n"] = 0
    far = grid_search(run, judge, make, keys, bounds, "secant", "t", seed=lambda k: truth[k] + 0.9)
    assert far == plain
