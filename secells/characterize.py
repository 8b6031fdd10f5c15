"""NLDM characterization of our cells (and the kit's, for calibration) with ngspice 45.

Usage:  python3 -m secells.characterize --cells sec_a sec_b --corners typ slow fast [--jobs N]

What it measures, per cell and corner, on the cell's parasitic-extracted netlist
(`secells.pex.extract(cell)`, i.e. build/pex/<cell>/<cell>_rcx.spice) or, for kit
cells, on the kit's spice netlist:

- delay (50 % -> 50 %) and transition (20-80 %, slew_derate_from_library 1) tables on
  the kit's own 7x7 indices, for every arc the cell's behaviour has (found by walking
  its state machine, `secells.logic`): combinational (positive/negative/non unate),
  latch enable->Q and data->Q, flip-flop clock->Q, asynchronous clear/preset, and
  state-holding cells such as a C-element (statetable);
- internal power per arc (supply energy minus C_load*VDD^2 for a rising output), pJ;
- input pin capacitance (rise/fall, mean and range over the input states), pF;
- setup and hold (4x4 kit indices) by bisection with a 10 % output push-out criterion
  (or a 10 % VDD glitch criterion where the good output does not switch), and
  minimum pulse width of clock/enable pins;
- leakage per reachable input/state combination, pW.

Every switching input is driven through a kit inverter (sg13g2_inv_1..8) loaded by a
capacitor tuned, per corner, edge and pin, so that the 20-80 % slew at the cell pin is
the table index (a linear ramp is 5-19 % off; see shared/notes/toolchain.md).  Many
independent copies of the cell (one per table point) run in one ngspice process, and
decks run as parallel processes (`--jobs`, default: number of cores).

cell.toml schema (cells/<cell>/cell.toml)
-----------------------------------------
    name = "sec_tglat_1"
    kit_counterpart = "sg13g2_dlhq_1"
    kind = "comb" | "latch" | "ff" | "statetable" | "clockgate"
    [pins]                 # VDD/VSS implicit
    D = "input"
    GATE = "input"
    Q = "output"
    [liberty]
    footprint = "tglat"             # cell_footprint (default: name without _<drive>)
    dont_use = false                # optional
    # comb:        functions = { Y = "!(A&B)" }
    # latch:       latch = { enable = "GATE", data_in = "D" }     (optional clear/preset)
    #              functions = { Q = "IQ" }                        (IQ/IQN = latch state)
    # ff:          ff = { clocked_on = "CLK", next_state = "D" }   (optional clear = "!RESET_B", preset)
    #              functions = { Q = "IQ", Q_N = "IQN" }
    # statetable:  statetable = { inputs = "A B", internal = "IQ",
    #                  table = ["L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N"] }
    #              state_function = { Y = "IQ" }
    # clockgate:   as statetable (internal e.g. "int_GATE") plus
    #              clock_gating_integrated_cell = "latch_posedge"
    #              clock_pin = "CLK"; enable_pin = "GATE"
    #              state_function = { GCLK = "CLK * int_GATE" }
    # any kind:    complements = { AN = "A" }   # pin AN is always driven as !A
    #              (e.g. an XOR fed true and complement inputs); arcs are then measured
    #              from A with AN switching the other way at the same time.
    # optional:    max_capacitance = 0.3 (pF, per cell)
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import BUILD, CELLS_DIR, LIB_DIR, ROOT, pdk, spice
from .corners import CORNERS, Corner
from .logic import Behaviour, from_spec

# ------------------------------------------------------------------ settings
# Kit indices (sg13g2_stdcell_*.lib, templates TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4).
SLEW_INDEX = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]      # ns
LOAD_INDEX = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]            # pF
# Constraint tables: 3x3 on three of the kit's four CONSTRAINT_4x4 indices (the CI
# budget: every point is a bisection of ~9 simulations); delay tables are the full 7x7.
CONSTRAINT_INDEX = [0.0186, 0.51636, 2.5074]                             # ns
MIN_LOAD = 0.001
MAX_CAP = 0.3
PUSHOUT = 0.10          # setup/hold/mpw criterion: 10 % clk->Q push-out
GLITCH = 0.10           # fraction of VDD an output may move when it must hold
BISECT_STEPS = 8
TSTEP = "5p"            # arcs with fast edges; slower points use 10/25 ps
CONS_TSTEP = 0.02       # ns, constraint/pulse-width runs (crossing times, not slews)
DRIVERS = (1, 2, 4, 8)  # kit inverter strengths used as input drivers
SETTINGS_VERSION = 10   # bump to invalidate caches when the method changes (part of the key)

SETTINGS = dict(slew=SLEW_INDEX, load=LOAD_INDEX, cons=CONSTRAINT_INDEX, pushout=PUSHOUT,
                glitch=GLITCH, bisect=BISECT_STEPS, tstep=TSTEP, cons_tstep=CONS_TSTEP, drivers=DRIVERS,
                version=SETTINGS_VERSION)

CHAR_DIR = BUILD / "char"
PINCAP_SLEW = 0.0966    # ns, input edge used to integrate the pin charge (over the edge only)
PINCAP_END_LEVEL = 0.98   # the input transition ends at 98 % of its swing (the driver's tail is slow)
PINCAP_LOAD = 0.0648    # pF on the outputs while the pin charge is integrated

KIT_CELLS = {
    "sg13g2_inv_1": dict(kind="comb", pins={"Y": "output", "A": "input"},
                         liberty={"functions": {"Y": "!A"}, "footprint": "inv"}),
    "sg13g2_dlhq_1": dict(kind="latch", pins={"Q": "output", "D": "input", "GATE": "input"},
                          liberty={"functions": {"Q": "IQ"}, "footprint": "dlhq",
                                   "latch": {"enable": "GATE", "data_in": "D"}}),
    "sg13g2_dfrbp_1": dict(kind="ff", pins={"Q": "output", "Q_N": "output", "CLK": "input",
                                            "D": "input", "RESET_B": "input"},
                           liberty={"functions": {"Q": "IQ", "Q_N": "IQN"}, "footprint": "dfrbp",
                                    "ff": {"clocked_on": "CLK", "next_state": "D",
                                           "clear": "!RESET_B"}}),
    "sg13g2_lgcp_1": dict(kind="clockgate", pins={"GCLK": "output", "CLK": "input", "GATE": "input"},
                          liberty={"footprint": "lgcp", "clock_gating_integrated_cell": "latch_posedge",
                                   "clock_pin": "CLK", "enable_pin": "GATE",
                                   "state_function": {"GCLK": "CLK * int_GATE"},
                                   "statetable": {"inputs": "CLK GATE", "internal": "int_GATE",
                                                  "table": ["L L : - : L", "L H : - : H",
                                                            "H - : - : N"]}}),
}

_SEM = threading.Semaphore(os.cpu_count() or 2)
FAILURES: dict[tuple, int] = {}   # (cell, corner) -> ngspice runs that failed twice


def set_jobs(n: int):
    global _SEM
    _SEM = threading.Semaphore(max(1, n))


def log(msg: str):
    print(time.strftime("%H:%M:%S"), msg, file=sys.stderr, flush=True)


# ------------------------------------------------------------------ cells
@dataclass
class CellSpec:
    name: str
    kind: str
    pins: dict
    liberty: dict
    netlist: Path
    kit_counterpart: str | None = None
    beh: Behaviour = field(init=False)

    def __post_init__(self):
        self.beh = from_spec(self.kind, self.pins, self.liberty)

    @property
    def inputs(self):
        return self.beh.inputs

    @property
    def outputs(self):
        return self.beh.outputs

    @property
    def max_cap(self):
        return float(self.liberty.get("max_capacitance", MAX_CAP))


def is_kit(cell: str) -> bool:
    return cell.startswith("sg13g2_")


def netlist_of(cell: str) -> Path:
    if is_kit(cell):
        return pdk.KIT_SPICE
    p = BUILD / "pex" / cell / f"{cell}_rcx.spice"
    try:
        from . import pex  # provided by the layout side
        return Path(pex.extract(cell))
    except ImportError:
        if p.exists():
            return p
        raise


def load_cell(cell: str, netlist: Path | None = None) -> CellSpec:
    if is_kit(cell):
        d = KIT_CELLS[cell]
        return CellSpec(cell, d["kind"], dict(d["pins"]), dict(d["liberty"]),
                        Path(netlist or pdk.KIT_SPICE))
    t = tomllib.loads((CELLS_DIR / cell / "cell.toml").read_text())
    return CellSpec(cell, t["kind"], dict(t["pins"]), dict(t.get("liberty", {})),
                    Path(netlist or netlist_of(cell)), t.get("kit_counterpart"))


def cell_area(cell: str) -> float:
    if not is_kit(cell):
        from . import lef  # provided by the layout side
        w, h = lef.cell_size(cell)
        return round(w * h, 4)
    text = pdk.KIT_LEF.read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    return round(float(m.group(1)) * float(m.group(2)), 4)


# ------------------------------------------------------------------ decks
@dataclass
class Inst:
    """One copy of the cell in a deck: its pin waveforms, loads and measurements."""
    events: dict            # pin -> list of (t50 ns, value[, slew ns]); first entry: initial value
    shapes: dict            # slew -> {0: shape, 1: shape} (driver waveforms, see tune_drivers)
    loads: dict             # output -> pF
    tend: float
    meas: list = field(default_factory=list)   # (name, template) ; {p} -> node of pin p, {vdd}
    tstep: float = 0.005    # ns; ngspice's max step is tstep: 5 ps for fast edges


SIDE_RAMP = 0.02  # ns, full swing of ideal side-input sources


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _deck(cell: CellSpec, corner: Corner, insts: list[tuple[int, Inst]], tend: float, ports: list[str],
          tstep: float = 0.005) -> str:
    vdd = corner.vdd
    L = [f"* secells characterization deck: {cell.name} {corner.name}",
         spice.corner_header(corner).rstrip(),
         f".include {cell.netlist}"]
    if cell.netlist != pdk.KIT_SPICE:
        L.append(f".include {pdk.KIT_SPICE}")
    L.append(f"Vddd vddd 0 {vdd:g}")
    for i, ins in insts:
        n = lambda p: f"n{i}_{p}"
        L.append(f"Vdd{i} vdd{i} 0 {vdd:g}")
        conn = []
        for p in ports:
            u = p.upper()
            if u in ("VDD", "VPWR", "VDDD"):
                conn.append(f"vdd{i}")
            elif u in ("VSS", "VGND", "GND"):
                conn.append("0")
            else:
                conn.append(n(p))
        L.append(f"X{i} {' '.join(conn)} {cell.name}")
        for o, c in ins.loads.items():
            L.append(f"C{i}_{o} {n(o)} 0 {c:.6g}p")
        for p, evs in ins.events.items():
            pts = [(0.0, vdd * evs[0][1])]
            cur = evs[0][1]
            for e in evs[1:]:
                t, v = e[0], e[1]
                if v == cur:
                    continue
                if len(e) > 2 and e[2]:
                    # a measured edge: the driver's waveform, 50 % crossing at t.  If the
                    # previous edge has not finished (a narrow pulse), it is cut where this
                    # one starts and this one starts from the level reached.
                    new = [(t + dt, vdd * (frac if v else 1 - frac)) for dt, frac in ins.shapes[e[2]][v]]
                    t_start = new[0][0]
                    while len(pts) > 1 and pts[-1][0] >= t_start:
                        pts.pop()
                    if pts[-1][0] < t_start:
                        lvl = pts[-1][1]
                        pts.append((t_start, lvl))
                    lvl = pts[-1][1]
                    pts += [q for q in new[1:] if (q[1] > lvl if v else q[1] < lvl)]
                else:
                    pts += [(t - SIDE_RAMP / 2, vdd * cur), (t + SIDE_RAMP / 2, vdd * v)]
                cur = v
            L.append(f"Vi{i}_{p} {n(p)} 0 {_pwl(_mono(pts))}")
        for name, tmpl in ins.meas:
            nodes = {p: f"n{i}_{p}" for p in cell.pins}
            L.append(f".meas tran {name} " + tmpl.format(vdd=f"vdd{i}", V=vdd, **nodes))
    L.append(f".tran {tstep * 1000:.3g}p {tend:.6g}n")
    L.append(".end")
    return "\n".join(L) + "\n"


def _mono(pts):
    out = []
    for t, v in pts:
        t = max(t, 0.0)
        if out and t <= out[-1][0]:
            t = out[-1][0] + 1e-4
        out.append((t, v))
    return out


def run_insts(cell: CellSpec, corner: Corner, insts: list[Inst], tag: str, per_deck: int = 1) -> dict:
    """Run instances in decks of `per_deck`, in parallel; return merged measures (by name).

    One copy per ngspice process is the fastest here (measured: a deck of 25 copies takes
    ~2.4 s per copy, one copy alone 0.5-0.9 s including start-up): copies with edges at
    different times force the union of their small time steps on every copy."""
    ports = spice.subckt_ports(cell.netlist, cell.name)
    # group by time step, then by length, so that a deck's copies need similar work
    idx = sorted(enumerate(insts), key=lambda a: (a[1].tstep, a[1].tend, a[0]))
    chunks = []
    for i, ins in idx:
        if chunks and chunks[-1][-1][1].tstep == ins.tstep and len(chunks[-1]) < per_deck:
            chunks[-1].append((i, ins))
        else:
            chunks.append([(i, ins)])
    out = {}

    def one(k, chunk):
        # rename measures to be unique per deck
        tend = max(x.tend for _, x in chunk)
        deck = _deck(cell, corner, chunk, tend, ports, chunk[0][1].tstep)
        # a private directory: another process (a pytest worker, make) may run the same cell
        run_dir = _run_dir(cell.name, corner.name, f"{tag}_{k}")
        with _SEM:
            res = None
            for attempt in range(2):
                try:
                    res = spice.run(deck, run_dir, name="deck", timeout=3600)
                    break
                except spice.SpiceError as e:   # a point that does not simulate is a failed point
                    err = str(e).strip().splitlines()
                    log(f"ngspice failed ({run_dir}, attempt {attempt + 1}): {err[-3:]}")
                    time.sleep(1)
            if res is None:
                fk = (cell.name, corner.name)
                FAILURES[fk] = FAILURES.get(fk, 0) + 1
                return {}
        if not os.environ.get("SECELLS_KEEP_RUNS"):
            shutil.rmtree(run_dir, ignore_errors=True)
        return res.measures

    with ThreadPoolExecutor(max_workers=min(len(chunks), 64)) as ex:
        for m in ex.map(lambda a: one(*a), enumerate(chunks)):
            out.update(m)
    return out


def _run_dir(*parts: str) -> Path:
    """A fresh directory under build/char/runs, unique per call, so concurrent processes
    characterizing or re-simulating the same cell never share deck files."""
    parent = CHAR_DIR.joinpath("runs", *parts[:-1])
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{parts[-1]}_", dir=parent))


def _write_atomic(path: Path, text: str) -> None:
    """Readers in other processes see the old file or the whole new one, never a part."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


