"""Timing arcs: found by walking the cell's behaviour, measured as NLDM delay, transition and energy tables."""
from __future__ import annotations

import time

import numpy as np

from secells.char.deck import run_insts
from secells.char.settings import LOAD_INDEX, MIN_LOAD, SLEW_INDEX
from secells.netlist.logic import Expr


def probe_delay(bench):
    """Longest delay of any arc at a mid table point, to size the time windows."""
    bench.extra = 20.0
    insts = []
    for arc in find(bench):
        for oe_name in ("rise", "fall"):
            for ins, st, path, rel_edge in arc[oe_name][:1]:
                inst, _, _ = arc_inst(bench, arc["related"], arc["output"], oe_name, ins, st, path,
                                            rel_edge, SLEW_INDEX[-1], LOAD_INDEX[0], len(insts))
                insts.append(inst)
    m = run_insts(bench.cell, bench.corner, insts, "probe")
    d = [m.get(f"d{i}", 0.0) * 1e9 for i in range(len(insts))]
    bench.extra = round(max([0.0] + [x for x in d if x == x]) * 1.5, 1) if d else 0.0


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
    for ins, st, path in bench.configs:
        out0 = bench.beh.outputs_of(ins, st)
        for p in bench.beh.free_inputs:
            if p in L.get("untimed", ()):     # e.g. a clock mux's select: acts only at clock edges
                continue
            (ni, ns, out1), = bench.beh.run_events(ins, st, [(p, 1 - ins[p])])
            for o in bench.cell.outputs:
                if out0[o] is None or out1[o] is None or out0[o] == out1[o]:
                    continue
                rel_edge, o_edge = 1 - ins[p], out1[o]
                if p in clock_pins or p in enable_pins:
                    ttype = "rising_edge" if rel_edge == 1 else "falling_edge"
                elif p in clear_pins | preset_pins:
                    ttype = "preset" if o_edge == 1 else "clear"
                else:
                    ttype = "combinational"
                a = arcs.setdefault((p, o, ttype), {"rise": [], "fall": [], "edges": set()})
                a["rise" if o_edge else "fall"].append((ins, st, path, rel_edge))
                a["edges"].add((rel_edge, o_edge))
    out = []
    for (p, o, ttype), a in arcs.items():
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
                    "rise": a["rise"][:3], "fall": a["fall"][:3]})
    return out


def arc_inst(bench, p, o, oe_name, ins, st, path, rel_edge, slew, load, i):
    """One copy of the cell measuring arc p->o (output edge oe_name) at (slew, load)."""
    # the output must have settled past 80 % of its swing before the measured edge, or
    # the 80->20 % transition has no start: the same allowance as after the edge
    ev, t = bench.timeline(path, settle=1.5 + 25 * load + bench.extra)
    t += bench.full(slew)
    bench.pin_events(ev, p, t, rel_edge, slew)
    loads = {x: MIN_LOAD for x in bench.cell.outputs}
    loads[o] = load
    tend = t + bench.full(slew) + 1.5 + 25 * load + bench.extra
    # fast edges need a 5 ps step for the 20-80 % slew; slow ones not
    # (the input is an exact PWL: only the output edge sets the step)
    tstep = 0.005 if load < 0.01 else (0.01 if load < 0.05 else 0.025)
    inst = bench.inst(ev, loads, tend, tstep=tstep)
    ts = t - bench.full(slew) - 0.05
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
        (f"q{i}", f"INTEG i(Vdd{i}) FROM={ts:.6g}n TO={tend - 0.01:.6g}n"),
    ]
    return inst, ts, tend


def measure(bench):
    t0 = time.time()
    arcs = find(bench)
    insts, keys = [], []
    for ai, arc in enumerate(arcs):
        p, o = arc["related"], arc["output"]
        for oe_name in ("rise", "fall"):
            for ci, (ins, st, path, rel_edge) in enumerate(arc[oe_name]):
                for si, slew in enumerate(SLEW_INDEX):
                    for li, load in enumerate(LOAD_INDEX):
                        i = len(insts)
                        inst, ts, tend = arc_inst(bench, p, o, oe_name, ins, st, path, rel_edge, slew, load, i)
                        insts.append(inst)
                        keys.append((ai, oe_name, ci, si, li, i, load, ts, tend))
    m = run_insts(bench.cell, bench.corner, insts, "arcs")
    nS, nL = len(SLEW_INDEX), len(LOAD_INDEX)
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
                q = -m.get(f"q{i}", np.nan)       # C, from the supply
                e = q * bench.vdd   # leakage over the window is < 1e-5 pJ: not subtracted
                if oe_name == "rise":
                    e -= load * 1e-12 * bench.vdd ** 2
                E[ci, si, li] = e * 1e12          # pJ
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
