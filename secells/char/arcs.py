"""Timing arcs: found by walking the cell's behaviour, measured as NLDM delay, transition and energy tables."""
from __future__ import annotations

import time

import numpy as np

from secells.char.settings import LOAD_INDEX, MIN_LOAD, SLEW_INDEX
from secells.netlist.logic import Expr

# An early-stopped run waits for the output within STOP_TOL x VDD of its rail; from STOP_LOAD
# up the output is far slower than the cell's internal nodes, whose charge is all drawn by the
# time the output is within STOP_TOL_LOADED (the load's own charge is counted as delivered)
STOP_TOL, STOP_LOAD, STOP_TOL_LOADED = 1e-4, 0.05, 1e-2


def probe_delay(bench, only=None):
    """Longest delay of any arc (or of the arcs `only`) at a mid table point, to size the time
    windows (bench.extra: 1.5 x that delay).  The legacy method probes with 20 ns windows; the fast one first with
    4 ns and keeps the answer when every delay was measured and 1.5 x the longest fits in
    those 4 ns (the same answer the 20 ns windows give), else probes again with 20 ns."""
    for extra in ((4.0, 20.0) if bench.method.loop else (20.0,)):
        bench.extra = extra
        insts = []
        for arc in find(bench) if only is None else only:
            for oe_name in ("rise", "fall"):
                for ins, st, path, rel_edge in arc[oe_name][:1]:
                    inst, _, _ = arc_inst(bench, arc["related"], arc["output"], oe_name, ins, st, path,
                                          rel_edge, SLEW_INDEX[-1], LOAD_INDEX[0], len(insts))
                    insts.append(inst)
        m = bench.run(insts, "probe")
        got = [m.get(f"d{i}") for i in range(len(insts))]
        d = [0.0 if x is None else x * 1e9 for x in got]
        new = round(max([0.0] + [x for x in d if x == x]) * 1.5, 1) if d else 0.0
        if extra == 20.0 or (None not in got and new <= extra):
            bench.extra = new
            return


def find(bench):
    """(related, output, type, sense) -> {out_edge: [(config, rel_edge)]}."""
    arcs = {}
    L = bench.cell.liberty
    clock_pins, enable_pins, clear_pins, preset_pins = set(), set(), set(), set()
    if bench.cell.kind == "ff":
        clock_pins = Expr(L["ff"]["clocked_on"]).names()
    if bench.cell.kind == "latch":
        enable_pins = Expr(L["latch"]["enable"]).names()
    for d in (L.get("ff"), L.get("latch")):
        if d:
            if d.get("clear"):
                clear_pins |= Expr(d["clear"]).names()
            if d.get("preset"):
                preset_pins |= Expr(d["preset"]).names()
    asserts = [d[k] for d in (L.get("ff"), L.get("latch")) if d for k in ("clear", "preset") if d.get(k)]
    net = bench.beh.network
    pins = bench.beh.free_inputs + (list(bench.beh.complements) if net else [])
    for ins, st, path in bench.configs:
        out0 = bench.beh.outputs_of(ins, st)
        for p in pins:
            if p in L.get("untimed", ()):     # e.g. a clock mux's select: acts only at clock edges
                continue
            q = bench.beh.complements.get(p, p)       # the true pin of a complement pin
            (ni, ns, out1), = bench.beh.run_events(ins, st, [(q, 1 - ins[q])])
            for o in bench.cell.outputs:
                if out0[o] is None or out1[o] is None or out0[o] == out1[o]:
                    continue
                if o in net and not bench.beh.network_flips(ins, p, o):
                    continue    # the edge comes through the pin's complement (or partner)
                rel_edge, o_edge = 1 - ins[p], out1[o]
                if p in clock_pins or p in enable_pins:
                    ttype = "rising_edge" if rel_edge == 1 else "falling_edge"
                elif p in clear_pins | preset_pins:
                    # only the asserting edge is an arc (as the kit's cells have it): a clear's
                    # release lets a transparent latch's data through, which its data arcs time
                    if not any(Expr(e).eval({p: rel_edge}) == 1 for e in asserts):
                        continue
                    ttype = "preset" if o_edge == 1 else "clear"
                else:
                    ttype = "combinational"
                a = arcs.setdefault((p, o, ttype), {"rise": [], "fall": [], "edges": set()})
                a["rise" if o_edge else "fall"].append((ins, st, path, rel_edge))
                a["edges"].add((rel_edge, o_edge))
    out = []
    items = arcs.items()
    if net:      # the true and complement pins' arcs in the cell's pin order
        order = bench.cell.inputs + bench.cell.outputs
        items = sorted(items, key=lambda kv: (order.index(kv[0][0]), order.index(kv[0][1])))
    for (p, o, ttype), a in items:
        e = a["edges"]
        if ttype in ("rising_edge", "falling_edge"):
            sense = "non_unate"
        elif all(r == oe for r, oe in e):
            sense = "positive_unate"
        elif all(r != oe for r, oe in e):
            sense = "negative_unate"
        else:
            sense = "non_unate"
        out.append({"related": p, "output": o, "type": ttype, "sense": sense,
                    "rise": a["rise"][:bench.cell.grid.arc_states], "fall": a["fall"][:bench.cell.grid.arc_states]})
    return out


