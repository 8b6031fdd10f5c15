"""The glitch proof of the clock cells, on a netlist (ours: Magic RC-extracted) at a corner.

Clock mux (pins A0, A1, S, X): the two clocks run at unrelated periods (1 : 1.37) and at equal
periods with an offset; S switches at PHASES points spread over both clock periods, in both
directions, one cell copy per switching phase (the copies share the clocks).  Every pulse at X is
measured.  Pass: no whole pulse shorter than the shorter input half-period less 5 %, no runt (a
swing that leaves a rail by more than 10 % of VDD without crossing 50 %), and X follows the newly
selected clock within three of its cycles.  A plain mux (the kit's sg13g2_mux2_1) must fail it.

Clock gate (pins CLK, GATE, GCLK): GATE rises at PHASES points spread over a CLK period and falls
3.37 periods later (another phase); every GCLK high pulse is a whole CLK high phase (its width
within 5 % of the half-period, opened by a CLK rising edge) or absent, no runt, and GCLK pulses
while GATE is held high and stops while it is held low.

    python3 -m secells.check.glitch [--cells ...]     # writes reports/glitch.md and reports/glitch.png
"""
from __future__ import annotations


import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from secells.draw import cells
from secells.netlist import pex, spice, waves
from secells.netlist.pex import canonical_copy
from secells.paths import BUILD, REPORTS
from secells.tech import libread, pdk
from secells.tech.corners import CORNERS, lib_path

PHASES = 40
EDGE = 0.05          # ns, the clock and select edges (linear ramps, 0 -> 100 %)
LOAD_F = 5e-15       # F on the output
SHORT = 0.95         # a whole pulse shorter than 0.95 x the shorter half-period is a glitch
FOLLOW_CYCLES = 3    # X follows the new clock from its third rising edge after the switch at the latest
# ngspice's largest step is TSTEP unless told (a 1 us run at 5 ps is 200k steps); edges and
# breakpoints still get small steps from its error control
TSTEP, TMAX = 10, 50   # ps
GATE_TOGGLES = 96     # two directions, at least PHASES legal ones each
T_BASE = 2.0         # ns, A0's period (and CLK's)


@dataclass(frozen=True)
class Scenario:
    name: str
    t0: float        # ns, A0 period
    t1: float        # ns, A1 period
    offset1: float   # ns, A1's first rising edge after A0's


MUX_SCENARIOS = (Scenario("unrelated periods 1 : 1.37", T_BASE, round(T_BASE * 1.37, 4), 0.31),
                 Scenario("equal periods, A1 offset by 0.35 T", T_BASE, T_BASE, 0.35 * T_BASE))


@dataclass
class PhaseResult:
    t_switch: float            # ns
    shortest_high: float       # ns, over the whole pulses in the window
    shortest_low: float
    runts: int
    follow_cycles: float       # X reproduces the new clock from its k-th rising edge after the switch (inf: never)
    bound: float               # ns: the shorter half-period less 5 %
    malformed: int = 0         # clock gate: GCLK high pulses that are not a whole CLK high phase
    legal: bool = True         # clock gate: GATE met its setup/hold against CLK (else STA flags it)

    @property
    def glitch(self) -> bool:
        return min(self.shortest_high, self.shortest_low) < self.bound or self.runts > 0 or self.malformed > 0

    @property
    def ok(self) -> bool:
        return not self.glitch and self.follow_cycles <= FOLLOW_CYCLES


@dataclass
class Sweep:
    cell: str
    corner: str
    scenario: str
    direction: str             # "A0 -> A1" or "A1 -> A0", or "GATE" for the clock gate
    half_periods: tuple[float, float]
    phases: list[PhaseResult] = field(default_factory=list)
    wave: tuple | None = field(default=None, repr=False)    # (t ns, v) of the output, for the picture

    @property
    def legal(self) -> list[PhaseResult]:
        return [p for p in self.phases if p.legal]

    @property
    def ok(self) -> bool:
        """Glitch-free, and X follows each new clock within FOLLOW_CYCLES (the figure of merit)."""
        return all(p.ok for p in self.legal) and len(self.legal) >= PHASES

    @property
    def glitch_free(self) -> bool:
        """No glitch at any legal phase and the output takes the new clock (or GATE's word) in the end:
        the property the lab and CI hold the cell to; how fast it follows is a figure (FOLLOW_CYCLES)."""
        return (len(self.legal) >= PHASES and
                all(not p.glitch and p.follow_cycles != math.inf for p in self.legal))

    @property
    def glitches(self) -> int:
        return sum(p.glitch for p in self.legal)

    @property
    def violations(self) -> list[PhaseResult]:
        """Phases inside the setup/hold window (a timing violation STA reports, not a legal input)."""
        return [p for p in self.phases if not p.legal]


