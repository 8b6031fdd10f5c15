"""ngspice 45 in batch with the kit's .spiceinit and MOS corner library.

One job: write a deck into a run folder, run `ngspice -b`, return the
`.measure` results and the log.  Benches (what the deck says) live with
their users; this module only knows how to run a deck at a corner.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from secells.tech import pdk
from secells.tech.corners import Corner


class SpiceError(RuntimeError):
    pass


# ngspice evaluates its devices in OpenMP threads, two unless `num_threads` says otherwise (the kit's
# .spiceinit does not).  On a cell the second thread buys almost no wall time and costs CPU:
# sec_xor2c_1 at typ, 57 -> 45 ngspice CPU s with one thread, sg13g2_dfrbp_1 455 -> 386 s, every
# measure identical; and with one process per core (deck.JOBS) the threads only fight each other.
THREADS = 1


def ngspice_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk.PDK_ROOT)
    env["PDK"] = "ihp-sg13g2"          # the machine's default PDK is sky130A
    env["OMP_WAIT_POLICY"] = "PASSIVE"  # ngspice spin-waits in OpenMP otherwise
    env["OMP_NUM_THREADS"] = "1"
    return env


def corner_header(corner: Corner) -> str:
    """Model library, temperature and supply parameter for a deck."""
    return (f".lib cornerMOSlv.lib {corner.mos}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n"
            ".option reltol=1e-4\n")


@dataclass
class SpiceResult:
    measures: dict[str, float]
    log: str
    run_dir: Path


_MEAS_RE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.M)


class Usage:
    """CPU seconds (user + system) and the number of ngspice processes, summed per tag.

    Each run's CPU is read from the kernel (wait4) for that child alone, so threads
    running other cells at the same time do not blur the count."""
    def __init__(self):
        self.lock = threading.Lock()
        self.runs: dict[str, int] = {}
        self.cpu: dict[str, float] = {}
        self.trans: dict[str, int] = {}

    def add(self, tag: str, cpu: float, transients: int = 1):
        with self.lock:
            self.runs[tag] = self.runs.get(tag, 0) + 1
            self.cpu[tag] = self.cpu.get(tag, 0.0) + cpu
            self.trans[tag] = self.trans.get(tag, 0) + transients

    def total(self, prefix: str) -> tuple[float, int, int]:
        """(CPU s, processes, transients) of every tag starting with prefix."""
        with self.lock:
            ks = [k for k in self.cpu if k.startswith(prefix)]
            return (sum(self.cpu[k] for k in ks), sum(self.runs[k] for k in ks),
                    sum(self.trans[k] for k in ks))


USAGE = Usage()


def run(deck: str, run_dir: Path, name: str = "bench", timeout: int = 600,
        tag: str | None = None, transients: int = 1, threads: int | None = THREADS) -> SpiceResult:
    """Run `deck` (full text, ending in .end) in `run_dir`; parse `.measure` lines.
    threads: ngspice's num_threads (None: its default, two)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = pdk.SPICEINIT.read_text()
    if threads:
        init += f"\nset num_threads={threads}\n"
    (run_dir / ".spiceinit").write_text(init)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"
    with open(log_path, "w") as lf:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=run_dir, env=ngspice_env(),
                                stdout=lf, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        timer = threading.Timer(timeout, proc.kill)
        timer.start()
        try:
            _, status, ru = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    USAGE.add(tag or name, ru.ru_utime + ru.ru_stime, transients)
    log = log_path.read_text(errors="replace")
    if proc.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise SpiceError(f"ngspice failed on {deck_path} (exit {proc.returncode}):\n{tail}")
    measures = {}
    for m in _MEAS_RE.finditer(log):
        key = m.group(1).lower()
        try:
            measures[key] = float(m.group(2))
        except ValueError:
            continue
    return SpiceResult(measures, log, run_dir)


def subckt_ports(netlist: Path | str, cell: str) -> list[str]:
    """Port order of `.subckt cell ...` in a netlist (extracted ones differ from the CDL)."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]
