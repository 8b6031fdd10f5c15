"""Input pin capacitance: the pin's charge over its own transition divided by VDD."""
from __future__ import annotations

import time

import numpy as np

from secells.char.deck import run_insts
from secells.char.settings import PINCAP_END_LEVEL, PINCAP_LOAD, PINCAP_SLEW


def measure(bench):
    t0 = time.time()
    insts, keys = [], []
    for p in bench.beh.free_inputs + list(bench.beh.complements):
        seen = 0
        for ins, st, path in bench.configs:
            if seen >= 6:
                break
            seen += 1
            for edge in (0, 1):
                if ins[p] == edge:
                    continue  # need p at the opposite level before the edge
                ev, t = bench.timeline(path, 1.0)
                i = len(insts)
                # a driver-shaped edge on p; everything else static
                ev[p].append((t, edge, PINCAP_SLEW))
                inst = bench.inst(ev, {o: PINCAP_LOAD for o in bench.cell.outputs}, t + 2.0)
                sh = bench.shapes[PINCAP_SLEW][edge]
                # the charge over the input's transition only: after it, the output's swing
                # adds Miller charge that no load sees as input capacitance
                t_end = next(x for x, lv in sh if lv >= PINCAP_END_LEVEL)
                inst.meas.append((f"q{i}", f"INTEG i(Vi{i}_{p}) FROM={t + sh[0][0]:.6g}n "
                                           f"TO={t + t_end:.6g}n"))
                insts.append(inst)
                keys.append((p, edge, i))
    m = run_insts(bench.cell, bench.corner, insts, "pincap")
    caps = {}
    for p, edge, i in keys:
        q = m.get(f"q{i}")
        if q is None:
            continue
        c = abs(q) / bench.vdd * 1e12  # pF
        caps.setdefault(p, {}).setdefault(edge, []).append(c)
    bench.pincap = {p: {e: float(np.mean(v)) for e, v in d.items()} for p, d in caps.items()}
    bench.pincap_range = {p: {e: (float(min(v)), float(max(v))) for e, v in d.items()}
                         for p, d in caps.items()}
    bench.timings["pincap"] = time.time() - t0