def _clock(name: str, period: float, first_rise: float, vdd: float) -> str:
    """A PULSE source whose 50 % rising crossings are first_rise + k T and duty is exactly 50 %."""
    td = first_rise - EDGE / 2
    return f"V{name} {name} 0 PULSE(0 {vdd:g} {td:.6g}n {EDGE:g}n {EDGE:g}n {period / 2 - EDGE:.6g}n {period:.6g}n)"


def _step(name: str, t: float, v0: float, v1: float) -> str:
    return f"V{name} {name} 0 PWL(0 {v0:g} {t - EDGE / 2:.6g}n {v0:g} {t + EDGE / 2:.6g}n {v1:g})"


def _rises(period: float, first: float, tstop: float) -> np.ndarray:
    return first + period * np.arange(0, math.ceil((tstop - first) / period) + 1)


def _run(cell: str, netlist: Path, corner: str, sources: list[str], copies: list[dict[str, str]],
         out: str, tstop: float, tag: str) -> dict:
    """One deck: `copies` cell instances (pin -> node), shared sources; returns the out waveforms."""
    c = CORNERS[corner]
    ports = spice.subckt_ports(netlist, cell)
    deck = [f"* glitch proof {cell} {corner} {tag}", spice.corner_header(c).rstrip(),
            f".include {netlist}"]
    if Path(netlist) != pdk.KIT_SPICE:
        deck.append(f".include {pdk.KIT_SPICE}")
    deck += [f"Vdd vdd 0 {c.vdd:g}"] + sources
    for k, conn in enumerate(copies):
        nodes = [("vdd" if p.upper() == "VDD" else "0" if p.upper() == "VSS" else conn[p]) for p in ports]
        deck.append(f"X{k} {' '.join(nodes)} {cell}")
        deck.append(f"C{k} {conn[out]} 0 {LOAD_F:g}")
    deck.append(f".tran {TSTEP:g}p {tstop:.6g}n 0 {TMAX:g}p")
    deck += waves.control_wrdata("waves.txt", [f"v({conn[out]})" for conn in copies])
    deck.append(".end")
    run_dir = Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=_work(cell, corner)))
    spice.run("\n".join(deck) + "\n", run_dir, name="glitch", timeout=3600)
    w = waves.read_wrdata(run_dir / "waves.txt")
    return {conn[out]: (w[f"v({conn[out]})"][0] * 1e9, w[f"v({conn[out]})"][1]) for conn in copies}


def _work(cell: str, corner: str) -> Path:
    d = BUILD / "glitch" / cell / corner
    d.mkdir(parents=True, exist_ok=True)
    return d


def _netlist(cell: str, netlist: Path) -> Path:
    """A canonical copy of an extracted netlist (element order fixed: results repeat exactly)."""
    if Path(netlist) == pdk.KIT_SPICE:
        return pdk.KIT_SPICE
    return canonical_copy(netlist, BUILD / "glitch" / cell, cell)


def _phase_result(t, v, vdd, t_switch, t_from, new_rises, new_period, half_bound) -> PhaseResult:
    ps = waves.pulses(t, v, vdd, t_from, t[-1])
    whole = [p for p in ps if p.whole]
    hi = min([p.width for p in whole if p.level == 1], default=math.inf)
    lo = min([p.width for p in whole if p.level == 0], default=math.inf)
    runts = sum(p.runt for p in ps)
    # X follows the new clock from the first X rise after which every X rise lies just after a
    # new-clock rise (within a quarter of the shorter period) and none is missing
    xr = np.array([p.start for p in ps if p.level == 1 and p.start > t_switch])
    tol = half_bound / 2
    follow = math.inf
    for i in range(len(xr)):
        tail = xr[i:]
        lag = tail[:, None] - new_rises[None, :]
        matched = ((lag >= 0) & (lag <= tol)).any(axis=1)
        expected = new_rises[(new_rises >= tail[0] - tol) & (new_rises <= t[-1] - new_period)]
        if matched.all() and len(tail) >= len(expected) >= 2:
            # counted in the new clock's own edges: X reproduces its k-th rising edge after the switch
            lag0 = tail[0] - new_rises
            first = new_rises[(lag0 >= 0) & (lag0 <= tol)][0]
            follow = int(np.sum((new_rises > t_switch) & (new_rises <= first + 1e-9)))
            break
    return PhaseResult(round(t_switch, 4), round(hi, 4), round(lo, 4), runts, round(follow, 2),
                       round(half_bound, 4))


