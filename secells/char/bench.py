"""The test bench one cell and corner share: driver waveforms, reachable states, input timelines."""
from __future__ import annotations

from secells.char.deck import Inst
from secells.char.drivers import driver_shapes
from secells.char.spec import CellSpec
from secells.tech.corners import Corner


class Bench:
    """A cell at a corner; the measuring modules (pincap, leakage, arcs, constraints) keep
    their results on it."""
    def __init__(self, cell: CellSpec, corner: Corner):
        self.cell = cell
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

    def timeline(self, path, settle=0.7):
        """Events for the preamble path (list of input dicts): returns (events, t_after).

        Preamble edges are fast ideal ramps.  Steps are 0.6 ns apart (internal nodes
        settle); after the last step the outputs get `settle` (their load) to settle."""
        ev = {p: [(0.0, path[0][p])] for p in self.cell.inputs}
        t = 0.2
        st = self.beh.step(path[0], path[0], {n: None for n in self.beh.state_names})
        outs = self.beh.outputs_of(path[0], st)
        gap = 0.6
        for prev, vec in zip(path, path[1:]):
            ch = [p for p in self.cell.inputs if vec[p] != ev[p][-1][1]]
            t += gap
            for p in ch:
                ev[p].append((t, vec[p]))
            st = self.beh.step(prev, vec, st)
            new = self.beh.outputs_of(vec, st)
            # an output that moved may be the storage node itself (no output buffer):
            # give it its full settling time before the next step
            gap = max(settle, 0.6) if new != outs else 0.6
            outs = new
        return ev, t + max(settle, 0.6)

    @staticmethod
    def full(slew):
        return slew / 0.6

    def gap(self, slews):
        return 0.4 + 2.2 * self.full(max(slews + [0.02]))

    def pin_events(self, ev, pin, t, v, slew=None):
        ev[pin].append((t, v, slew))
        for p, q in self.beh.complements.items():
            if q == pin:
                ev[p].append((t, 1 - v, slew))

    def inst(self, ev, loads, tend, tstep=0.005):
        return Inst(ev, self.shapes, loads, tend, tstep=tstep)