# ------------------------------------------------------------------ driver tuning
def tune_drivers(corner: Corner) -> dict:
    """Slew and delay of kit inverters driving a lumped C, swept; cached per corner."""
    key = hashlib.sha1(json.dumps([SETTINGS, corner.__dict__], sort_keys=True).encode()).hexdigest()[:12]
    path = CHAR_DIR / f"tune_{corner.name}_{key}.json"
    if path.exists():
        return json.loads(path.read_text())
    caps = list(np.geomspace(0.0005, 2.0, 36))
    vdd = corner.vdd
    L = [f"* driver tuning {corner.name}", spice.corner_header(corner).rstrip(),
         f".include {pdk.KIT_SPICE}", f"Vdd vdd 0 {vdd:g}",
         f"Vr r 0 PWL(0 0 1n 0 1.02n {vdd:g})", f"Vf f 0 PWL(0 {vdd:g} 1n {vdd:g} 1.02n 0)"]
    names = []
    for k in DRIVERS:
        for j, c in enumerate(caps):
            for edge, src in ((1, "f"), (0, "r")):   # pin edge 1 = rising = driver input falls
                nd = f"o{k}_{j}_{edge}"
                L.append(f"X{nd} {nd} {src} vdd 0 sg13g2_inv_{k}")
                L.append(f"C{nd} {nd} 0 {c:.6g}p")
                d = "RISE" if edge else "FALL"
                a, b = (0.2, 0.8) if edge else (0.8, 0.2)
                L.append(f".meas tran s{nd} TRIG v({nd}) VAL={a * vdd:g} {d}=1 TARG v({nd}) VAL={b * vdd:g} {d}=1")
                L.append(f".meas tran d{nd} TRIG v({src}) VAL={vdd / 2:g} CROSS=1 TARG v({nd}) VAL={vdd / 2:g} {d}=1")
                names.append((k, j, edge, nd))
    L += [".tran 5p 16n", ".end"]
    res = spice.run("\n".join(L) + "\n", _run_dir("tune", corner.name, "tune"), name="tune")
    m = res.measures
    out = {}
    for k in DRIVERS:
        for edge in (0, 1):
            s = [m.get(f"so{k}_{j}_{edge}", float("nan")) for j in range(len(caps))]
            d = [m.get(f"do{k}_{j}_{edge}", float("nan")) for j in range(len(caps))]
            out[f"{k}_{edge}"] = {"c": caps, "slew": [x * 1e9 for x in s], "delay": [x * 1e9 for x in d]}
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_atomic(path, json.dumps(out))
    return out


