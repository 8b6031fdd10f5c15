"""Leakage per reachable input and state combination."""
from __future__ import annotations

import dataclasses
import time

from secells.char.deck import run_insts
from secells.char.settings import KIT_LEAK_TEMP, MIN_LOAD


def measure(bench):
    """VDD's mean power over 8-10 us in every reachable state.  With Method.kit_leakage (the kit's
    convention, reports/kit_conventions.md) the input sources' power is added (the gate leakage
    through the pins held high) and a 25 C corner is simulated at KIT_LEAK_TEMP."""
    t0 = time.time()
    kit = bench.method.kit_leakage
    insts = []
    for i, (ins, st, path) in enumerate(bench.configs):
        ev, t = bench.timeline(path, 1.0)
        # Stacked internal nodes of state-holding cells settle through leakage itself,
        # over microseconds (measured on sg13g2_dlhq_1: 7 nW at 5 ns, 0.65 nW at 200 ns,
        # 0.34 nW from 4 us on): average over 8-10 us, in long steps.
        inst = bench.inst(ev, {o: MIN_LOAD for o in bench.cell.outputs}, t + 10000.0, tstep=20)
        inst.meas.append((f"l{i}", f"AVG i({{Vdd}}) FROM={t + 8000:.6g}n TO={t + 10000:.6g}n"))
        if kit:
            inst.meas += [(f"g{i}_{p}", f"AVG i({{Vi_{p}}}) FROM={t + 8000:.6g}n TO={t + 10000:.6g}n")
                          for p in bench.cell.inputs if ins.get(p)]
        insts.append(inst)
    if kit and bench.corner.temp == 25.0:
        # Method.kit_leakage: the kit's typical leakage was simulated at SPICE's default temperature
        # (no preamble state to reuse here: the runs go straight to the deck)
        M = bench.method
        m = run_insts(bench.cell, dataclasses.replace(bench.corner, temp=KIT_LEAK_TEMP), insts, "leak",
                      loop=M.loop, account=bench.account, threads=M.threads)
    else:
        m = bench.run(insts, "leak")
    out = []
    for i, (ins, st, path) in enumerate(bench.configs):
        v = m.get(f"l{i}")
        if v is None:
            continue
        outs = bench.beh.outputs_of(ins, st)
        value = abs(v) * bench.vdd * 1e12
        if kit:     # the power each input source delivers: -i x V (the pins held high)
            value += sum(-m.get(f"g{i}_{p}".lower(), 0.0) * bench.vdd * 1e12 for p in bench.cell.inputs if ins.get(p))
        out.append({"inputs": ins, "state": st, "outputs": outs, "value": value})
    bench.leakage = out
    bench.timings["leakage"] = time.time() - t0
