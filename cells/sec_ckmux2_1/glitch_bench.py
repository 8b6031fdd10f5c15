"""Glitch bench for sec_ckmux2_1, on the Magic RC-extracted netlist.

    python3 cells/sec_ckmux2_1/glitch_bench.py [typ|slow|fast ...]

A0 runs at a 4 ns period, A1 at 6.6 ns (no common phase), 10 fF on X.  S toggles about
every 30 ns over 600 ns, in two runs: at random phases, and within +-80 ps of a falling edge
of A0 or A1 (alternately), where each domain's flip-flop samples.  From X's 50 % crossings
after the first 15 ns (power-up excluded) the bench reports the shortest high and low
pulse (glitch-free: no shorter than the fastest clock's half period, 2 ns), the number of
edges that stay in 20-80 % for longer than 0.3 ns (runts, intermediate levels), and
whether X equals the selected clock (within 0.8 ns of clock-to-X delay) once both clocks
have had two periods after an S change.  Exit status 1 if any check fails.
"""
from __future__ import annotations

import bisect
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from secells import BUILD, pex, spice  # noqa: E402
from secells.corners import CORNERS  # noqa: E402

CELL = "sec_ckmux2_1"
T0, T1 = 4.0, 6.6          # ns, clock periods
D0, D1 = 0.3, 1.1          # ns, first rising edges
TSTOP = 600.0              # ns
LOAD_FF = 10.0
MIN_PULSE = 0.95 * T0 / 2  # ns


def s_toggles(at_edges: bool, seed: int = 1) -> list[float]:
    rnd = random.Random(seed)
    out, t, k = [], 12.0, 0
    while t < TSTOP - 20:
        k += 1
        if at_edges:   # near a falling edge of A0 (odd) or A1 (even)
            if k % 2:
                base = D0 + T0 / 2 + T0 * round((t - D0 - T0 / 2) / T0)
            else:
                base = D1 + T1 / 2 + T1 * round((t - D1 - T1 / 2) / T1)
            out.append(base + rnd.uniform(-0.08, 0.08))
        else:
            out.append(t)
        t += rnd.uniform(25, 35)
    return out


def run(corner: str, at_edges: bool) -> bool:
    c = CORNERS[corner]
    v = c.vdd
    net = pex.extract(CELL)
    ports = spice.subckt_ports(net, CELL)
    ts = s_toggles(at_edges)
    pts, lvl = ["0", "0"], 0
    for t in ts:
        pts += [f"{t:.4f}n", f"{lvl * v}", f"{t + 0.05:.4f}n", f"{(1 - lvl) * v}"]
        lvl = 1 - lvl
    name = "edges" if at_edges else "random"
    work = BUILD / "glitch_bench" / CELL / f"{corner}_{name}"
    deck = "\n".join([
        f"* {CELL} glitch bench ({name} S phases) at {corner}", spice.corner_header(c),
        f".include {net}", f"Vdd VDD 0 {v}", "Vss VSS 0 0",
        f"VA0 A0 0 PULSE(0 {v} {D0}n 50p 50p {T0 / 2 - 0.05}n {T0}n)",
        f"VA1 A1 0 PULSE(0 {v} {D1}n 50p 50p {T1 / 2 - 0.05}n {T1}n)",
        f"VS S 0 PWL({' '.join(pts)})",
        f"Xdut {' '.join(ports)} {CELL}", f"CL X 0 {LOAD_FF}f",
        f".tran 10p {TSTOP}n", ".control", "run", "wrdata wave.txt v(x) v(a0) v(a1) v(s)",
        ".endc", ".end"]) + "\n"
    spice.run(deck, work, "glitch")
    rows = [list(map(float, line.split())) for line in (work / "wave.txt").read_text().splitlines()]
    t = [r[0] for r in rows]
    x, a0, a1, s = ([r[i] for r in rows] for i in (1, 3, 5, 7))

    cross = []
    for k in range(1, len(t)):
        if (x[k - 1] - v / 2) * (x[k] - v / 2) < 0:
            tc = t[k - 1] + (v / 2 - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1])
            cross.append((tc, x[k] > v / 2))
    pulses = [(cross[k + 1][0] - cross[k][0], cross[k][1]) for k in range(len(cross) - 1)
              if cross[k][0] > 15e-9]
    hi = min(w for w, h in pulses if h) * 1e9
    lo = min(w for w, h in pulses if not h) * 1e9

    runts, span = 0, 0.0
    for k in range(1, len(t)):
        if 0.2 * v < x[k] < 0.8 * v:
            span += t[k] - t[k - 1]
        else:
            runts += span > 0.3e-9
            span = 0.0

    def at(arr, tt):
        k = min(max(bisect.bisect_left(t, tt), 1), len(t) - 1)
        return arr[k]
    n = bad = 0
    tt = 20e-9
    while tt < (TSTOP - 1) * 1e-9:
        last = max((u for u in ts if u * 1e-9 < tt), default=-1e3) * 1e-9
        if tt - last > (2 * max(T0, T1) + 2) * 1e-9:
            clk = a1 if at(s, tt) > v / 2 else a0
            xs = at(x, tt) > v / 2
            n += 1
            bad += not any((at(clk, tt - d * 1e-9) > v / 2) == xs for d in (0, 0.2, 0.4, 0.6, 0.8))
        tt += 0.137e-9
    ok = hi >= MIN_PULSE and lo >= MIN_PULSE and runts == 0 and bad == 0
    print(f"{corner:4s} S at {name:6s}: {len(ts)} S changes, {len(cross)} X edges; shortest pulse "
          f"high {hi:.3f} ns, low {lo:.3f} ns; runts {runts}; X != selected clock at {bad} of {n} "
          f"samples  {'ok' if ok else 'FAIL'}")
    return ok


def main(argv=None) -> int:
    corners = (argv if argv is not None else sys.argv[1:]) or ["typ", "slow"]
    ok = all([run(c, e) for c in corners for e in (False, True)])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
