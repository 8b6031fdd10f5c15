"""LVS against the hand-written CDL, with both tools the kit supports.

Both run_lvs.py and netgen exit 0 on a mismatch, so outcomes are parsed from
their reports.  netgen says "Circuits match uniquely" even when device sizes
differ and then adds "Property errors were found": that is a failure here.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from secells.paths import BUILD
from secells.netlist import cdl, extract
from secells.tech import pdk


@dataclass
class LvsResult:
    tool: str
    match: bool
    detail: str
    report: Path
    # netgen: did it finish with a "Final result", and what did it find different?
    # {"devices", "nets", "pins", "properties"}; empty with completed=False is a tool failure,
    # never a mismatch (negative controls count only a stated difference).
    completed: bool = True
    differences: set[str] = field(default_factory=set)

    def summary(self) -> str:
        return f"{self.tool}: {'match' if self.match else 'MISMATCH'} ({self.detail})"


def klayout(gds: Path, cdl_path: Path, top: str, run_dir: Path | None = None,
            deep: bool = False, cell_cdl: bool = True) -> LvsResult:
    """run_lvs.py on a layout.  `cell_cdl`: the netlist is one hand-written cell, parsed
    first for a clear error; a block's netlist (subcircuit instances) is passed as is."""
    if cell_cdl:
        cdl.parse(cdl_path)      # a clear error for a CDL that does not parse
    run_dir = Path(run_dir or BUILD / "lvs" / top / "klayout").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [pdk.PYTHON_EXE, str(pdk.RUN_LVS), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl_path).resolve()}", f"--topcell={top}", f"--run_dir={run_dir}"]
    if deep:
        cmd.append("--run_mode=deep")
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=3600)
    log = proc.stdout + proc.stderr
    (run_dir / "run_lvs.out").write_text(log)
    m = re.search(r"Outcome\s*\|\s*([^|]*)\|", log)
    outcome = m.group(1).strip() if m else "no outcome in run_lvs.py output"
    return LvsResult("klayout", "PASS (netlists match)" in outcome, outcome, run_dir)


def netgen(gds: Path, cdl_path: Path, top: str, run_dir: Path | None = None) -> LvsResult:
    sub = cdl.parse(cdl_path)
    run_dir = Path(run_dir or BUILD / "lvs" / top / "netgen").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    layout_sp = extract.lvs_netlist(gds, top, run_dir / "magic")
    sch = run_dir / f"{top}_sch.spice"
    sch.write_text(cdl.to_spice(sub))
    out = run_dir / "netgen.out"
    proc = subprocess.run(["netgen", "-batch", "lvs", f"{layout_sp} {top}", f"{sch} {sub.name}",
                           str(pdk.NETGEN_SETUP), str(out)], cwd=run_dir,
                          capture_output=True, text=True, timeout=600)
    log = proc.stdout + proc.stderr
    (run_dir / "netgen.log").write_text(log)
    report = out.read_text() if out.exists() else ""
    unique = "Circuits match uniquely." in log
    prop = "Property errors were found" in log or "Property errors were found" in report
    final = re.findall(r"Final result:\s*(.*)", log)
    ok = unique and not prop and bool(final) and "match uniquely" in final[-1]
    diff = differences(report) | ({"properties"} if prop else set())
    if ok:
        detail = "circuits match uniquely"
    elif prop:
        detail = "device sizes differ (property errors)"
    else:
        first = _first_mismatch(report)
        detail = (final[-1] if final else "netgen gave no final result") + (f"; {first}" if first else "")
    return LvsResult("netgen", ok, detail, out, completed=bool(final), differences=diff)


def differences(report: str) -> set[str]:
    """What netgen's report states as different: device or net counts or classes, pins."""
    out = set()
    for what in ("devices", "nets"):
        if re.search(rf"Number of {what}:.*\*\*Mismatch\*\*", report):
            out.add(what)
    if re.search(r"^NET mismatches:", report, re.M):
        out.add("nets")
    if re.search(r"^DEVICE mismatches:", report, re.M):
        out.add("devices")
    if re.search(r"failed pin matching", report) or \
            re.search(r"^(?!Number of).*\|.*\*\*Mismatch\*\*", report, re.M):
        out.add("pins")
    return out


def _first_mismatch(report: str) -> str:
    """The first line of netgen's report that says what differs, in words."""
    for line in report.splitlines():
        if re.search(r"(?i)mismatch|no matching|netlists do not match|\*\*\* ", line):
            return line.strip()[:160]
    return ""