SHAPE_LEVELS = [0.001, 0.003, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8,
                0.85, 0.9, 0.93, 0.96, 0.98, 0.99, 0.997, 0.999]
NOMINAL_PIN_CAP = 0.002   # pF, lumped with the tuned cap while recording the waveforms


_TUNE_LOCK = threading.Lock()


def driver_shapes(corner: Corner) -> dict:
    with _TUNE_LOCK:      # one tuning run per corner, however many cells ask at once
        return _driver_shapes(corner)


def _driver_shapes(corner: Corner) -> dict:
    """Waveforms of a kit inverter + tuned cap reaching each index slew at the pin.

    Returns {slew: {edge: [(t - t50 ns, fraction of VDD), ...]}} for every slew in the
    delay and constraint indices; cached per corner.  The inputs of the cell under test
    are ideal PWL sources replaying these waveforms (the 'driver waveform' method), so
    preamble edges that only set a state can be fast and need no driver."""
    key = hashlib.sha1(json.dumps([SETTINGS, corner.__dict__, SHAPE_LEVELS, NOMINAL_PIN_CAP],
                                  sort_keys=True).encode()).hexdigest()[:12]
    path = CHAR_DIR / f"shapes_{corner.name}_{key}.json"
    if path.exists():
        d = json.loads(path.read_text())
        return {float(k): {int(e): v for e, v in x.items()} for k, x in d.items()}
    tune = tune_drivers(corner)
    slews = sorted(set(SLEW_INDEX) | set(CONSTRAINT_INDEX))
    vdd = corner.vdd
    L = [f"* driver waveforms {corner.name}", spice.corner_header(corner).rstrip(),
         f".include {pdk.KIT_SPICE}", f"Vdd vdd 0 {vdd:g}",
         f"Vr r 0 PWL(0 0 1n 0 1.02n {vdd:g})", f"Vf f 0 PWL(0 {vdd:g} 1n {vdd:g} 1.02n 0)"]
    for si, sl in enumerate(slews):
        for edge, src in ((1, "f"), (0, "r")):
            drv = driver_for(tune, sl, edge, NOMINAL_PIN_CAP)
            nd = f"w{si}_{edge}"
            L.append(f"X{nd} {nd} {src} vdd 0 sg13g2_inv_{drv['k']}")
            L.append(f"C{nd} {nd} 0 {drv['cm'] + NOMINAL_PIN_CAP:.6g}p")
            d = "RISE" if edge else "FALL"
            for li, lv in enumerate(SHAPE_LEVELS):
                val = lv if edge else 1 - lv
                L.append(f".meas tran {nd}_{li} WHEN v({nd})={val * vdd:.6g} {d}=1")
    L += [".tran 2p 24n", ".end"]
    m = spice.run("\n".join(L) + "\n", _run_dir("shapes", corner.name, "shapes"), name="shapes").measures
    out = {}
    for si, sl in enumerate(slews):
        out[sl] = {}
        for edge in (0, 1):
            ts = [m.get(f"w{si}_{edge}_{li}") for li in range(len(SHAPE_LEVELS))]
            pts = [(t * 1e9, lv) for t, lv in zip(ts, SHAPE_LEVELS) if t is not None]
            t50 = dict((lv, t) for t, lv in pts)[0.5]
            t20, t80 = dict((lv, t) for t, lv in pts)[0.2], dict((lv, t) for t, lv in pts)[0.8]
            # stretch to the exact index slew (tuning leaves < few % error)
            k = sl / (t80 - t20)
            shape = [(round((t - t50) * k, 6), lv) for t, lv in pts]
            shape = [(shape[0][0] - 0.02, 0.0)] + shape + [(shape[-1][0] + 0.5 * sl + 0.02, 1.0)]
            out[sl][edge] = shape
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_atomic(path, json.dumps(out))
    return out


