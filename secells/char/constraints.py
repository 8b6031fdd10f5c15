"""Setup, hold, recovery/removal (a clear or preset released against the clock) and minimum pulse
width on a 10 % clock-to-output push-out (secells.char.search)."""
from __future__ import annotations

import time

from secells.netlist.logic import Expr
from secells.char.search import grid_search
from secells.char.settings import CONS_TSTEP, GLITCH, MIN_LOAD, MPW_SWING, PUSHOUT


def find_cases(bench):
    """Setup/hold/mpw cases from the behaviour: list of dicts."""
    L, kind = bench.cell.liberty, bench.cell.kind
    cases = []
    if kind == "ff":
        clk = sorted(Expr(L["ff"]["clocked_on"]).names())[0]
        cap_edge = 0 if L["ff"]["clocked_on"].strip().startswith("!") else 1
        data = sorted((Expr(L["ff"]["next_state"]).names() & set(bench.cell.inputs)) - {clk})
    elif kind == "latch":
        clk = sorted(Expr(L["latch"]["enable"]).names())[0]
        cap_edge = 1 if L["latch"]["enable"].strip().startswith("!") else 0   # closing edge
        data = sorted(Expr(L["latch"]["data_in"]).names() - {clk})
    elif kind == "clockgate":
        clk, data = L["clock_pin"], [L["enable_pin"]]
        cap_edge = 1 if L.get("clock_gating_integrated_cell", "latch_posedge").endswith("posedge") else 0
    else:
        return [], None, None
    for d in data:
        for test in ("setup", "hold"):
            for v in (1, 0):
                case = _find_case(bench, d, clk, cap_edge, test, v)
                if case:
                    cases.append(case)
    if kind == "ff":
        cases += _find_recrem(bench, L["ff"], clk, cap_edge)
    mpw = []
    for hi in (1, 0):
        case = _find_mpw(bench, clk, hi)
        if case:
            mpw.append(case)
    return cases, mpw, (clk, cap_edge)


def _find_recrem(bench, F, clk, cap_edge):
    """Recovery and removal of the flip-flop's clear and preset pins: the same search as setup and
    hold with the pin's release (its edge to the inactive level) as the data edge, judged on the
    outputs of the flip-flop's own state (Q, not a latch group's ERROR).  Recovery: released before
    the clock edge, the edge captures (a setup case); removal: released after it, the edge must
    not (a hold case, released from the asserted level)."""
    outs = [o for o, f in bench.cell.liberty.get("functions", {}).items()
            if Expr(f).names() & {"IQ", "IQN"}]
    cases = []
    for key in ("clear", "preset"):
        if not F.get(key):
            continue
        e = Expr(F[key])
        for p in sorted(e.names() & set(bench.cell.inputs)):
            release = next(v for v in (0, 1) if e.eval({p: v}) == 0)
            for test, ctype, v in (("setup", "recovery", release), ("hold", "removal", 1 - release)):
                case = _find_case(bench, p, clk, cap_edge, test, v, outs)
                if case:
                    case["ctype"] = ctype
                    cases.append(case)
    return cases


def _outcome(bench, ins, st, events):
    tr = bench.beh.run_events(ins, st, events)
    return tr


def _find_case(bench, d, clk, cap_edge, test, v, outs=None):
    """A reachable config where the order of the data and clock edges decides an output (of `outs`)."""
    best = None
    for ins, st, path in bench.configs:
        if ins[clk] != 1 - cap_edge:
            continue
        if test == "setup":
            if ins[d] != 1 - v:
                continue
            good = [(d, v), (clk, cap_edge)]
            bad = [(clk, cap_edge), (d, v)]
        else:
            if ins[d] != v:
                continue
            good = [(clk, cap_edge), (d, 1 - v)]
            bad = [(d, 1 - v), (clk, cap_edge)]
        g = _outcome(bench, ins, st, good)
        b = _outcome(bench, ins, st, bad)
        out0 = bench.beh.outputs_of(ins, st)
        for o in outs or bench.cell.outputs:
            if g[-1][2][o] is None or g[-1][2][o] == b[-1][2][o]:
                continue
            # event index at which the good output changes (None: it holds)
            trig = None
            prev = out0[o]
            for k, (_, _, outs) in enumerate(g):
                if outs[o] != prev:
                    trig = k
                    break
            c = {"test": test, "v": v, "data": d, "clk": clk, "cap_edge": cap_edge,
                 "config": (ins, st, path), "good": good, "out": o, "final": g[-1][2][o],
                 "trigger": trig}
            score = (trig is not None, -len(path))
            if best is None or score > best[0]:
                best = (score, c)
    return best[1] if best else None