def arc_inst(bench, p, o, oe_name, ins, st, path, rel_edge, slew, load, i, use_ic=True, stop=True):
    """One copy of the cell measuring arc p->o (output edge oe_name) at (slew, load)."""
    # the output must have settled past 80 % of its swing before the measured edge, or
    # the 80->20 % transition has no start: the same allowance as after the edge
    loads = {x: MIN_LOAD for x in bench.cell.outputs}
    loads[o] = load
    if bench.cell.liberty.get("other_outputs_loaded"):
        # the kit's convention for its flip-flops (calibration only): every output carries
        # the table load, and an arc's energy keeps the other outputs' load charge
        loads = {x: load for x in bench.cell.outputs}
    # fast edges need a 5 ps step for the 20-80 % slew; slow ones not
    # (the input is an exact PWL: only the output edge sets the step)
    tstep = 0.005 if load < 0.01 else (0.01 if load < 0.05 else 0.025)
    ev, t, pre = bench.start(path, 1.5 + 25 * load + bench.extra, loads, tstep, use_ic)
    ts = t - 0.05
    if bench.method.fitted_windows and bench.method.dc_start and len(path) == 1:
        # from a DC operating point the driver waveform starts at once (legacy: 50 % at
        # t + 100/60 of the slew, the waveform starting ~45 % of that later: a quiet stretch
        # whose only charge is leakage).  After a preamble the legacy timing stays: there
        # the state is still settling and that stretch's charge is part of the tables.
        t += max(-bench.shapes[slew][e][0][0] for e in (0, 1)) + 0.005
    else:
        t += bench.full(slew)
    bench.pin_events(ev, p, t, rel_edge, slew)
    tend = t + bench.full(slew) + 1.5 + 25 * load + bench.extra
    inst = bench.inst(ev, loads, tend, tstep=tstep, pre=pre)
    V = bench.vdd
    ie = "RISE" if rel_edge else "FALL"
    oe = "RISE" if oe_name == "rise" else "FALL"
    a, b = (0.2, 0.8) if oe_name == "rise" else (0.8, 0.2)
    ia, ib = (0.2, 0.8) if rel_edge else (0.8, 0.2)
    inst.meas += [
        (f"d{i}", f"TRIG v({{{p}}}) VAL={V / 2:g} {ie}=1 TD={ts:.6g}n "
                  f"TARG v({{{o}}}) VAL={V / 2:g} {oe}=1 TD={ts:.6g}n"),
        (f"s{i}", f"TRIG v({{{o}}}) VAL={a * V:g} {oe}=1 TD={ts:.6g}n "
                  f"TARG v({{{o}}}) VAL={b * V:g} {oe}=1 TD={ts:.6g}n"),
        (f"si{i}", f"TRIG v({{{p}}}) VAL={ia * V:g} {ie}=1 TD={ts:.6g}n "
                   f"TARG v({{{p}}}) VAL={ib * V:g} {ie}=1 TD={ts:.6g}n"),
    ]
    if bench.method.stop_early and stop:
        # stop once the input waveform has reached 99 % of its swing and the output is
        # within 0.1 % of its rail (ngspice `stop when`, both conditions); the energy then
        # counts the load's charge actually delivered (ve - vs) instead of C*VDD^2
        sh = bench.shapes[slew][rel_edge]
        t99 = t + next(x for x, lv in sh if lv >= 0.99)
        tol = STOP_TOL if load < STOP_LOAD else STOP_TOL_LOADED
        inst.stop = (t99, o, ">" if oe_name == "rise" else "<", (1 - tol if oe_name == "rise" else tol) * V)
        inst.meas += [(f"q{i}", f"INTEG i({{Vdd}}) FROM={ts:.6g}n"),
                      (f"vs{i}", f"FIND v({{{o}}}) AT={ts:.6g}n")]
    else:
        inst.meas.append((f"q{i}", f"INTEG i({{Vdd}}) FROM={ts:.6g}n TO={tend - 0.01:.6g}n"))
    return inst, ts, tend


