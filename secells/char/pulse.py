"""The paper's pulse experiment (Ruan, Namba, Ito 2009, Sec. 4.2) on a flip-flop netlist at a corner.

With the data copies at the correct value v, a pulse of width w on D1 only (the TFF has one data
input: the pulse is on D) ends at p relative to the clock's rising edge.  Each (w, p) point runs in
a cycle of its own after a clean recovery cycle; Q and ERROR are read just before the clock falls.

    corrected  Q = v and ERROR low (a cell without ERROR: Q = v)
    detected   ERROR high in that cycle (the PFF only)
    silent     Q wrong and ERROR low: the error got through unseen

A stuck D1 (at !v for two whole cycles) is run as well in a cell with two data copies.  W is the
widest pulse for which every narrower grid width, and itself, is corrected at every position.

The dual FF (paper Fig. 1, two copies, no delay element, no ERROR) has no tau of its own: its
[pulse] delay names a Lab 3 cell whose tau is the sweep's unit only.
"""
from __future__ import annotations


import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from secells.char import tau as taus
from secells.draw import cells
from secells.netlist import pex, spice
from secells.netlist.pex import canonical_copy
from secells.paths import BUILD, REPORTS
from secells.tech.corners import CORNERS

# pulse widths and end positions, in units of the measured tau of the cell's delay element
# (finer around tau, where W lies; the positions span the masters' capture window and past the edge)
W_FACTORS = (0.3, 0.6, 0.8, 0.9, 1.0, 1.1, 1.3, 1.7, 2.5)
P_FACTORS = (-2.0, -1.4, -1.0, -0.7, -0.4, -0.15, 0.0, 0.3)
# the TFF's sweep only has to show narrow pulses corrected and the silent region of wide ones
TFF_W_FACTORS = (0.5, 0.9, 1.3, 2.5)
TFF_P_FACTORS = (-1.4, -0.7, -0.15, 0.0, 0.3)
# the dual FF's sweep only has to show every width corrected: narrow, past the unit tau, far past
# it, ending before the edge, at it and after it (a few points: CI time is scarce)
DUAL_W_FACTORS = (0.3, 1.3, 2.5)
DUAL_P_FACTORS = (-2.0, -0.7, -0.15, 0.0, 0.3)
EDGE = 0.05          # ns, data and clock edges (linear ramps)
SETTLE = 0.8         # ns, margins around the pulse and after the edge
LOAD_F = 5e-15
TSTEP, TMAX = 10, 50  # ps (see secells/check/glitch.py)
CLASSES = ("corrected", "detected", "silent")


@dataclass
class Point:
    w: float              # ns
    p: float              # ns, pulse end - clock rise
    v: int                # the correct value
    q: float              # V, Q before the clock falls
    error: float | None   # V, ERROR then (None: a TFF)
    vdd: float
    stuck: bool = False

    @property
    def cls(self) -> str:
        err = self.error is not None and self.error > self.vdd / 2
        if err:
            return "detected"
        return "corrected" if (self.q > self.vdd / 2) == bool(self.v) else "silent"


@dataclass
class Sweep:
    cell: str
    corner: str
    tau: float            # ns, of the cell's delay element (reports/tau.md)
    points: list[Point] = field(default_factory=list)

    def counts(self) -> dict[str, int]:
        pts = [p for p in self.points if not p.stuck]
        return {c: sum(p.cls == c for p in pts) for c in CLASSES}

    @property
    def silent(self) -> list[Point]:
        return [p for p in self.points if p.cls == "silent"]

    @property
    def widest_corrected(self) -> float:
        """W: the widest grid width that is corrected, as is every narrower one, at every position."""
        w_ok = 0.0
        for w in sorted({p.w for p in self.points if not p.stuck}):
            if all(p.cls == "corrected" for p in self.points if p.w == w and not p.stuck):
                w_ok = w
            else:
                break
        return w_ok

    @property
    def narrow_all_corrected(self) -> bool:
        """Every pulse narrower than tau corrected at every position."""
        return all(p.cls == "corrected" for p in self.points if not p.stuck and p.w < self.tau)

    @property
    def stuck_detected(self) -> bool:
        st = [p for p in self.points if p.stuck]
        return bool(st) and all(p.cls == "detected" for p in st)

    @property
    def stuck_corrected(self) -> bool:
        st = [p for p in self.points if p.stuck]
        return bool(st) and all(p.cls == "corrected" for p in st)


def _netlist(cell: str, netlist: Path) -> Path:
    return canonical_copy(netlist, BUILD / "pulse" / cell, cell)


def _pwl(name: str, node: str, pts: list[tuple[float, float]]) -> str:
    out, last = [], -1.0
    for t, v in pts:
        t = max(t, last + 1e-4)
        out.append(f"{t:.5f}n {v:g}")
        last = t
    return f"V{name} {node} 0 PWL({' '.join(out)})"