def driver_for(tune: dict, slew: float, edge: int, cpin: float) -> dict:
    """Smallest kit inverter that reaches `slew` with >= 1 fF of added cap (else the strongest)."""
    best = None
    for k in DRIVERS:
        t = tune[f"{k}_{edge}"]
        s, c, d = np.array(t["slew"]), np.array(t["c"]), np.array(t["delay"])
        ok = np.isfinite(s)
        s, c, d = s[ok], c[ok], d[ok]
        ctot = float(np.interp(slew, s, c))
        dly = float(np.interp(ctot, c, d))
        cand = {"k": k, "cm": max(ctot - cpin, 0.0), "d": dly}
        if ctot - cpin >= 0.001:
            return cand
        best = cand
    return best


# ------------------------------------------------------------------ characterization
class Characterizer:
    def __init__(self, cell: CellSpec, corner: Corner):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.shapes = driver_shapes(corner)
        self.beh = cell.beh
        self.configs = self.beh.known_configs()
        self.pincap = {}
        self.timings = {}
        self.extra = 0.0   # ns added to settling/measure windows: slow cells (delay lines)

    def probe_delay(self):
        """Longest delay of any arc at a mid table point, to size the time windows."""
        self.extra = 20.0
        insts = []
        for arc in self.find_arcs():
            for oe_name in ("rise", "fall"):
                for ins, st, path, rel_edge in arc[oe_name][:1]:
                    inst, _, _ = self._arc_inst(arc["related"], arc["output"], oe_name, ins, st, path,
                                                rel_edge, SLEW_INDEX[-1], LOAD_INDEX[0], len(insts))
                    insts.append(inst)
        m = run_insts(self.cell, self.corner, insts, "probe")
        d = [m.get(f"d{i}", 0.0) * 1e9 for i in range(len(insts))]
        self.extra = round(max([0.0] + [x for x in d if x == x]) * 1.5, 1) if d else 0.0

    # --- helpers
    def _timeline(self, path, settle=0.7):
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
    def _full(slew):
        return slew / 0.6

    def _gap(self, slews):
        return 0.4 + 2.2 * self._full(max(slews + [0.02]))

    def _pin_events(self, ev, pin, t, v, slew=None):
        ev[pin].append((t, v, slew))
        for p, q in self.beh.complements.items():
            if q == pin:
                ev[p].append((t, 1 - v, slew))

    def inst(self, ev, loads, tend, tstep=0.005):
        return Inst(ev, self.shapes, loads, tend, tstep=tstep)

    # --- input capacitance
    def measure_pincap(self):
        t0 = time.time()
        insts, keys = [], []
        ramp = 0.1
        for p in self.beh.free_inputs + list(self.beh.complements):
            seen = 0
            for ins, st, path in self.configs:
                if seen >= 6:
                    break
                seen += 1
                for edge in (0, 1):
                    if ins[p] == edge:
                        continue  # need p at the opposite level before the edge
                    ev, t = self._timeline(path, 1.0)
                    i = len(insts)
                    # a driver-shaped edge on p; everything else static
                    ev[p].append((t, edge, PINCAP_SLEW))
                    inst = self.inst(ev, {o: PINCAP_LOAD for o in self.cell.outputs}, t + 2.0)
                    sh = self.shapes[PINCAP_SLEW][edge]
                    # the charge over the input's transition only: after it, the output's swing
                    # adds Miller charge that no load sees as input capacitance
                    t_end = next(x for x, lv in sh if lv >= PINCAP_END_LEVEL)
                    inst.meas.append((f"q{i}", f"INTEG i(Vi{i}_{p}) FROM={t + sh[0][0]:.6g}n "
                                               f"TO={t + t_end:.6g}n"))
                    insts.append(inst)
                    keys.append((p, edge, i))
        m = run_insts(self.cell, self.corner, insts, "pincap")
        caps = {}
        for p, edge, i in keys:
            q = m.get(f"q{i}")
            if q is None:
                continue
            c = abs(q) / self.vdd * 1e12  # pF
            caps.setdefault(p, {}).setdefault(edge, []).append(c)
        self.pincap = {p: {e: float(np.mean(v)) for e, v in d.items()} for p, d in caps.items()}
        self.pincap_range = {p: {e: (float(min(v)), float(max(v))) for e, v in d.items()}
                             for p, d in caps.items()}
        self.timings["pincap"] = time.time() - t0

    # --- leakage
    def measure_leakage(self):
        t0 = time.time()
        insts = []
        for i, (ins, st, path) in enumerate(self.configs):
            ev, t = self._timeline(path, 1.0)
            # Stacked internal nodes of state-holding cells settle through leakage itself,
            # over microseconds (measured on sg13g2_dlhq_1: 7 nW at 5 ns, 0.65 nW at 200 ns,
            # 0.34 nW from 4 us on): average over 8-10 us, in long steps.
            inst = self.inst(ev, {o: MIN_LOAD for o in self.cell.outputs}, t + 10000.0, tstep=20)
            inst.meas.append((f"l{i}", f"AVG i(Vdd{i}) FROM={t + 8000:.6g}n TO={t + 10000:.6g}n"))
            insts.append(inst)
        m = run_insts(self.cell, self.corner, insts, "leak")
        out = []
        for i, (ins, st, path) in enumerate(self.configs):
            v = m.get(f"l{i}")
            if v is None:
                continue
            outs = self.beh.outputs_of(ins, st)
            out.append({"inputs": ins, "state": st, "outputs": outs, "value": abs(v) * self.vdd * 1e12})
        self.leakage = out
        self.timings["leakage"] = time.time() - t0

    # --- arcs
    def find_arcs(self):
        """(related, output, type, sense) -> {out_edge: [(config, rel_edge)]}."""
        arcs = {}
        L = self.cell.liberty
        clock_pins, enable_pins, clear_pins, preset_pins = set(), set(), set(), set()
        from .logic import Expr
        if self.cell.kind == "ff":
            clock_pins = Expr(L["ff"]["clocked_on"]).names()
        if self.cell.kind == "latch":
            enable_pins = Expr(L["latch"]["enable"]).names()
        for d in (L.get("ff"), L.get("latch")):
            if d:
                if d.get("clear"):
                    clear_pins |= Expr(d["clear"]).names()
                if d.get("preset"):
                    preset_pins |= Expr(d["preset"]).names()
        for ins, st, path in self.configs:
            out0 = self.beh.outputs_of(ins, st)
            for p in self.beh.free_inputs:
                (ni, ns, out1), = self.beh.run_events(ins, st, [(p, 1 - ins[p])])
                for o in self.cell.outputs:
                    if out0[o] is None or out1[o] is None or out0[o] == out1[o]:
                        continue
                    rel_edge, o_edge = 1 - ins[p], out1[o]
                    if p in clock_pins or p in enable_pins:
                        ttype = "rising_edge" if rel_edge == 1 else "falling_edge"
                    elif p in clear_pins | preset_pins:
                        ttype = "preset" if o_edge == 1 else "clear"
                    else:
                        ttype = "combinational"
                    a = arcs.setdefault((p, o, ttype), {"rise": [], "fall": [], "edges": set()})
                    a["rise" if o_edge else "fall"].append((ins, st, path, rel_edge))
                    a["edges"].add((rel_edge, o_edge))
        out = []
        for (p, o, ttype), a in arcs.items():
            e = a["edges"]
            if ttype in ("rising_edge", "falling_edge"):
                sense = "non_unate"
            elif all(r == oe for r, oe in e):
                sense = "positive_unate"
            elif all(r != oe for r, oe in e):
                sense = "negative_unate"
            else:
                sense = "non_unate"
            out.append({"related": p, "output": o, "type": ttype, "sense": sense,
                        "rise": a["rise"][:3], "fall": a["fall"][:3]})
        return out

    def _arc_inst(self, p, o, oe_name, ins, st, path, rel_edge, slew, load, i):
        """One copy of the cell measuring arc p->o (output edge oe_name) at (slew, load)."""
        # the output must have settled past 80 % of its swing before the measured edge, or
        # the 80->20 % transition has no start: the same allowance as after the edge
        ev, t = self._timeline(path, settle=1.5 + 25 * load + self.extra)
        t += self._full(slew)
        self._pin_events(ev, p, t, rel_edge, slew)
        loads = {x: MIN_LOAD for x in self.cell.outputs}
        loads[o] = load
        tend = t + self._full(slew) + 1.5 + 25 * load + self.extra
        # fast edges need a 5 ps step for the 20-80 % slew; slow ones not
        # (the input is an exact PWL: only the output edge sets the step)
        tstep = 0.005 if load < 0.01 else (0.01 if load < 0.05 else 0.025)
        inst = self.inst(ev, loads, tend, tstep=tstep)
        ts = t - self._full(slew) - 0.05
        V = self.vdd
        ie = "RISE" if rel_edge else "FALL"
        oe = "RISE" if oe_name == "rise" else "FALL"
        a, b = (0.2, 0.8) if oe_name == "rise" else (0.8, 0.2)
        ia, ib = (0.2, 0.8) if rel_edge else (0.8, 0.2)
        inst.meas += [
            (f"d{i}", f"TRIG v({{{p}}}) VAL={V / 2:g} {ie}=1 TD={ts:.6g}n "
                      f"TARG v({{{o}}}) VAL={V / 2:g} {oe}=1 TD={ts:.6g}n"),
            (f"s{i}", f"TRIG v({{{o}}}) VAL={a * V:g} {oe}=1 TD={ts:.6g}n "
                      f"TARG v({{{o}}}) VAL={b * V:g} {oe}=1 TD={ts:.6g}n"),
            (f"si{i}", f"TRIG v({{{p}}}) VAL={ia * V:g} {ie}=1 TD={ts:.6g}n "
                       f"TARG v({{{p}}}) VAL={ib * V:g} {ie}=1 TD={ts:.6g}n"),
            (f"q{i}", f"INTEG i(Vdd{i}) FROM={ts:.6g}n TO={tend - 0.01:.6g}n"),
        ]
        return inst, ts, tend

    def measure_arcs(self):
        t0 = time.time()
        arcs = self.find_arcs()
        insts, keys = [], []
        for ai, arc in enumerate(arcs):
            p, o = arc["related"], arc["output"]
            for oe_name in ("rise", "fall"):
                for ci, (ins, st, path, rel_edge) in enumerate(arc[oe_name]):
                    for si, slew in enumerate(SLEW_INDEX):
                        for li, load in enumerate(LOAD_INDEX):
                            i = len(insts)
                            inst, ts, tend = self._arc_inst(p, o, oe_name, ins, st, path, rel_edge, slew, load, i)
                            insts.append(inst)
                            keys.append((ai, oe_name, ci, si, li, i, load, ts, tend))
        m = run_insts(self.cell, self.corner, insts, "arcs")
        nS, nL = len(SLEW_INDEX), len(LOAD_INDEX)
        res = []
        for ai, arc in enumerate(arcs):
            tabs = {}
            for oe_name in ("rise", "fall"):
                if not arc[oe_name]:
                    continue
                nc = len(arc[oe_name])
                D = np.full((nc, nS, nL), np.nan)
                S, E, SI = D.copy(), D.copy(), D.copy()
                for (a2, oe2, ci, si, li, i, load, ts, tend) in keys:
                    if a2 != ai or oe2 != oe_name:
                        continue
                    D[ci, si, li] = m.get(f"d{i}", np.nan) * 1e9
                    S[ci, si, li] = m.get(f"s{i}", np.nan) * 1e9
                    SI[ci, si, li] = m.get(f"si{i}", np.nan) * 1e9
                    q = -m.get(f"q{i}", np.nan)       # C, from the supply
                    e = q * self.vdd   # leakage over the window is < 1e-5 pJ: not subtracted
                    if oe_name == "rise":
                        e -= load * 1e-12 * self.vdd ** 2
                    E[ci, si, li] = e * 1e12          # pJ
                pick = np.nanargmax(np.nanmean(D, axis=(1, 2))) if nc > 1 else 0
                tabs[f"cell_{oe_name}"] = np.nanmax(D, axis=0).tolist()
                tabs[f"{oe_name}_transition"] = np.nanmax(S, axis=0).tolist()
                tabs[f"{oe_name}_power"] = E[pick].tolist()
                tabs[f"input_slew_{oe_name}"] = SI[pick].tolist()
                tabs[f"when_{oe_name}"] = [dict(ins, **st) for ins, st, _, _ in arc[oe_name]]
            # Internal energy convention: an output rise draws C_load*VDD^2 plus the cell's
            # own node charge from VDD, a fall draws almost nothing; like the kit's tables,
            # each edge is given half of the cycle's internal energy at each table point.
            if "rise_power" in tabs and "fall_power" in tabs:
                avg = (0.5 * (np.array(tabs["rise_power"]) + np.array(tabs["fall_power"]))).tolist()
                tabs["rise_power"], tabs["fall_power"] = avg, avg
            res.append({k: arc[k] for k in ("related", "output", "type", "sense")} | {"tables": tabs})
        self.arcs = res
        self.timings["arcs"] = time.time() - t0

    # --- constraints
    def _constraint_cases(self):
        """Setup/hold/mpw cases from the behaviour: list of dicts."""
        L, kind = self.cell.liberty, self.cell.kind
        from .logic import Expr
        cases = []
        if kind == "ff":
            clk = sorted(Expr(L["ff"]["clocked_on"]).names())[0]
            cap_edge = 0 if L["ff"]["clocked_on"].strip().startswith("!") else 1
            data = sorted(Expr(L["ff"]["next_state"]).names() - {clk})
        elif kind == "latch":
            clk = sorted(Expr(L["latch"]["enable"]).names())[0]
            cap_edge = 1 if L["latch"]["enable"].strip().startswith("!") else 0   # closing edge
            data = sorted(Expr(L["latch"]["data_in"]).names() - {clk})
        elif kind == "clockgate":
            clk, data = L["clock_pin"], [L["enable_pin"]]
            cap_edge = 1 if L.get("clock_gating_integrated_cell", "latch_posedge").endswith("posedge") else 0
        else:
            return [], None, None
        for d in data:
            for test in ("setup", "hold"):
                for v in (1, 0):
                    case = self._find_case(d, clk, cap_edge, test, v)
                    if case:
                        cases.append(case)
        mpw = []
        for hi in (1, 0):
            case = self._find_mpw(clk, hi)
            if case:
                mpw.append(case)
        return cases, mpw, (clk, cap_edge)

    def _outcome(self, ins, st, events):
        tr = self.beh.run_events(ins, st, events)
        return tr

    def _find_case(self, d, clk, cap_edge, test, v):
        """A reachable config where the order of the data and clock edges decides an output."""
        best = None
        for ins, st, path in self.configs:
            if ins[clk] != 1 - cap_edge:
                continue
            if test == "setup":
                if ins[d] != 1 - v:
                    continue
                good = [(d, v), (clk, cap_edge)]
                bad = [(clk, cap_edge), (d, v)]
            else:
                if ins[d] != v:
                    continue
                good = [(clk, cap_edge), (d, 1 - v)]
                bad = [(d, 1 - v), (clk, cap_edge)]
            g = self._outcome(ins, st, good)
            b = self._outcome(ins, st, bad)
            out0 = self.beh.outputs_of(ins, st)
            for o in self.cell.outputs:
                if g[-1][2][o] is None or g[-1][2][o] == b[-1][2][o]:
                    continue
                # event index at which the good output changes (None: it holds)
                trig = None
                prev = out0[o]
                for k, (_, _, outs) in enumerate(g):
                    if outs[o] != prev:
                        trig = k
                        break
                c = {"test": test, "v": v, "data": d, "clk": clk, "cap_edge": cap_edge,
                     "config": (ins, st, path), "good": good, "out": o, "final": g[-1][2][o],
                     "trigger": trig}
                score = (trig is not None, -len(path))
                if best is None or score > best[0]:
                    best = (score, c)
        return best[1] if best else None

    def _find_mpw(self, clk, hi):
        best = None
        for ins, st, path in self.configs:
            if ins[clk] != 1 - hi:
                continue
            good = [(clk, hi), (clk, 1 - hi)]
            g = self._outcome(ins, st, good)
            out0 = self.beh.outputs_of(ins, st)
            for o in self.cell.outputs:
                if g[-1][2][o] is None or g[-1][2][o] == out0[o]:
                    continue
                trig = next(k for k, (_, _, outs) in enumerate(g) if outs[o] != out0[o])
                c = {"test": "mpw", "hi": hi, "clk": clk, "config": (ins, st, path), "good": good,
                     "out": o, "final": g[-1][2][o], "trigger": trig}
                if best is None or len(path) < len(best["config"][2]):
                    best = c
        return best

    def _constraint_inst(self, case, param, s_d, s_c, i):
        """Instance for a setup/hold test at offset `param` (ns)."""
        d, clk, cap_edge, v = case["data"], case["clk"], case["cap_edge"], case["v"]
        ins, st, path = case["config"]
        d_edge = v if case["test"] == "setup" else 1 - v
        ev, t = self._timeline(path, 0.7)
        span = self._bracket(s_d, s_c) + 0.3 + self._full(max(s_d, s_c))
        T0 = t + span
        if case["test"] == "setup":
            td, tc = T0 - param, T0
        else:
            td, tc = T0 + param, T0
        if td < tc:
            self._pin_events(ev, d, td, d_edge, s_d)
            self._pin_events(ev, clk, tc, cap_edge, s_c)
        else:
            self._pin_events(ev, clk, tc, cap_edge, s_c)
            self._pin_events(ev, d, td, d_edge, s_d)
        tend = T0 + span + 2.0
        inst = self.inst(ev, {x: MIN_LOAD for x in self.cell.outputs}, tend, tstep=CONS_TSTEP)
        edges = {d: (td, d_edge), clk: (tc, cap_edge)}
        self._add_check(inst, case, i, [(p, *edges[p]) for p, _ in case["good"]], tend,
                        t_first=min(td, tc))
        return inst

    def _add_check(self, inst, case, i, edges, tend, t_first):
        """Measures to judge pass/fail: final value, trigger->out delay or glitch.

        `edges` are the scenario's two events (pin, t50, edge) in the order of case["good"];
        e0/e1 are their measured 50 % crossings, so e1 - e0 is the constraint value."""
        V, o = self.vdd, case["out"]
        inst.meas.append((f"f{i}", f"FIND v({{{o}}}) AT={tend - 0.02:.6g}n"))
        for k, (p, t, e) in enumerate(edges):
            inst.meas.append((f"e{k}_{i}", f"WHEN v({{{p}}})={V / 2:g} {'RISE' if e else 'FALL'}=LAST"))
        ts0 = t_first - 1.0
        if case["trigger"] is not None:
            oe = "RISE" if case["final"] else "FALL"
            inst.meas.append((f"x{i}", f"WHEN v({{{o}}})={V / 2:g} {oe}=LAST"))
        else:
            fn = "MAX" if case["final"] == 0 else "MIN"
            inst.meas.append((f"g{i}", f"{fn} v({{{o}}}) FROM={max(ts0, 0.01):.6g}n TO={tend - 0.02:.6g}n"))

    def _judge(self, m, case, i, ref=None):
        """(pass, delay) for instance i."""
        V = self.vdd
        f = m.get(f"f{i}")
        if f is None or abs(f - V * case["final"]) > 0.5 * V:
            return False, None
        if case["trigger"] is None:
            g = m.get(f"g{i}")
            if g is None:
                return False, None
            return abs(g - V * case["final"]) <= GLITCH * V, None
        tt, tx = m.get(f"e{case['trigger']}_{i}"), m.get(f"x{i}")
        if tt is None or tx is None:
            return False, None
        dly = tx - tt
        if ref is None:
            return True, dly
        return dly <= (1 + PUSHOUT) * ref, dly

    def _bracket(self, s_d, s_c):
        """Half-width (ns) of the setup/hold search: internal delays plus the input edges."""
        return 0.6 + 0.25 * (self._full(s_d) + self._full(s_c))

    def _bisect(self, cases_pts, make, lo0, hi0, tag):
        """Parallel bisection: cases_pts is a list of keys; make(key, param, i) -> Inst.

        Pass is expected at hi (large offset/width) and fail at lo.  Returns key -> param.
        """
        n = len(cases_pts)
        # reference run at the safe end
        def safe(key):
            if hi0 is not None:
                return hi0
            return self._bracket(CONSTRAINT_INDEX[key[1]], CONSTRAINT_INDEX[key[2]])
        insts = [make(key, safe(key), j) for j, key in enumerate(cases_pts)]
        m = run_insts(self.cell, self.corner, insts, f"{tag}_ref")
        ref, lo, hi, ok, actual = {}, {}, {}, {}, {}
        for j, key in enumerate(cases_pts):
            case = key[0]
            p, dly = self._judge(m, case, j)
            ref[key] = dly
            ok[key] = p
            if lo0 is None:
                b = self._bracket(CONSTRAINT_INDEX[key[1]], CONSTRAINT_INDEX[key[2]])
                lo[key], hi[key] = -b, b
            else:
                lo[key], hi[key] = lo0, hi0
        for step in range(BISECT_STEPS):
            act = [k for k in cases_pts if ok[k]]
            if not act:
                break
            mids = {k: 0.5 * (lo[k] + hi[k]) for k in act}
            insts = [make(k, mids[k], j) for j, k in enumerate(act)]
            m = run_insts(self.cell, self.corner, insts, f"{tag}_{step}")
            for j, k in enumerate(act):
                p, _ = self._judge(m, k[0], j, ref[k])
                if p:
                    hi[k] = mids[k]
                    e0, e1 = m.get(f"e0_{j}"), m.get(f"e1_{j}")
                    if e0 is not None and e1 is not None:
                        actual[k] = (e1 - e0) * 1e9
                else:
                    lo[k] = mids[k]
        # the value: measured pin-to-pin offset at the last passing run, else the intended one
        return {k: (actual.get(k, hi[k]) if ok[k] else float("nan")) for k in cases_pts}

    def measure_constraints(self):
        t0 = time.time()
        cases, mpw, clkinfo = self._constraint_cases()
        self.constraints, self.mpw = [], []
        if not cases and not mpw:
            return
        keys = []
        for case in cases:
            for a, s_d in enumerate(CONSTRAINT_INDEX):
                for b, s_c in enumerate(CONSTRAINT_INDEX):
                    keys.append((id(case), a, b))
        bycase = {id(c): c for c in cases}
        ks = [(bycase[k[0]], k[1], k[2]) for k in keys]
        ks = [tuple([c, a, b]) for c, a, b in ks]

        class K(tuple):
            def __hash__(self):
                return hash((id(self[0]), self[1], self[2]))

            def __eq__(self, other):
                return self[0] is other[0] and self[1] == other[1] and self[2] == other[2]
        ks = [K(k) for k in ks]

        def make(k, param, j):
            case, a, b = k
            return self._constraint_inst(case, param, CONSTRAINT_INDEX[a], CONSTRAINT_INDEX[b], j)
        res = self._bisect(ks, make, None, None, "cons") if ks else {}
        out = {}
        for k, val in res.items():
            case, a, b = k
            typ = f"{case['test']}_{'rising' if case['cap_edge'] else 'falling'}"
            ent = out.setdefault((case["data"], case["clk"], typ), {})
            # rise_constraint: the constrained (data) pin's edge that is timed rises
            d_edge = case["v"] if case["test"] == "setup" else 1 - case["v"]
            tab = ent.setdefault("rise_constraint" if d_edge else "fall_constraint",
                                 [[None] * len(CONSTRAINT_INDEX) for _ in CONSTRAINT_INDEX])
            tab[a][b] = val
        for (d, c, typ), tabs in sorted(out.items()):
            self.constraints.append({"pin": d, "related": c, "type": typ, "tables": tabs})
        # min pulse width
        mk = []
        for case in mpw:
            for a, s in enumerate(CONSTRAINT_INDEX):
                mk.append(K((case, a, 0)))

        def make_mpw(k, w, j):
            case, a, _ = k
            s = CONSTRAINT_INDEX[a]
            clk, hi = case["clk"], case["hi"]
            ins, st, path = case["config"]
            ev, t = self._timeline(path, 0.7)
            t1 = t + self._full(s)
            self._pin_events(ev, clk, t1, hi, s)
            self._pin_events(ev, clk, t1 + w, 1 - hi, s)
            tend = t1 + w + self._full(s) + 2.5
            inst = self.inst(ev, {x: MIN_LOAD for x in self.cell.outputs}, tend, tstep=CONS_TSTEP)
            inst.meas.append((f"f{j}", f"FIND v({{{case['out']}}}) AT={tend - 0.02:.6g}n"))
            V = self.vdd
            e1, e2 = ("RISE", "FALL") if hi else ("FALL", "RISE")
            inst.meas.append((f"e0_{j}", f"WHEN v({{{clk}}})={V / 2:g} {e1}=LAST"))
            inst.meas.append((f"e1_{j}", f"WHEN v({{{clk}}})={V / 2:g} {e2}=LAST"))
            oe = "RISE" if case["final"] else "FALL"
            inst.meas.append((f"x{j}", f"WHEN v({{{case['out']}}})={V / 2:g} {oe}=LAST"))
            return inst
        if mk:
            hi_w = 2.0 * self._full(CONSTRAINT_INDEX[-1]) + 2.0
            res = self._bisect(mk, make_mpw, 0.0, hi_w, "mpw")
            tabs = {}
            for k, val in res.items():
                case, a, _ = k
                tab = tabs.setdefault("rise_constraint" if case["hi"] else "fall_constraint",
                                      [None] * len(CONSTRAINT_INDEX))
                tab[a] = val
            self.mpw.append({"pin": mpw[0]["clk"], "tables": tabs})
        self.timings["constraints"] = time.time() - t0

    def run(self) -> dict:
        t0 = time.time()
        self.measure_pincap()
        self.probe_delay()
        with ThreadPoolExecutor(3) as ex:
            fs = [ex.submit(self.measure_leakage), ex.submit(self.measure_arcs),
                  ex.submit(self.measure_constraints)]
            for f in fs:
                f.result()
        self.timings["total"] = time.time() - t0
        return self.result()

    def result(self) -> dict:
        pins = {}
        for p in self.cell.inputs:
            c = self.pincap.get(p, {})
            r = self.pincap_range.get(p, {})
            pins[p] = {"rise_capacitance": c.get(1), "fall_capacitance": c.get(0),
                       "rise_capacitance_range": r.get(1), "fall_capacitance_range": r.get(0)}
        return {"cell": self.cell.name, "corner": self.corner.name, "pins": pins,
                "leakage": self.leakage, "arcs": self.arcs, "constraints": self.constraints,
                "mpw": self.mpw, "timings": {k: round(v, 1) for k, v in self.timings.items()}}


