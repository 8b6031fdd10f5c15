"""Magic extraction from a cell's GDS: a device netlist for LVS, and an RC netlist for simulation.

Extraction reads the GDS we sign off (not Magic's database), each cell in its own
folder (Magic's `extract path` was unreliable).
"""
from __future__ import annotations

import os
from pathlib import Path

from secells.paths import BUILD
from secells.draw.magic import run_script


def _script(gds: Path, top: str, body: list[str]) -> str:
    return "\n".join([
        "drc off", f"gds read {gds}", f"load {top}",
        "extract style ngspice()", "extract do local", *body, "quit -noprompt"]) + "\n"


# Magic's files from an earlier extraction in the same folder: left there, they are sometimes taken
# for the new layout's (same cell names, a timestamp within the same second), and the RC netlist then
# differs in a capacitor's last digit (sec_ckmux2_1: 0.17023 / 0.17024 fF) or is not written at all
STALE = ("*.ext", "*.sim", "*.nodes", "*.res.ext", "*.res.lump")


def _fresh(work: Path) -> Path:
    """The work folder, made, with no Magic extraction file of an earlier run in it."""
    work.mkdir(parents=True, exist_ok=True)
    for pattern in STALE:
        for f in work.glob(pattern):
            f.unlink()
    return work


def lvs_netlist(gds: Path, top: str, work: Path | None = None) -> Path:
    """Device netlist for netgen: no parasitics."""
    work = _fresh(Path(work or BUILD / "lvs" / top / "magic").resolve())
    out = work / f"{top}.spice"
    tcl = work / "extract_lvs.tcl"
    tcl.write_text(_script(Path(gds).resolve(), top, [
        "extract no capacitance", "extract no resistance", "extract no coupling",
        "extract all", "ext2spice lvs", f"ext2spice -o {out}"]))
    if out.exists():
        out.unlink()
    run_script(tcl, work)
    if not out.exists():
        raise RuntimeError(f"Magic wrote no LVS netlist for {top} (see {work})")
    return out


def rc_netlist(gds: Path, top: str, work: Path | None = None) -> Path:
    """Parasitic netlist: Magic's R and C (coupling included), for ngspice."""
    work = _fresh(Path(work or BUILD / "pex" / top).resolve())
    out = work / f"{top}_rcx.spice"
    tmp = work / f".{top}_rcx.{os.getpid()}.spice"   # renamed when whole: readers never see a part
    tcl = work / "extract_rc.tcl"
    tcl.write_text(_script(Path(gds).resolve(), top, [
        "extract do capacitance", "extract do coupling", "extract do resistance",
        "extract do adjust", "extract all", "ext2sim labels on", "ext2sim",
        "extresist tolerance 10", "extresist all", "ext2spice lvs", "ext2spice cthresh 0",
        "ext2spice rthresh 0", "ext2spice extresist on", f"ext2spice -o {tmp}"]))
    tmp.unlink(missing_ok=True)
    run_script(tcl, work)
    if not tmp.exists():
        raise RuntimeError(f"Magic wrote no RC netlist for {top} (see {work})")
    os.replace(tmp, out)
    return out
