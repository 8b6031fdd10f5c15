"""ngspice decks of many independent cell copies: building them, running them in parallel, their folders."""
from __future__ import annotations

import os
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from secells.char.settings import CHAR_DIR
from secells.char.spec import CellSpec
from secells.netlist import spice
from secells.tech import pdk
from secells.tech.corners import Corner

# the CPUs this process may run on (a container's or cgroup's cpuset), not the machine's count
JOBS = len(os.sched_getaffinity(0)) or 2
_SEM = threading.Semaphore(JOBS)
FAILURES: dict[tuple, int] = {}   # (cell, corner) -> ngspice runs that failed twice
SPREAD = 8      # decks a set of loop runs is cut into, whatever JOBS is (run_insts)


def set_jobs(n: int):
    global _SEM, JOBS
    JOBS = max(1, n)
    _SEM = threading.Semaphore(JOBS)


def log(msg: str):
    print(time.strftime("%H:%M:%S"), msg, file=sys.stderr, flush=True)


@dataclass
class Inst:
    """One copy of the cell in a deck: its pin waveforms, loads and measurements."""
    events: dict            # pin -> list of (t50 ns, value[, slew ns]); first entry: initial value
    shapes: dict            # slew -> {0: shape, 1: shape} (driver waveforms, see tune_drivers)
    loads: dict             # output -> pF
    tend: float
    meas: list = field(default_factory=list)   # (name, template) ; {p} -> node of pin p, {vdd}
    tstep: float = 0.005    # ns; ngspice's first step, and its largest unless tmax is set
    tmax: float = 0.0       # ns; the largest step (0: tstep), with `options` for the step control
    options: str = ""       # ngspice .option line (Method.step_control)
    ic: tuple = ()          # ((node, V), ...): the state a preamble left (copy 0's node names)
    pre: tuple | None = None   # (key, Inst): the preamble run whose final state is `ic`
    stop: tuple | None = None  # (t_min ns, pin, ">"|"<", V): end the run early (loop decks only)


SIDE_RAMP = 0.02  # ns, full swing of ideal side-input sources


def _t(t: float) -> str:
    """A PWL time in ns to 1 fs: %g's six digits merged points 0.1 ps apart beyond 10 ns."""
    return f"{t:.6f}".rstrip("0").rstrip(".")


def _pwl(points):
    return "PWL(" + " ".join(f"{_t(t)}n {v:.6g}" for t, v in points) + ")"


def _sources(ins: Inst, vdd: float) -> dict:
    """pin -> PWL points (ns, V) of one copy's input sources."""
    out = {}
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
        out[p] = _mono(pts)
    return out


def _names(cell: CellSpec, j: int) -> dict:
    """Format keys of measure templates for copy j: pin nodes, its supply and sources."""
    d = {p: f"n{j}_{p}" for p in cell.pins}
    d.update({f"Vi_{p}": f"Vi{j}_{p}" for p in cell.pins}, vdd=f"vdd{j}", Vdd=f"Vdd{j}")
    return d


def _circuit(cell: CellSpec, corner: Corner, insts: list[tuple[int, Inst]], ports: list[str]) -> list[str]:
    vdd = corner.vdd
    L = [f"* secells characterization deck: {cell.name} {corner.name}",
         spice.corner_header(corner).rstrip(),
         f".include {cell.netlist}"]
    if insts[0][1].options:
        L.append(f".option {insts[0][1].options}")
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
        for p, pts in _sources(ins, vdd).items():
            L.append(f"Vi{i}_{p} {n(p)} 0 {_pwl(pts)}")
    for node, v in insts[0][1].ic:
        L.append(f".ic v({node})={v:.9g}")
    return L


def _deck(cell: CellSpec, corner: Corner, insts: list[tuple[int, Inst]], tend: float, ports: list[str],
          tstep: float = 0.005) -> str:
    """Many copies side by side in one transient (the legacy method: one copy per deck)."""
    L = _circuit(cell, corner, insts, ports)
    for i, ins in insts:
        for name, tmpl in ins.meas:
            L.append(f".meas tran {name} " + tmpl.format(V=corner.vdd, **_names(cell, i)))
    L.append(f".tran {tstep * 1000:.3g}p {tend:.6g}n" + _tmax(max(x.tmax for _, x in insts)))
    L.append(".end")
    return "\n".join(L) + "\n"


