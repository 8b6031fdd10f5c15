"""ngspice decks of many independent cell copies: building them, running them in parallel, their folders."""
from __future__ import annotations

import os
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from secells.char.settings import CHAR_DIR
from secells.char.spec import CellSpec
from secells.netlist import spice
from secells.tech import pdk
from secells.tech.corners import Corner

_SEM = threading.Semaphore(os.cpu_count() or 2)
FAILURES: dict[tuple, int] = {}   # (cell, corner) -> ngspice runs that failed twice


def set_jobs(n: int):
    global _SEM
    _SEM = threading.Semaphore(max(1, n))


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
    tstep: float = 0.005    # ns; ngspice's max step is tstep: 5 ps for fast edges


SIDE_RAMP = 0.02  # ns, full swing of ideal side-input sources


def _pwl(points):
    # Known defect (the figures list's "views" cells need it fixed): past 10 ns, 6 significant digits
    # can merge two points 0.1 ps apart into a non-increasing PWL.  Changing the format changes
    # committed tables in their last digits (sec_ckgate_1 at 0.3 pF), so it waits for a settings bump
    # that regenerates every cell together.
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
        rdir = run_dir(cell.name, corner.name, f"{tag}_{k}")
        with _SEM:
            res = None
            for attempt in range(2):
                try:
                    res = spice.run(deck, rdir, name="deck", timeout=3600)
                    break
                except spice.SpiceError as e:   # a point that does not simulate is a failed point
                    err = str(e).strip().splitlines()
                    log(f"ngspice failed ({rdir}, attempt {attempt + 1}): {err[-3:]}")
                    time.sleep(1)
            if res is None:
                fk = (cell.name, corner.name)
                FAILURES[fk] = FAILURES.get(fk, 0) + 1
                return {}
        if not os.environ.get("SECELLS_KEEP_RUNS"):
            shutil.rmtree(rdir, ignore_errors=True)
        return res.measures

    with ThreadPoolExecutor(max_workers=min(len(chunks), 64)) as ex:
        for m in ex.map(lambda a: one(*a), enumerate(chunks)):
            out.update(m)
    return out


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
