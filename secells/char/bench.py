"""The test bench one cell and corner share: driver waveforms, reachable states, input timelines."""
from __future__ import annotations

import json

from secells.char.deck import Inst, run_insts
from secells.char.drivers import driver_shapes
from secells.char.settings import DEFAULT_METHOD, Method
from secells.char.spec import CellSpec
from secells.tech.corners import Corner


T_IC = 0.2   # ns: a run that starts from a preamble's state has its inputs still until then


class Bench:
    """A cell at a corner; the measuring modules (pincap, leakage, arcs, constraints) keep
    their results on it."""
    def __init__(self, cell: CellSpec, corner: Corner, method: Method = DEFAULT_METHOD):
        self.cell = cell
        self.method = method
        self.corner = corner
        self.vdd = corner.vdd
        self.shapes = driver_shapes(corner)
        self.beh = cell.beh
        # a cell whose state the behaviour model does not hold (a clock mux's enables) gets its
        # [liberty] settle steps at the end of every path, with the state's own inputs around them
        # (e.g. clock edges with S at its final value), then the state's inputs again
        settle = cell.liberty.get("settle", [])
        self.configs = [(ins, st, path + [dict(path[-1], **s) for s in settle] + [path[-1]] if settle else path)
                        for ins, st, path in self.beh.known_configs()]
        self.pincap = {}
        self.timings = {}
        self.extra = 0.0   # ns added to settling/measure windows: slow cells (delay lines)
        self.states = {}   # preamble key -> final node voltages (Bench.start)
        self.account = f"{cell.name}/{corner.name}/{method.name}"   # spice.USAGE prefix

    def timeline(self, path, settle=0.7):
        """Events for the preamble path (list of input dicts): returns (events, t_after).

        Preamble edges are fast ideal ramps.  Steps are the cell's grid.step apart (0.6 ns:
        internal nodes settle; a flip-flop with a delay element in its data path: more); an output that moves gets `settle` (its load) before the next step, and
        the last step is followed by `settle` too.  With method.dc_start a one-vector path
        (the DC operating point of its inputs: nothing to settle) ends at 0.2 ns."""
        ev = {p: [(0.0, path[0][p])] for p in self.cell.inputs}
        t = 0.2
        if len(path) == 1 and self.method.dc_start:
            return ev, t
        st = self.beh.step(path[0], path[0], {n: None for n in self.beh.state_names})
        outs = self.beh.outputs_of(path[0], st)
        gap = step = self.cell.grid.step
        for prev, vec in zip(path, path[1:]):
            ch = [p for p in self.cell.inputs if vec[p] != ev[p][-1][1]]
            t += gap
            for p in ch:
                ev[p].append((t, vec[p]))
            st = self.beh.step(prev, vec, st)
            new = self.beh.outputs_of(vec, st)
            # an output that moved may be the storage node itself (no output buffer):
            # give it its full settling time before the next step
            gap = max(settle, step) if new != outs else step
            outs = new
        return ev, t + max(settle, step)

    @staticmethod
    def full(slew):
        return slew / 0.6

    def gap(self, slews):
        return 0.4 + 2.2 * self.full(max(slews + [0.02]))

    def pin_events(self, ev, pin, t, v, slew=None):
        """An edge on `pin`; a true/complement partner switches the other way at once."""
        ev[pin].append((t, v, slew))
        for p, q in self.beh.complements.items():
            if q == pin:
                ev[p].append((t, 1 - v, slew))
            elif p == pin:
                ev[q].append((t, 1 - v, slew))

    def start(self, path, settle, loads, tstep, use_ic=True):
        """(events, t, pre) for a run that measures after the preamble `path`.

        Legacy: the preamble's events (timeline), pre None.  With method.reuse_preamble (and
        use_ic) and a path of more than one vector, the preamble is simulated once for every
        run that needs it (same path, settling time, loads and time step: `pre`), and the run
        starts from its final node voltages (.ic) with the inputs at the path's last vector;
        t is then T_IC, and what follows keeps the legacy timing relative to t."""
        ev, t = self.timeline(path, settle)
        if not (use_ic and self.method.reuse_preamble and len(path) > 1):
            return ev, t, None
        key = (json.dumps(path, sort_keys=True), round(settle, 6), tuple(sorted(loads.items())), tstep)
        pre = (key, self.inst(ev, dict(loads), t, tstep=tstep))
        return {p: [(0.0, path[-1][p])] for p in self.cell.inputs}, T_IC, pre

    def run(self, insts, tag: str) -> dict:
        """Measures of the instances, run the way the method says; preambles first."""
        need = {}
        for x in insts:
            if x.pre and x.pre[0] not in self.states:
                need.setdefault(x.pre[0], x.pre[1])
        if need:
            keys = list(need)
            got = {}
            run_insts(self.cell, self.corner, [need[k] for k in keys], f"{tag}_pre",
                      loop=self.method.loop, states=got, account=self.account, threads=self.method.threads)
            for j, k in enumerate(keys):
                self.states[k] = got.get(j, ())
        for x in insts:
            if x.pre:
                x.ic = self.states[x.pre[0]]
        return run_insts(self.cell, self.corner, insts, tag, loop=self.method.loop, account=self.account,
                         threads=self.method.threads)

    def inst(self, ev, loads, tend, tstep=0.005, pre=None, fixed_step=False):
        """A run with the method's time step: `tstep` (ns) divided by its step_divisor, and its
        max_step and step control where max_step is the longer (a leakage run's 20 ns stay) unless
        the run asks for fixed steps."""
        m = self.method
        opts = m.step_control_loaded if m.step_control_loaded and tstep >= 0.01 else m.step_control
        tstep /= m.step_divisor
        long = m.max_step > tstep and not fixed_step
        return Inst(ev, self.shapes, loads, tend, tstep=tstep, pre=pre,
                    tmax=m.max_step if long else 0.0, options=opts if long else "")