def run(cell: str, netlist: Path, corner: str, tau: float, v: int, pins: dict[str, str],
        w_factors=W_FACTORS, p_factors=P_FACTORS, stuck: bool = True) -> list[Point]:
    """One deck: every (w, p) point for correct value v, then the stuck-input check.
    pins: role -> pin name, roles D1, D2 (absent for a TFF), CLK, Q, ERROR (absent for a TFF)."""
    c = CORNERS[corner]
    vdd = c.vdd
    hi = lambda x: vdd * x
    t = 1.0
    clk = [(0.0, 0.0)]
    d1 = [(0.0, hi(v))]
    samples = []        # (time, w, p, stuck)

    def cycle(low: float, high: float):
        """CLK low for `low` from t, then high for `high`; returns the rising edge."""
        nonlocal t
        rise = t + low
        clk.extend([(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                    (rise + high - EDGE / 2, vdd), (rise + high + EDGE / 2, 0.0)])
        t = rise + high
        return rise

    cycle(tau + SETTLE, SETTLE)                      # initial capture of v
    for wf in w_factors:
        for pf in p_factors:
            w, p = wf * tau, pf * tau
            cycle(tau + SETTLE, SETTLE)              # recovery: a clean capture of v
            low = max(w - p + SETTLE, tau + SETTLE)
            high = max(p + SETTLE, SETTLE)
            rise = t + low
            end = rise + p
            d1.extend([(end - w - EDGE / 2, hi(v)), (end - w + EDGE / 2, hi(1 - v)),
                       (end - EDGE / 2, hi(1 - v)), (end + EDGE / 2, hi(v))])
            cycle(low, high)
            samples.append((t - 0.1, round(w, 4), round(p, 4), False))
    if stuck and "D2" in pins:   # D1 stuck at !v for two whole cycles (a TFF cannot tell it from new data)
        cycle(tau + SETTLE, SETTLE)
        d1.extend([(t - EDGE / 2, hi(v)), (t + EDGE / 2, hi(1 - v))])
        for _ in range(2):
            cycle(2 * tau + SETTLE, SETTLE)
            samples.append((t - 0.1, math.inf, 0.0, True))
        d1.extend([(t - EDGE / 2, hi(1 - v)), (t + EDGE / 2, hi(v))])
        cycle(tau + SETTLE, SETTLE)
    tstop = t + 0.5

    net = _netlist(cell, netlist)
    ports = spice.subckt_ports(net, cell)
    nodes = {pins["CLK"]: "clk", pins["D1"]: "d1", pins["Q"]: "q"}
    if "D2" in pins:
        nodes[pins["D2"]] = "d2"
    if "ERROR" in pins:
        nodes[pins["ERROR"]] = "err"
    deck = [f"* pulse experiment {cell} {corner} v={v}", spice.corner_header(c).rstrip(),
            f".include {net}", f"Vdd vdd 0 {vdd:g}",
            _pwl("clk", "clk", clk), _pwl("d1", "d1", d1)]
    if "D2" in pins:
        deck.append(f"Vd2 d2 0 {hi(v):g}")
    deck.append(f"X0 {' '.join('vdd' if p.upper() == 'VDD' else '0' if p.upper() == 'VSS' else nodes[p] for p in ports)} {cell}")
    deck += [f"Cq q 0 {LOAD_F:g}"] + ([f"Ce err 0 {LOAD_F:g}"] if "ERROR" in pins else [])
    for k, (ts, _, _, _) in enumerate(samples):
        deck.append(f".meas tran q{k} FIND v(q) AT={ts:.5f}n")
        if "ERROR" in pins:
            deck.append(f".meas tran e{k} FIND v(err) AT={ts:.5f}n")
    deck += [f".tran {TSTEP}p {tstop:.5f}n 0 {TMAX}p", ".end"]
    work = BUILD / "pulse" / cell / corner
    work.mkdir(parents=True, exist_ok=True)
    res = spice.run("\n".join(deck) + "\n", Path(tempfile.mkdtemp(prefix=f"v{v}_", dir=work)), "pulse",
                    timeout=7200)
    out = []
    for k, (_, w, p, stuck) in enumerate(samples):
        q = res.measures.get(f"q{k}")
        if q is None:
            raise spice.SpiceError(f"{cell} {corner}: sample {k} of the pulse deck not measured")
        e = res.measures.get(f"e{k}") if "ERROR" in pins else None
        if "ERROR" in pins and e is None:
            raise spice.SpiceError(f"{cell} {corner}: ERROR sample {k} not measured")
        out.append(Point(w, p, v, q, e, vdd, stuck))
    return out


# ------------------------------------------------------------------ the library's capstone cells
REPORT = REPORTS / "pulse.md"
CORNER_NAMES = ("typ", "slow")


def pulse_cells() -> dict[str, dict]:
    """Cells whose cell.toml has a [pulse] section: delay = the Lab 3 cell that sets tau."""
    return {c: cells.info(c).meta["pulse"] for c in cells.names() if "pulse" in cells.info(c).meta}


def roles(cell: str) -> dict[str, str]:
    pins = cells.info(cell).pins
    r = {"CLK": "CLK", "Q": "Q"}
    if "D" in pins:
        r["D1"] = "D"
    else:
        r.update(D1="D1", D2="D2")
    if "ERROR" in pins:
        r["ERROR"] = "ERROR"
    return r


def grid(cell: str) -> tuple[tuple, tuple]:
    """(width factors, position factors): the PFF's full grid, the TFF's and the dual FF's small ones."""
    r = roles(cell)
    if "ERROR" in r:
        return W_FACTORS, P_FACTORS
    return (DUAL_W_FACTORS, DUAL_P_FACTORS) if "D2" in r else (TFF_W_FACTORS, TFF_P_FACTORS)


def sweep(cell: str, corner: str) -> Sweep:
    tau = taus.reference_tau(pulse_cells()[cell]["delay"], corner) * 1e9
    net = pex.extract(cell)
    r = roles(cell)
    s = Sweep(cell, corner, tau)
    for v in (0, 1):
        s.points += run(cell, net, corner, tau, v, r, *grid(cell))
    return s


def run_all(corners=CORNER_NAMES, jobs: int = 4) -> list[Sweep]:
    # the largest grids (the PFFs) first: their sweeps are the long ones
    work = sorted(((c, k) for c in pulse_cells() for k in corners),
                  key=lambda a: (-len(grid(a[0])[0]) * len(grid(a[0])[1]), a))
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda a: sweep(*a), work))


