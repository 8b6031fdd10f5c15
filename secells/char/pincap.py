"""Input pin capacitance: the pin's charge over its own transition divided by VDD, per state."""
from __future__ import annotations

import time

from secells.char.settings import PINCAP_END_LEVEL, PINCAP_LOAD, PINCAP_SLEW


def measure(bench):
    """Every reachable input and state combination, each edge of every input (a cell with
    [char] arc_states = n: the first n reachable states of each input combination).

    The library's convention for a pin whose load depends on the state (a latch's D is a
    transmission gate into the storage node while the latch is open, one gate while it is
    closed): rise_capacitance / fall_capacitance is the largest charge/VDD the pin draws on
    that edge in any reachable state, so STA never sees less load than the pin presents in
    the state its timing uses (an open latch for D->Q and setup); the *_range attributes
    give the smallest and largest.  bench.pincap_states keeps every state's value."""
    t0 = time.time()
    insts, keys = [], []
    seen = {}       # (pin, edge, inputs) -> states measured: at most grid.arc_states per input vector
    for p in bench.beh.free_inputs + list(bench.beh.complements):
        for ins, st, path in bench.configs:
            for edge in (0, 1):
                if ins[p] == edge:
                    continue  # need p at the opposite level before the edge
                k = (p, edge, tuple(sorted(ins.items())))
                seen[k] = seen.get(k, 0) + 1
                if seen[k] > bench.cell.grid.arc_states:
                    continue
                loads = {o: PINCAP_LOAD for o in bench.cell.outputs}
                if bench.method.pincap_ic:
                    # from the state the preamble left (one preamble run per state, shared by
                    # every pin and edge measured in it), as the arcs start
                    ev, t, pre = bench.start(path, 1.0, loads, 0.005)
                else:
                    (ev, t), pre = bench.timeline(path, 1.0), None
                i = len(insts)
                # a driver-shaped edge on p; everything else static
                ev[p].append((t, edge, PINCAP_SLEW))
                inst = bench.inst(ev, loads, t + 2.0, pre=pre)
                sh = bench.shapes[PINCAP_SLEW][edge]
                # the charge over the input's transition only: after it, the output's swing
                # adds Miller charge that no load sees as input capacitance
                t_end = next(x for x, lv in sh if lv >= PINCAP_END_LEVEL)
                inst.meas.append((f"q{i}", f"INTEG i({{Vi_{p}}}) FROM={t + sh[0][0]:.6g}n "
                                           f"TO={t + t_end:.6g}n"))
                insts.append(inst)
                keys.append((p, edge, i, dict(ins, **st)))
    m = bench.run(insts, "pincap")
    caps = {}
    for p, edge, i, state in keys:
        q = m.get(f"q{i}")
        if q is None:
            continue
        c = abs(q) / bench.vdd * 1e12  # pF
        caps.setdefault(p, {}).setdefault(edge, []).append((state, c))
    bench.pincap_states = caps
    bench.pincap = {p: {e: float(max(c for _, c in v)) for e, v in d.items()} for p, d in caps.items()}
    bench.pincap_range = {p: {e: (float(min(c for _, c in v)), float(max(c for _, c in v)))
                              for e, v in d.items()} for p, d in caps.items()}
    bench.timings["pincap"] = time.time() - t0
