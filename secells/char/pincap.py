"""Input pin capacitance: the pin's charge over its own transition divided by VDD, per state."""
from __future__ import annotations

import time

from secells.char.drivers import SHAPE_LEVELS
from secells.char.settings import KIT_PINCAP_SLEW, MIN_LOAD, PINCAP_END_LEVEL, PINCAP_LOAD, PINCAP_SLEW


def linear_shape(full: float) -> dict:
    """A linear ramp of full swing `full` ns as a driver shape, with a point at every SHAPE_LEVEL
    (each a PWL breakpoint: ngspice lands on every level a charge is read at)."""
    pts = [(round((lv - 0.5) * full, 9), lv) for lv in [0.0] + SHAPE_LEVELS + [1.0]]
    return {1: pts, 0: pts}


def measure(bench):
    if bench.method.kit_pincap:
        return measure_kit(bench)
    _measure(bench)


def measure_kit(bench):
    """Method.kit_pincap: the definition that reproduces the kit's sg13g2_inv_1 A (nominal within
    0.3 % at typ, 2 % at slow; range within 3 %): a linear ramp of each table slew (20-80 %), every
    output at 1 fF, the pin's charge from the ramp's start to its 50 % point over VDD/2.  Per pin and
    edge: the nominal is the largest state at KIT_PINCAP_SLEW (else the grid's nearest slew), the
    range the smallest and largest over every slew and state."""
    t0 = time.time()
    slews = list(bench.cell.grid.slew)
    nom = min(slews, key=lambda s: abs(s - KIT_PINCAP_SLEW))
    bench.shapes = dict(bench.shapes, **{f"lin:{s:g}": linear_shape(s / 0.6) for s in slews})
    insts, keys = [], []
    seen = {}
    for p in bench.beh.free_inputs + list(bench.beh.complements):
        for ins, st, path in bench.configs:
            edge = 1 - ins[p]
            k = (p, edge, tuple(sorted(ins.items())))
            seen[k] = seen.get(k, 0) + 1
            if seen[k] > bench.cell.grid.arc_states:
                continue
            for s in slews:
                ev, t = bench.timeline(path, 1.0)
                sh = bench.shapes[f"lin:{s:g}"][edge]
                t += 0.05 - sh[0][0]
                bench.pin_events(ev, p, t, edge, f"lin:{s:g}")
                i = len(insts)
                inst = bench.inst(ev, {o: MIN_LOAD for o in bench.cell.outputs}, t + bench.full(s) + 1.0)
                inst.meas.append((f"q{i}", f"INTEG i({{Vi_{p}}}) FROM={t + sh[0][0]:.6f}n TO={t:.6f}n"))
                insts.append(inst)
                keys.append((p, edge, s, i, dict(ins, **st)))
    m = bench.run(insts, "pincap")
    per = {}
    for p, edge, s, i, state in keys:
        q = m.get(f"q{i}")
        if q is not None:
            per.setdefault(p, {}).setdefault(edge, {}).setdefault(s, []).append((state, abs(q) / (0.5 * bench.vdd) * 1e12))
    bench.pincap_states = {p: {e: v.get(nom, []) for e, v in d.items()} for p, d in per.items()}
    bench.pincap = {p: {e: float(max(c for _, c in v[nom])) for e, v in d.items() if v.get(nom)}
                    for p, d in per.items()}
    bench.pincap_range = {p: {e: (float(min(c for x in v.values() for _, c in x)),
                                  float(max(c for x in v.values() for _, c in x))) for e, v in d.items()}
                          for p, d in per.items()}
    bench.timings["pincap"] = time.time() - t0


def _measure(bench):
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