def _loop_deck(cell: CellSpec, corner: Corner, insts: list[tuple[int, Inst]], ports: list[str],
               dump: bool = False) -> str:
    """One copy of the cell and one transient per instance in a .control loop: the sources'
    PWL vectors and the load capacitors are altered between runs, so ngspice starts, reads
    the models and the netlist once per deck instead of once per table point.  The results
    equal separate runs' (same circuit, same time step and end time per run)."""
    L = _circuit(cell, corner, [(0, insts[0][1])], ports)
    nm = _names(cell, 0)
    L += [".option noinit", ".control"]
    for k, (i, ins) in enumerate(insts):
        if k:
            for o, c in ins.loads.items():
                L.append(f"alter C0_{o} {c * 1e-12:.6g}")
            for p, pts in _sources(ins, corner.vdd).items():
                L.append(f"alter @Vi0_{p}[pwl] = [ " + " ".join(f"{_t(t)}e-9 {v:.6g}" for t, v in pts) + " ]")
        if ins.stop:
            # the three conditions together; `time <` keeps a condition that is only met at
            # the very end from leaving a pause behind that would stop the next run at once
            t_min, pin, cmp, val = ins.stop
            L.append(f"stop when time > {t_min:.6g}n when time < {ins.tend - 0.2:.6g}n "
                     f"when v({nm[pin]}) {cmp} {val:.6g}")
        L.append(f"tran {ins.tstep * 1000:.3g}p {ins.tend:.6g}n" + _tmax(ins.tmax))
        for name, tmpl in ins.meas:
            L.append(f"meas tran {name} " + tmpl.format(V=corner.vdd, **nm))
        if ins.stop:
            node = nm[ins.stop[1]]
            L += [f"let ve{i} = v({node})[length(time) - 1]", f"print ve{i}", "delete all"]
        if dump:
            L.append(f"write state_{i}.raw")
        L.append("destroy all")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def _tmax(tmax: float) -> str:
    return f" 0 {tmax:.6g}n" if tmax else ""


def _mono(pts):
    out = []
    for t, v in pts:
        t = max(t, 0.0)
        if out and t <= out[-1][0]:
            t = out[-1][0] + 1e-4
        out.append((t, v))
    return out