def _find_mpw(bench, clk, hi):
    best = None
    for ins, st, path in bench.configs:
        if ins[clk] != 1 - hi:
            continue
        good = [(clk, hi), (clk, 1 - hi)]
        g = _outcome(bench, ins, st, good)
        out0 = bench.beh.outputs_of(ins, st)
        for o in bench.cell.outputs:
            if g[-1][2][o] is None or g[-1][2][o] == out0[o]:
                continue
            trig = next(k for k, (_, _, outs) in enumerate(g) if outs[o] != out0[o])
            c = {"test": "mpw", "hi": hi, "clk": clk, "config": (ins, st, path), "good": good,
                 "out": o, "final": g[-1][2][o], "trigger": trig}
            if best is None or len(path) < len(best["config"][2]):
                best = c
    return best


# ns after the last edge (its 50 % point, plus the lead) for the outputs to settle: the legacy
# window, which the reference run keeps (it gives the clock-to-output delay); the fitted windows of
# the search then wait TAIL_REFS x that delay (at least TAIL_MIN), where a pass must have crossed
# by 1.1 x and a late corruption by the trailing edge shows as well
TAIL, TAIL_REFS, TAIL_MIN = 2.0, 3.0, 0.5


def _constraint_inst(bench, case, param, s_d, s_c, i, ref=None):
    """Instance for a setup/hold test at offset `param` (ns); ref: the case's reference
    clock-to-output delay (ns) at these slews, once known."""
    d, clk, cap_edge, v = case["data"], case["clk"], case["cap_edge"], case["v"]
    ins, st, path = case["config"]
    d_edge = v if case["test"] == "setup" else 1 - case["v"]
    loads = {x: MIN_LOAD for x in bench.cell.outputs}
    ev, t, pre = bench.start(path, 0.7, loads, CONS_TSTEP)
    lead = 0.3 + bench.full(max(s_d, s_c))
    span = _bracket(bench, s_d, s_c) + lead
    # the data edge leads the clock edge by `param` (setup) or trails it (hold)
    dt = -param if case["test"] == "setup" else param
    if bench.method.fitted_windows:
        # the first edge `lead` after the preamble, the end as long after the last edge
        T0 = t + lead + max(0.0, -dt)
        tail = TAIL
        if ref is not None and bench.method.fitted_tail:
            tail = min(TAIL, max(TAIL_MIN, TAIL_REFS * ref))
        tend = T0 + max(0.0, dt) + lead + tail
    else:
        # windows for the widest offset the search may try
        T0 = t + span
        tend = T0 + span + TAIL
    td, tc = T0 + dt, T0
    if td < tc:
        bench.pin_events(ev, d, td, d_edge, s_d)
        bench.pin_events(ev, clk, tc, cap_edge, s_c)
    else:
        bench.pin_events(ev, clk, tc, cap_edge, s_c)
        bench.pin_events(ev, d, td, d_edge, s_d)
    # fixed steps: these runs only time crossings, and under the step control a flip-flop's cost
    # 1.6x as much (sec_tsff6_1 typ: the same tables but one point a grid step apart)
    inst = bench.inst(ev, loads, tend, tstep=CONS_TSTEP, pre=pre, fixed_step=True)
    edges = {d: (td, d_edge), clk: (tc, cap_edge)}
    _add_check(bench, inst, case, i, [(p, *edges[p]) for p, _ in case["good"]], tend,
                    t_first=min(td, tc))
    return inst