def switch_times(first: float, n: int, tmax: float, tmin: float) -> list[float]:
    """n switching times, one every ~(FOLLOW_CYCLES + 2) of the slower clock's cycles plus a
    golden-ratio fraction of the faster one, so their phases against either clock spread evenly
    (a Weyl sequence) and X has time to follow each new clock before the next switch."""
    gap = (FOLLOW_CYCLES + 2) * tmax + 0.6180339887 * tmin
    return [round(first + k * gap, 4) for k in range(n)]


def mux_sweep(cell: str, netlist: Path, corner: str, scen: Scenario,
              pins=("A0", "A1", "S", "X")) -> list[Sweep]:
    """One cell copy; S toggles 2 x PHASES times (A0 -> A1 and back), each at a new phase."""
    a0, a1, s, x = pins
    vdd = CORNERS[corner].vdd
    tmax, tmin = max(scen.t0, scen.t1), min(scen.t0, scen.t1)
    warm = 4 * tmax
    switch = switch_times(warm, 2 * PHASES, tmax, tmin)
    gap = switch[1] - switch[0]
    tstop = switch[-1] + gap
    first0, first1 = 0.5, 0.5 + scen.offset1
    pwl, level = ["0 0"], 0
    for ts in switch:
        pwl += [f"{ts - EDGE / 2:.6g}n {level:g}", f"{ts + EDGE / 2:.6g}n {vdd - level:g}"]
        level = vdd - level
    sources = [_clock("ck0", scen.t0, first0, vdd), _clock("ck1", scen.t1, first1, vdd),
               f"Vs sel 0 PWL({' '.join(pwl)})"]
    tag = f"mux_{scen.t1:g}_{scen.offset1:g}"
    t, v = _run(cell, _netlist(cell, netlist), corner, sources, [{a0: "ck0", a1: "ck1", s: "sel", x: "x0"}],
                x, tstop, tag)["x0"]
    bound = SHORT * tmin / 2
    up = Sweep(cell, corner, scen.name, "A0 -> A1", (scen.t0 / 2, scen.t1 / 2), wave=(t, v))
    down = Sweep(cell, corner, scen.name, "A1 -> A0", (scen.t0 / 2, scen.t1 / 2), wave=(t, v))
    for k, ts in enumerate(switch):
        to_a1 = k % 2 == 0
        new_period, new_first = (scen.t1, first1) if to_a1 else (scen.t0, first0)
        sel = t <= ts + gap - EDGE
        (up if to_a1 else down).phases.append(
            _phase_result(t[sel], v[sel], vdd, ts, ts - tmax, _rises(new_period, new_first, tstop),
                          new_period, bound))
    return [up, down]


def gate_sweep(cell: str, netlist: Path, corner: str, window: tuple[float, float],
               pins=("CLK", "GATE", "GCLK")) -> list[Sweep]:
    """One cell copy; GATE toggles GATE_TOGGLES times, each at a new phase of CLK.  `window` is the
    cell's (setup, hold) of GATE against the CLK rise (ns, from its Liberty): a toggle inside
    [rise - setup, rise + hold] violates them; its GCLK is reported, and the proof needs at least
    PHASES legal toggles each way."""
    clk, gate, gclk = pins
    vdd = CORNERS[corner].vdd
    T, first = T_BASE, 0.5
    switch = switch_times(3 * T, GATE_TOGGLES, T, T)
    gap = switch[1] - switch[0]
    tstop = switch[-1] + gap
    setup, hold = window
    pwl, level = ["0 0"], 0
    for ts in switch:
        pwl += [f"{ts - EDGE / 2:.6g}n {level:g}", f"{ts + EDGE / 2:.6g}n {vdd - level:g}"]
        level = vdd - level
    sources = [_clock("ck", T, first, vdd), f"Vg en 0 PWL({' '.join(pwl)})"]
    t, v = _run(cell, _netlist(cell, netlist), corner, sources, [{clk: "ck", gate: "en", gclk: "x0"}],
                gclk, tstop, "gate")["x0"]
    rises = _rises(T, first, tstop)
    sweeps = {True: Sweep(cell, corner, f"CLK period {T:g} ns", "GATE 0 -> 1", (T / 2, T / 2)),
              False: Sweep(cell, corner, f"CLK period {T:g} ns", "GATE 1 -> 0", (T / 2, T / 2))}
    for k, ts in enumerate(switch):
        on = k % 2 == 0
        end = ts + gap - EDGE
        ps = waves.pulses(t, v, vdd, ts - T, end)
        whole = [p for p in ps if p.whole]
        highs = [p for p in whole if p.level == 1]
        # every GCLK pulse is a whole CLK high phase: its width within 5 % of T/2, opened by a CLK rise
        malformed = [p for p in highs if abs(p.width - T / 2) > (1 - SHORT) * T / 2
                     or not np.any(np.abs(p.start - rises) <= T / 4)]
        # enabled: a pulse at every CLK rise from the second after GATE rose; disabled: none after the first
        due = [r for r in rises if ts + T < r < end - T / 2] if on else []
        opened = [p for p in ps if p.level == 1 and p.start > ts - T]   # the open last one counts
        missing = [r for r in due if not any(abs(p.start - r) <= T / 4 for p in opened)]
        extra = [p for p in opened if p.start > ts + T] if not on else []
        sweeps[on].phases.append(PhaseResult(
            round(ts, 4), round(min([p.width for p in highs], default=math.inf), 4),
            round(min([p.width for p in whole if p.level == 0], default=math.inf), 4),
            sum(p.runt for p in ps), 0.0 if not missing and not extra else math.inf,
            round(SHORT * T / 2, 4), len(malformed),
            not any(r - setup <= ts <= r + hold for r in rises)))
    return [sweeps[True], sweeps[False]]