# ------------------------------------------------------------------ caching & library
def canonical_netlist(text: str) -> str:
    """The extracted netlist with its elements in a canonical order and names.

    Magic writes the same extraction with its coupling capacitors in a different order
    (and so numbering) from run to run; electrically identical, but ngspice's results
    then differ in the last digits, and the Liberty file is no longer reproducible byte
    for byte.  Two-terminal R/C elements get their nodes sorted; elements are sorted and
    renumbered per type."""
    text = re.sub(r"\n\+", " ", text)
    out, elems, inside = [], [], False
    for line in text.splitlines():
        ls = line.strip()
        if not ls or ls.startswith("*"):
            continue
        low = ls.lower()
        if low.startswith(".subckt"):
            inside = True
            out.append(ls)
            continue
        if low.startswith(".ends"):
            kinds = {}
            for typ, rest in sorted(elems):
                kinds[typ] = kinds.get(typ, 0) + 1
                out.append(f"{typ}{kinds[typ]} {rest}")
            out.append(ls)
            elems, inside = [], False
            continue
        if inside and ls[0].upper() in "RCX":
            f = ls.split()
            typ = f[0][0].upper()
            if typ in "RC" and len(f) >= 4:
                a, b = sorted(f[1:3])
                rest = " ".join([a, b] + f[3:])
            else:
                rest = " ".join(f[1:])
            elems.append((typ, rest))
        else:
            out.append(ls)
    return "\n".join(out) + "\n"


