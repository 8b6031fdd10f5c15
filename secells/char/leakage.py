"""Leakage per reachable input and state combination."""
from __future__ import annotations

import time

from secells.char.settings import MIN_LOAD


def measure(bench):
    t0 = time.time()
    insts = []
    for i, (ins, st, path) in enumerate(bench.configs):
        ev, t = bench.timeline(path, 1.0)
        # Stacked internal nodes of state-holding cells settle through leakage itself,
        # over microseconds (measured on sg13g2_dlhq_1: 7 nW at 5 ns, 0.65 nW at 200 ns,
        # 0.34 nW from 4 us on): average over 8-10 us, in long steps.
        inst = bench.inst(ev, {o: MIN_LOAD for o in bench.cell.outputs}, t + 10000.0, tstep=20)
        inst.meas.append((f"l{i}", f"AVG i({{Vdd}}) FROM={t + 8000:.6g}n TO={t + 10000:.6g}n"))
        insts.append(inst)
    m = bench.run(insts, "leak")
    out = []
    for i, (ins, st, path) in enumerate(bench.configs):
        v = m.get(f"l{i}")
        if v is None:
            continue
        outs = bench.beh.outputs_of(ins, st)
        out.append({"inputs": ins, "state": st, "outputs": outs, "value": abs(v) * bench.vdd * 1e12})
    bench.leakage = out
    bench.timings["leakage"] = time.time() - t0