def _map(s: Sweep) -> list[str]:
    """The (w, p) map as text: one row per width, one column per position; c/d/S per class and value."""
    ch = {"corrected": ".", "detected": "d", "silent": "S"}
    ws = sorted({p.w for p in s.points if not p.stuck})
    ps = sorted({p.p for p in s.points if not p.stuck})
    L = ["| w \\ p (tau) | " + " | ".join(f"{p / s.tau:+.2f}" for p in ps) + " |",
         "|---|" + "---|" * len(ps)]
    for w in ws:
        row = []
        for p in ps:
            cl = [ch[q.cls] for q in s.points if q.w == w and q.p == p and not q.stuck]
            row.append("".join(cl))
        L.append(f"| {w / s.tau:.2f} | " + " | ".join(row) + " |")
    return L


def report(sweeps: list[Sweep]) -> str:
    L = ["# Pulse experiment on the capstone flip-flops", "",
         "Generated by `python3 -m secells.char.pulse` (secells/char/pulse.py); do not edit.", "",
         "The paper's experiment (Ruan, Namba, Ito 2009, Sec. 4.2) on our Magic RC-extracted cells: with "
         "the data copies at the correct value v, a pulse of width w on D1 only (the TFF: on D) ends at p "
         "relative to the clock's rising edge; each point runs in a cycle of its own after a clean "
         "recovery cycle, and Q and ERROR are read just before the clock falls. corrected: Q right, ERROR "
         "low; detected: ERROR high; silent: Q wrong with ERROR low. tau is the measured delay of the cell's "
         "delay element at that corner (reports/tau.md). W is the widest grid width corrected at every "
         "position (and every narrower one). Both polarities of v; D1 stuck at !v for two cycles as well "
         "(PFF, dual FF). The paper's 0.18 um widths (its Table 2: 0.45 / 0.52 / 0.60 ns for PFF_I6/8/10) are "
         "context, not pass marks. The dual FF (paper Fig. 1: D1 and D2 from duplicated logic, no delay "
         "element, no ERROR) is swept on a small grid: its tau is that of its cell.toml's `[pulse] delay`, a "
         "unit only, and its W the widest width swept when every point is corrected. D2 and the clean "
         "capture before the pulse hold the masters' C-element at its right value whatever the width; the "
         "paper's Fig. 3(b), a wide pulse over new data, is another case (cells/sec_dualff_1/README.md).", "",
         "| cell | corner | tau (ps) | W (ps) | W / tau | corrected | detected | silent | narrow (< tau) all "
         "corrected | stuck D1 detected |", "|---|---|---|---|---|---|---|---|---|---|"]
    for s in sweeps:
        n = s.counts()
        stuck = ("yes" if s.stuck_detected else "n/a (TFF)" if not any(p.stuck for p in s.points)
                 else "no ERROR pin; Q corrected" if s.stuck_corrected and s.points[0].error is None else "NO")
        L.append(f"| {s.cell} | {s.corner} | {s.tau * 1000:.1f} | {s.widest_corrected * 1000:.1f} | "
                 f"{s.widest_corrected / s.tau:.2f} | {n['corrected']} | {n['detected']} | {n['silent']} | "
                 f"{'yes' if s.narrow_all_corrected else 'NO'} | {stuck} |")
    L += ["", "Maps: one row per pulse width, one column per pulse end, both in units of tau; each cell "
          "holds the class for v = 0 then v = 1 (`.` corrected, `d` detected, `S` silent).", ""]
    for s in sweeps:
        L += [f"## {s.cell} {s.corner}", ""] + _map(s) + [""]
    return "\n".join(L)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.parse_args(argv)
    sw = run_all()
    REPORT.write_text(report(sw))
    print(REPORT)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