def cache_key(cell: CellSpec, corner: Corner) -> str:
    h = hashlib.sha1()
    h.update(canonical_netlist(Path(cell.netlist).read_text()).encode() if not is_kit(cell.name)
             else cell.name.encode())
    h.update(json.dumps([SETTINGS, corner.__dict__, cell.kind, cell.pins, cell.liberty],
                        sort_keys=True, default=str).encode())
    return h.hexdigest()[:16]


def characterize(cell: str | CellSpec, corner: str, use_cache: bool = True) -> dict:
    spec = cell if isinstance(cell, CellSpec) else load_cell(cell)
    cor = CORNERS[corner]
    key = cache_key(spec, cor)
    path = CHAR_DIR / spec.name / f"{corner}_{key}.json"
    if use_cache and path.exists():
        return json.loads(path.read_text())
    log(f"characterize {spec.name} {corner}")
    if not is_kit(spec.name):
        # snapshot the netlist: the layout side may re-extract it while we simulate
        snap = CHAR_DIR / spec.name / f"{spec.name}_{key}.spice"
        snap.parent.mkdir(parents=True, exist_ok=True)
        _write_atomic(snap, canonical_netlist(Path(spec.netlist).read_text()))
        spec = CellSpec(spec.name, spec.kind, spec.pins, spec.liberty, snap, spec.kit_counterpart)
    fk = (spec.name, corner)
    n_fail = FAILURES.get(fk, 0)
    res = Characterizer(spec, cor).run()
    if FAILURES.get(fk, 0) > n_fail:
        raise RuntimeError(f"{spec.name} {corner}: {FAILURES[fk] - n_fail} ngspice runs failed "
                           f"(see the log); not cached")
    res["key"] = key
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_atomic(path, json.dumps(res, indent=1, default=float))
    log(f"done {spec.name} {corner}: {res['timings']}")
    return res