def mux_proof(cell: str, netlist: Path, corner: str, pins=("A0", "A1", "S", "X")) -> list[Sweep]:
    with ThreadPoolExecutor(len(MUX_SCENARIOS)) as ex:
        return [s for pair in ex.map(lambda sc: mux_sweep(cell, netlist, corner, sc, pins), MUX_SCENARIOS)
                for s in pair]


# ------------------------------------------------------------------ the proof of the library's clock cells
REPORT = REPORTS / "glitch.md"
PICTURE = REPORTS / "glitch.png"
CORNER_NAMES = ("typ", "slow")


def proof_cells() -> dict[str, dict]:
    """Cells whose cell.toml has a [glitch] section: proof = "mux" | "gate", pins, kit control."""
    return {c: cells.info(c).meta["glitch"] for c in cells.names() if "glitch" in cells.info(c).meta}


def gate_window(cell: str, corner: str, lib: Path) -> tuple[float, float]:
    """(setup, hold) of the enable against the clock's rise at the fastest slews, ns (worst edge)."""
    parsed = libread.read(lib)
    g = {}
    for tt in ("setup_rising", "hold_rising"):
        tabs = [libread.timing_table(parsed, cell, "GATE", "CLK", f"{e}_constraint", tt) for e in ("rise", "fall")]
        tabs = [float(x[0][0]) for x in tabs if x is not None]
        if not tabs:
            raise ValueError(f"{lib}: {cell} has no {tt} of GATE against CLK")
        g[tt] = max(tabs)
    return g["setup_rising"], g["hold_rising"]


def run_cell(cell: str, corner: str) -> list[Sweep]:
    spec = proof_cells()[cell]
    net = pex.extract(cell)
    if spec["proof"] == "mux":
        return mux_proof(cell, net, corner)
    return gate_sweep(cell, net, corner, gate_window(cell, corner, lib_path(corner)))


def run_control(cell: str, corner: str) -> list[Sweep]:
    """The same sweep on the kit cell the proof is set beside (a plain mux must glitch)."""
    spec = proof_cells()[cell]
    kit = spec["kit"]
    if spec["proof"] == "mux":
        return mux_proof(kit, pdk.KIT_SPICE, corner)
    return gate_sweep(kit, pdk.KIT_SPICE, corner, gate_window(kit, corner, pdk.KIT_LIB[corner]))


def run_all(corners=CORNER_NAMES, jobs: int = 4) -> dict[str, list[Sweep]]:
    """{"ours": sweeps, "kit": sweeps} over every proof cell and corner."""
    work = [(who, c, k) for c in proof_cells() for k in corners for who in ("ours", "kit")]
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda a: (run_cell if a[0] == "ours" else run_control)(a[1], a[2]), work))
    out = {"ours": [], "kit": []}
    for (who, _, _), sweeps in zip(work, res):
        out[who] += sweeps
    return out


def _ns(x: float) -> str:
    return "-" if x == math.inf else f"{x * 1000:.0f}"


def _follow(s: Sweep, worst: float) -> str:
    if s.direction.startswith("GATE"):       # the gate: pulsing while enabled, silent while not
        return "as GATE says" if worst == 0 else "NO"
    return "never" if worst == math.inf else f"{worst:g}"