def decks_of(insts: list[Inst], loop: int = 0, per_deck: int = 1) -> list[list[tuple[int, Inst]]]:
    """Which runs share an ngspice deck: lists of (index, Inst).  Never a function of JOBS: which
    runs share a loop deck moves their results in the last digits (sg13g2_dfrbp_1 typ cut into
    3 decks instead of 8: a transition 0.065 % off), and the Liberty must come out the same on
    every machine."""
    # group by time step, then by length, so that a deck's copies need similar work
    idx = sorted(enumerate(insts), key=lambda a: (a[1].tstep, a[1].tend, a[0]))
    chunks = []
    if loop:
        # spread over SPREAD decks (enough for the parallel jobs), but a deck of fewer than 8 runs
        # pays its start-up for little: small sets (pin capacitance, one search round) stay in one
        size = max(1, min(loop, max(-(-len(idx) // SPREAD), min(len(idx), 8))))
        groups = {}
        for x in idx:
            groups.setdefault((x[1].ic, x[1].options), []).append(x)
        for g in groups.values():
            n = -(-len(g) // size)
            chunks += [g[k * len(g) // n:(k + 1) * len(g) // n] for k in range(n)]
    else:
        for i, ins in idx:
            if chunks and chunks[-1][-1][1].tstep == ins.tstep and len(chunks[-1]) < per_deck:
                chunks[-1].append((i, ins))
            else:
                chunks.append([(i, ins)])
    return chunks


def run_insts(cell: CellSpec, corner: Corner, insts: list[Inst], tag: str, per_deck: int = 1,
              loop: int = 0, states: dict | None = None, account: str | None = None,
              threads: int | None = spice.THREADS) -> dict:
    """Run instances and return their merged measures (by name), decks in parallel.

    loop = 0 (legacy): one process per deck of `per_deck` copies side by side.  One copy per
    ngspice process was the fastest of those (a deck of 25 copies takes ~2.4 s per copy, one
    copy alone 0.5-0.9 s including start-up): copies with edges at different times force
    the union of their small time steps on every copy.
    loop = n: up to n instances run one after another in one process (_loop_deck); the
    instances are spread over at least as many decks as there are parallel jobs; a deck
    holds instances of one initial state (`Inst.ic`) and one option line only.
    states: a dict to receive each instance's final node voltages (index -> ((node, V), ...)).
    account: the prefix under which spice.USAGE sums the runs' CPU (default cell/corner).
    threads: ngspice's device threads per process (spice.run)."""
    ports = spice.subckt_ports(cell.netlist, cell.name)
    chunks = decks_of(insts, loop, per_deck)
    out = {}

    def one(k, chunk, looped, alone=False):
        def deck(attempt):
            if alone and attempt:
                # the second try of a run alone, at half the time step.  Seen: sec_wpff10_1 at slow,
                # a preamble (tstep 10 ps, end 35.2 ns) stops with "timestep too small" exactly at
                # its end time, alone as in the loop, for every end time past 34.5 ns; at 5 ps it ends
                return _loop_deck(cell, corner, [(i, replace(x, tstep=x.tstep / 2, tmax=x.tmax / 2))
                                                 for i, x in chunk],
                                  ports, dump=states is not None)
            if looped or alone:
                return _loop_deck(cell, corner, chunk, ports, dump=states is not None)
            return _deck(cell, corner, chunk, max(x.tend for _, x in chunk), ports, chunk[0][1].tstep)
        # a private directory: another process (a pytest worker, make) may run the same cell
        rdir = run_dir(cell.name, corner.name, f"{tag}_{k}")
        res = None
        with _SEM:
            for attempt in range(1 if looped and not alone else 2):
                try:
                    res = spice.run(deck(attempt), rdir, name="deck", timeout=3600,
                                    tag=f"{account or cell.name + '/' + corner.name}/{tag.split('_')[0]}",
                                    transients=len(chunk) if looped else 1, threads=threads)
                    break
                except spice.SpiceError as e:   # a point that does not simulate is a failed point
                    err = str(e).strip().splitlines()
                    log(f"ngspice failed ({rdir}, attempt {attempt + 1}): {err[-3:]}")
                    time.sleep(1)
        if res is None and looped and not alone:
            # a run of the loop that did not simulate: every instance of the deck alone, each in a
            # loop deck of its own, which writes the final state a preamble needs (the legacy deck
            # does not) and measures as the loop does
            m = {}
            for j, x in enumerate(chunk):
                m.update(one(f"{k}s{j}", [x], True, alone=True))
            return m
        if res is None:
            fk = (cell.name, corner.name)
            FAILURES[fk] = FAILURES.get(fk, 0) + 1
            return {}
        if states is not None:
            for i, _ in chunk:
                states[i] = final_state(rdir / f"state_{i}.raw")
        if not os.environ.get("SECELLS_KEEP_RUNS"):
            shutil.rmtree(rdir, ignore_errors=True)
        return res.measures

    with ThreadPoolExecutor(max_workers=min(len(chunks), 64) or 1) as ex:
        for m in ex.map(lambda a: one(a[0], a[1], bool(loop)), enumerate(chunks)):
            out.update(m)
    return out


def final_state(raw: Path) -> tuple:
    """Node voltages of copy 0 at the last time point of an ngspice binary raw file (the
    device models' internal nodes excepted: the operating point under .ic solves them)."""
    data = raw.read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode().splitlines()
    nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
    npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
    k = lines.index("Variables:")
    names = [x.split()[1] for x in lines[k + 1:k + 1 + nvar]]
    row = np.frombuffer(body, dtype="<f8", count=nvar, offset=(npts - 1) * nvar * 8)
    out = []
    for name, v in zip(names, row):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith(("x0.", "n0_", "n.x0.")):
            out.append((node, float(v)))
    return tuple(sorted(out))


def run_dir(*parts: str) -> Path:
    """A fresh directory under build/char/runs, unique per call, so concurrent processes
    characterizing or re-simulating the same cell never share deck files."""
    parent = CHAR_DIR.joinpath("runs", *parts[:-1])
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{parts[-1]}_", dir=parent))


def write_atomic(path: Path, text: str) -> None:
    """Readers in other processes see the old file or the whole new one, never a part."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