def lib_path(corner: str, out_dir: Path | None = None) -> Path:
    return Path(out_dir or LIB_DIR) / f"{CORNERS[corner].liberty_name}.lib"


def write_library(cells: list[str], corners=("typ", "slow", "fast"), jobs: int | None = None,
                  out_dir: Path | None = None) -> list[Path]:
    """Characterize (or take from build/char) and write lib/secells_<corner>.lib files."""
    from . import liberty
    if jobs:
        set_jobs(jobs)
    specs = {c: load_cell(c) for c in cells}
    work = [(c, k) for k in corners for c in cells]
    with ThreadPoolExecutor(max(1, len(work))) as ex:
        results = dict(zip(work, ex.map(lambda ck: characterize(specs[ck[0]], ck[1]), work)))
    paths = []
    for k in corners:
        text = liberty.write_library(CORNERS[k], [(specs[c], results[(c, k)], cell_area(c)) for c in cells])
        p = lib_path(k, out_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        paths.append(p)
    return paths


def default_cells() -> list[str]:
    return sorted(p.parent.name for p in CELLS_DIR.glob("*/cell.toml"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--corners", nargs="*", default=["typ", "slow", "fast"])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    t0 = time.time()
    cells = a.cells or default_cells()
    paths = write_library(cells, a.corners, a.jobs)
    for p in paths:
        print(p)
    print(f"characterized {len(cells)} cells x {len(a.corners)} corners in {time.time() - t0:.0f} s "
          f"with {a.jobs} parallel ngspice jobs", file=sys.stderr)


if __name__ == "__main__":
    main()