def _energy(m, i, oe_name, load, vdd):
    """Internal energy (J) of run i: the supply's energy minus what charged the load."""
    q = m.get(f"q{i}")
    if q is None:
        return None
    e = -q * vdd     # leakage over the window is < 1e-5 pJ: not subtracted
    if oe_name == "rise":
        swing = vdd
        if f"ve{i}" in m:    # stopped early: the load's charge actually delivered
            swing = m[f"ve{i}"] - m.get(f"vs{i}", 0.0)
        e -= load * 1e-12 * vdd * swing
    return e


# table points at which a shortcut is checked against the run without it
CHECKS = {"ic": [(3, 3)], "stop": [(0, 6)]}
# the energy's tolerance relative to the delay's (2.5 let sg13g2_dfrbp_1's falling outputs stop
# early, and its power table then moved 1.8 % at the smallest load: its internal nodes keep
# drawing ~0.1 % of the event's charge for ns after the output has fallen)
E_TOL = 1.0


def verify(bench, arcs, tol=1e-3):
    """{(arc, edge, config): {"ic": ok, "stop": ok}}: whether each shortcut of the method gives
    the delay, slew and internal energy of the run without it, within `tol` (relative), at the
    CHECKS points.  ic: starting from the preamble's saved node voltages (floating nodes can
    make it differ: the device models' internal nodes cannot be set, and the operating point
    under .ic moves a floating node's charge a little).  stop: ending the run once the input
    and output have settled (an output that creeps to its rail, as sec_xor2c_1's does through
    its floating stack nodes, left charge outside the legacy window that the stopped run's
    accounting counts).  A configuration that fails a check runs every point without that
    shortcut."""
    M = bench.method
    insts, checks = [], []
    for ai, arc in enumerate(arcs):
        for oe_name in ("rise", "fall"):
            for ci, (ins, st, path, rel_edge) in enumerate(arc[oe_name]):
                for kind in ("ic", "stop"):
                    if kind == "ic" and not (M.reuse_preamble and len(path) > 1):
                        continue
                    if kind == "stop" and not M.stop_early:
                        continue
                    for si, li in CHECKS[kind]:
                        a = len(insts)
                        for var in (True, False):
                            inst, _, _ = arc_inst(bench, arc["related"], arc["output"], oe_name, ins, st, path,
                                                  rel_edge, SLEW_INDEX[si], LOAD_INDEX[li], len(insts),
                                                  use_ic=var and kind == "ic", stop=var and kind == "stop")
                            insts.append(inst)
                        checks.append(((ai, oe_name, ci), kind, LOAD_INDEX[li], a))
    m = bench.run(insts, "verify") if insts else {}
    ok = {}
    for key, kind, load, a in checks:
        good = True
        for q in ("d", "s", "e"):
            if q == "e":
                x, y = (_energy(m, k, key[1], load, bench.vdd) for k in (a, a + 1))
            else:
                x, y = m.get(f"{q}{a}"), m.get(f"{q}{a + 1}")
            t = tol * (E_TOL if q == "e" else 1.0)
            good = good and x is not None and y is not None and abs(x - y) <= t * abs(y)
        flags = ok.setdefault(key, {})
        flags[kind] = flags.get(kind, True) and good
    return ok