def _add_check(bench, inst, case, i, edges, tend, t_first):
    """Measures to judge pass/fail: final value, trigger->out delay or glitch.

    `edges` are the scenario's two events (pin, t50, edge) in the order of case["good"];
    e0/e1 are their measured 50 % crossings, so e1 - e0 is the constraint value."""
    V, o = bench.vdd, case["out"]
    inst.meas.append((f"f{i}", f"FIND v({{{o}}}) AT={tend - 0.02:.6g}n"))
    for k, (p, t, e) in enumerate(edges):
        inst.meas.append((f"e{k}_{i}", f"WHEN v({{{p}}})={V / 2:g} {'RISE' if e else 'FALL'}=LAST"))
    ts0 = t_first - 1.0
    if case["trigger"] is not None:
        oe = "RISE" if case["final"] else "FALL"
        inst.meas.append((f"x{i}", f"WHEN v({{{o}}})={V / 2:g} {oe}=LAST"))
    else:
        fn = "MAX" if case["final"] == 0 else "MIN"
        inst.meas.append((f"g{i}", f"{fn} v({{{o}}}) FROM={max(ts0, 0.01):.6g}n TO={tend - 0.02:.6g}n"))


def _judge(bench, m, case, i, ref=None):
    """(pass, delay, r, c) for instance i: r is the continuous measure the search
    interpolates (push-out fraction or glitch fraction of VDD), c its criterion."""
    V = bench.vdd
    f = m.get(f"f{i}")
    crit = PUSHOUT if case["trigger"] is not None else GLITCH
    if f is None or abs(f - V * case["final"]) > 0.5 * V:
        return False, None, None, crit
    if case["trigger"] is None:
        g = m.get(f"g{i}")
        if g is None:
            return False, None, None, crit
        r = abs(g - V * case["final"]) / V
        return r <= GLITCH, None, r, crit
    tt, tx = m.get(f"e{case['trigger']}_{i}"), m.get(f"x{i}")
    if tt is None or tx is None:
        return False, None, None, crit
    dly = tx - tt
    if ref is None:
        return True, dly, None, crit
    return dly <= (1 + PUSHOUT) * ref, dly, dly / ref - 1, crit


def _bracket(bench, s_d, s_c):
    """Half-width (ns) of the setup/hold search: internal delays (the cell's preamble step: a
    flip-flop with a delay element in its data path needs more) plus the input edges."""
    return bench.cell.grid.step + 0.25 * (bench.full(s_d) + bench.full(s_c))


def _search(bench, keys, make, bounds, tag, floor=None, refs=None, seed=None):
    """refs: a dict that receives each key's reference delay (ns) from the search's first round."""
    def judge(m, k, i, ref):
        res = _judge(bench, m, k[0], i, ref)
        if ref is None and refs is not None and res[1] is not None:
            refs[k] = res[1] * 1e9
        return res
    return grid_search(bench.run, judge, make, keys, bounds, bench.method.search, tag, floor, seed)


def _seeded_search(bench, keys, make, bounds, tag, refs):
    """The table points of each case in waves along the anti-diagonals of the (data slew, clock
    slew) table: every search after the first starts where its solved neighbours put the
    boundary (bilinear from the three points before it, else the nearest), which spares most
    of the bracket's bisection.  Same grid, same answer wherever pass/fail is monotonic."""
    res = {}

    def seed(k):
        case, a, b = k
        got = {(k2[1], k2[2]): v for k2, v in res.items() if k2[0] is case and v == v}
        if (a - 1, b) in got and (a, b - 1) in got and (a - 1, b - 1) in got:
            return got[(a - 1, b)] + got[(a, b - 1)] - got[(a - 1, b - 1)]
        for nb in ((a, b - 1), (a - 1, b), (a - 1, b - 1)):
            if nb in got:
                return got[nb]
        return None
    for wave in sorted({k[1] + k[2] for k in keys}):
        ks = [k for k in keys if k[1] + k[2] == wave]
        res.update(_search(bench, ks, make, bounds, f"{tag}_w{wave}", refs=refs, seed=seed))
    return res