def report(res: dict[str, list[Sweep]]) -> str:
    L = ["# Glitch proof of the clock cells", "",
         "Generated by `python3 -m secells.check.glitch` (secells/check/glitch.py); do not edit.", "",
         "ngspice on the Magic RC-extracted netlist (kit cells: the kit's schematic netlist), output loaded "
         f"with {LOAD_F * 1e15:g} fF, clock and select edges {EDGE * 1000:g} ps. Clock mux: the clocks run at "
         "unrelated periods (1 : 1.37) and at equal periods with an offset; S toggles "
         f"{2 * PHASES} times, {PHASES} each way, at phases spread evenly over both clock periods "
         "(a golden-ratio sequence). Clock gate: GATE toggles "
         f"{GATE_TOGGLES} times over the phases of CLK. Pass: no whole pulse shorter than the shorter "
         f"half-period less {(1 - SHORT):.0%}, no runt (a swing leaving a rail by more than 10 % of VDD "
         f"without crossing 50 %), X following the new clock within {FOLLOW_CYCLES} of its cycles (from its "
         f"{FOLLOW_CYCLES}rd rising edge after the switch at the latest, every later edge reproduced); for the "
         "gate every GCLK pulse a whole CLK high phase (width within 5 % of it, opened by a CLK rise) or "
         "absent, pulsing while GATE is held high, silent while low. A GATE edge inside the cell's own "
         "setup/hold window (its Liberty, fastest slews) violates a constraint that STA checks: such "
         "phases are listed apart and not counted; each direction needs at least "
         f"{PHASES} legal phases. Times in ps.", "",
         "| cell | corner | sweep | direction | phases | shortest high | shortest low | half-periods | runts "
         "| follows from new-clock edge (worst) | glitches | setup/hold violations (glitched) | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for who in ("ours", "kit"):
        for s in res[who]:
            lg = s.legal
            follow = max((p.follow_cycles for p in lg), default=math.inf)
            L.append(f"| {s.cell} | {s.corner} | {s.scenario} | {s.direction} | {len(lg)} | "
                     f"{_ns(min((p.shortest_high for p in lg), default=math.inf))} | "
                     f"{_ns(min((p.shortest_low for p in lg), default=math.inf))} | "
                     f"{' / '.join(f'{h * 1000:.0f}' for h in s.half_periods)} | {sum(p.runts for p in lg)} | "
                     f"{_follow(s, follow)} | {s.glitches} | "
                     f"{len(s.violations)} ({sum(p.glitch for p in s.violations)}) | "
                     f"{'pass' if s.ok else 'FAIL'} |")
    L += ["", "![X of the kit's mux2_1 and ours around a switch of S](glitch.png)", ""]
    return "\n".join(L) + "\n"


def picture(res: dict[str, list[Sweep]], out: Path = PICTURE) -> Path | None:
    """X of the kit's plain mux at its worst switching phase, and ours at the same phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    kit = [s for s in res["kit"] if s.wave is not None and s.glitches]
    if not kit:
        return None
    s = kit[0]
    worst = min((p for p in s.phases if p.glitch), key=lambda p: min(p.shortest_high, p.shortest_low))
    ours = next(o for o in res["ours"] if o.corner == s.corner and o.scenario == s.scenario
                and o.direction == s.direction and o.wave is not None)
    t0, t1 = worst.t_switch - 2 * T_BASE, worst.t_switch + (FOLLOW_CYCLES + 1) * T_BASE
    fig, axs = plt.subplots(2, 1, figsize=(8, 4), sharex=True)
    for ax, sw, label in ((axs[0], s, f"kit {s.cell}"), (axs[1], ours, f"ours {ours.cell}")):
        t, v = sw.wave
        sel = (t >= t0) & (t <= t1)
        ax.plot(t[sel], v[sel], lw=1)
        ax.axvline(worst.t_switch, color="k", ls=":", lw=1)
        ax.set_ylabel(f"X (V)\n{label}")
    axs[1].set_xlabel(f"time (ns); S switches at the dotted line ({s.scenario}, {s.direction}, {s.corner})")
    fig.tight_layout()
    fig.savefig(out, dpi=80, metadata={"Software": None})
    plt.close(fig)
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.parse_args(argv)
    res = run_all()
    REPORT.write_text(report(res))
    picture(res)
    bad = [f"{s.cell} {s.corner} {s.scenario} {s.direction}" for s in res["ours"] if not s.ok]
    print(REPORT)
    if bad:
        print("glitch proof FAILS: " + "; ".join(bad))
        return 1
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