def measure(bench):
    t0 = time.time()
    arcs = find(bench)
    flags = verify(bench, arcs)
    bench.shortcuts = {f"{arcs[k[0]]['related']}->{arcs[k[0]]['output']} {k[1]} {k[2]}": v
                       for k, v in flags.items()}
    insts, keys = [], []
    for ai, arc in enumerate(arcs):
        p, o = arc["related"], arc["output"]
        for oe_name in ("rise", "fall"):
            for ci, (ins, st, path, rel_edge) in enumerate(arc[oe_name]):
                f = flags.get((ai, oe_name, ci), {})
                for si, slew in enumerate(bench.cell.grid.slew):
                    for li, load in enumerate(bench.cell.grid.load):
                        i = len(insts)
                        inst, ts, tend = arc_inst(bench, p, o, oe_name, ins, st, path, rel_edge, slew, load, i,
                                                  f.get("ic", True), f.get("stop", True))
                        insts.append(inst)
                        keys.append((ai, oe_name, ci, si, li, i, load, ts, tend))
    m = bench.run(insts, "arcs")
    # a stopped run that ngspice paused at once (a stop condition left over from the run
    # before it) measured nothing: those run again without the stop
    again = []
    for (ai, oe_name, ci, si, li, i, load, ts, tend) in keys:
        if insts[i].stop and not all(f"{q}{i}" in m for q in ("d", "s", "q", "ve")):
            ins, st, path, rel_edge = arcs[ai][oe_name][ci]
            f = flags.get((ai, oe_name, ci), {})
            inst, _, _ = arc_inst(bench, arcs[ai]["related"], arcs[ai]["output"], oe_name, ins, st, path,
                                  rel_edge, bench.cell.grid.slew[si], load, i, f.get("ic", True), False)
            again.append(inst)
            for q in ("d", "s", "si", "q", "vs", "ve"):
                m.pop(f"{q}{i}", None)
    if again:
        m.update(bench.run(again, "arcs_again"))
    nS, nL = len(bench.cell.grid.slew), len(bench.cell.grid.load)
    res = []
    for ai, arc in enumerate(arcs):
        tabs = {}
        for oe_name in ("rise", "fall"):
            if not arc[oe_name]:
                continue
            nc = len(arc[oe_name])
            D = np.full((nc, nS, nL), np.nan)
            S, E, SI = D.copy(), D.copy(), D.copy()
            for (a2, oe2, ci, si, li, i, load, ts, tend) in keys:
                if a2 != ai or oe2 != oe_name:
                    continue
                D[ci, si, li] = m.get(f"d{i}", np.nan) * 1e9
                S[ci, si, li] = m.get(f"s{i}", np.nan) * 1e9
                SI[ci, si, li] = m.get(f"si{i}", np.nan) * 1e9
                e = _energy(m, i, oe_name, load, bench.vdd)
                E[ci, si, li] = np.nan if e is None else e * 1e12          # pJ
            pick = np.nanargmax(np.nanmean(D, axis=(1, 2))) if nc > 1 else 0
            tabs[f"cell_{oe_name}"] = np.nanmax(D, axis=0).tolist()
            tabs[f"{oe_name}_transition"] = np.nanmax(S, axis=0).tolist()
            tabs[f"{oe_name}_power"] = E[pick].tolist()
            tabs[f"input_slew_{oe_name}"] = SI[pick].tolist()
            tabs[f"when_{oe_name}"] = [dict(ins, **st) for ins, st, _, _ in arc[oe_name]]
        # Internal energy convention: an output rise draws C_load*VDD^2 plus the cell's
        # own node charge from VDD, a fall draws almost nothing; like the kit's tables,
        # each edge is given half of the cycle's internal energy at each table point.
        if "rise_power" in tabs and "fall_power" in tabs:
            avg = (0.5 * (np.array(tabs["rise_power"]) + np.array(tabs["fall_power"]))).tolist()
            tabs["rise_power"], tabs["fall_power"] = avg, avg
        res.append({k: arc[k] for k in ("related", "output", "type", "sense")} | {"tables": tabs})
    bench.arcs = res
    bench.timings["arcs"] = time.time() - t0