def measure(bench):
    t0 = time.time()
    cons_index = bench.cell.grid.cons
    cases, mpw, clkinfo = find_cases(bench)
    bench.constraints, bench.mpw = [], []
    if not cases and not mpw:
        return
    keys = []
    for case in cases:
        for a, s_d in enumerate(cons_index):
            for b, s_c in enumerate(cons_index):
                keys.append((id(case), a, b))
    bycase = {id(c): c for c in cases}
    ks = [(bycase[k[0]], k[1], k[2]) for k in keys]
    ks = [tuple([c, a, b]) for c, a, b in ks]

    class K(tuple):
        def __hash__(self):
            return hash((id(self[0]), self[1], self[2]))

        def __eq__(self, other):
            return self[0] is other[0] and self[1] == other[1] and self[2] == other[2]
    ks = [K(k) for k in ks]

    refs = {}

    def make(k, param, j):
        case, a, b = k
        return _constraint_inst(bench, case, param, cons_index[a], cons_index[b], j, refs.get(k))

    def bounds(k):
        b = _bracket(bench, cons_index[k[1]], cons_index[k[2]])
        return -b, b
    if not ks:
        res = {}
    elif bench.method.seeded_search:
        res = _seeded_search(bench, ks, make, bounds, "cons", refs)
    else:
        res = _search(bench, ks, make, bounds, "cons", refs=refs)
    out = {}
    for k, val in res.items():
        case, a, b = k
        typ = f"{case.get('ctype', case['test'])}_{'rising' if case['cap_edge'] else 'falling'}"
        ent = out.setdefault((case["data"], case["clk"], typ), {})
        # rise_constraint: the constrained (data) pin's edge that is timed rises
        d_edge = case["v"] if case["test"] == "setup" else 1 - case["v"]
        tab = ent.setdefault("rise_constraint" if d_edge else "fall_constraint",
                             [[None] * len(cons_index) for _ in cons_index])
        tab[a][b] = val
    for (d, c, typ), tabs in sorted(out.items()):
        bench.constraints.append({"pin": d, "related": c, "type": typ, "tables": tabs})
    # min pulse width
    mk = []
    for case in mpw:
        for a, s in enumerate(cons_index):
            mk.append(K((case, a, 0)))

    def make_mpw(k, w, j):
        case, a, _ = k
        s = cons_index[a]
        clk, hi = case["clk"], case["hi"]
        ins, st, path = case["config"]
        loads = {x: MIN_LOAD for x in bench.cell.outputs}
        ev, t, pre = bench.start(path, 0.7, loads, CONS_TSTEP)
        t1 = t + bench.full(s)
        bench.pin_events(ev, clk, t1, hi, s)
        bench.pin_events(ev, clk, t1 + w, 1 - hi, s)
        tend = t1 + w + bench.full(s) + 2.5
        inst = bench.inst(ev, loads, tend, tstep=CONS_TSTEP, pre=pre, fixed_step=True)
        inst.meas.append((f"f{j}", f"FIND v({{{case['out']}}}) AT={tend - 0.02:.6g}n"))
        V = bench.vdd
        e1, e2 = ("RISE", "FALL") if hi else ("FALL", "RISE")
        inst.meas.append((f"e0_{j}", f"WHEN v({{{clk}}})={V / 2:g} {e1}=LAST"))
        inst.meas.append((f"e1_{j}", f"WHEN v({{{clk}}})={V / 2:g} {e2}=LAST"))
        oe = "RISE" if case["final"] else "FALL"
        inst.meas.append((f"x{j}", f"WHEN v({{{case['out']}}})={V / 2:g} {oe}=LAST"))
        return inst
    if mk:
        # the widest pulse tried: two full edges at that slew and 2 ns (was the same for
        # every slew, 2 x full(2.5 ns) + 2: a 41 ps grid for the fastest edge)
        def bounds(k):
            return 0.0, 2.0 * bench.full(cons_index[k[1]]) + 2.0

        def floor(k):
            return MPW_SWING * cons_index[k[1]]
        # seeded method: no seed (each slew's width stands alone), but the search gallops up
        # from the floor probe in small steps (the narrowest pulses are a few grid steps above it)
        res = _search(bench, mk, make_mpw, bounds, "mpw", floor,
                      seed=(lambda k: None) if bench.method.seeded_search else None)
        # a pulse narrower than a full-swing pulse at that slew is not one a driver of that
        # slew makes: the reported width is at least MPW_SWING x slew (as the kit's are)
        res = {k: max(v, floor(k)) if v == v else v for k, v in res.items()}
        tabs = {}
        for k, val in res.items():
            case, a, _ = k
            tab = tabs.setdefault("rise_constraint" if case["hi"] else "fall_constraint",
                                  [None] * len(cons_index))
            tab[a] = val
        bench.mpw.append({"pin": mpw[0]["clk"], "tables": tabs})
    bench.timings["constraints"] = time.time() - t0
