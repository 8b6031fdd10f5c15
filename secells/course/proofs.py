"""The proofs a lab's function part runs on the student's extracted cell after its vectors:
Lab 5 the glitch proof of the clock cells, Lab 6 the pulse test of the capstone flip-flops.

Each check returns (passed, words for the student).  The reference data they read (our Liberty for
the clock gate's setup/hold window, reports/tau.md for tau) come from the grader's snapshot, taken
before the submission ran.
"""
from __future__ import annotations

from pathlib import Path

from secells.char import pulse, tau
from secells.check import glitch
from secells.draw import cells
from secells.tech.corners import lib_path

CORNERS = ("typ", "slow")
NARROW, WIDE = 0.5, 2.5             # pulse widths in units of tau
NARROW_AT = (-1.0, -0.4, 0.0, 0.3)  # narrow pulse ends, tau from the clock's rising edge; +0.3 straddles
                                    # the edge: only the delayed copy tells it from data (a bypass fails it)
WIDE_AT = (0.3,)                    # a wide pulse over the edge


def for_cell(cell: str) -> list:
    meta = cells.info(cell).meta
    return ([glitch_proof] if "glitch" in meta else []) + ([pulse_test] if "pulse" in meta else [])


def reference_files(lab: int, names: list[str]) -> list[Path]:
    """Reports and Liberty files the lab's proofs read (snapshotted before a submission runs)."""
    out = []
    if lab == 3 or any("pulse" in cells.info(c).meta for c in names):
        out.append(tau.REPORT)
    if any("glitch" in cells.info(c).meta for c in names):
        out += [lib_path(k) for k in CORNERS]        # the clock gate's setup/hold window
    return out


def glitch_proof(cell: str, net: Path, corner: str, work: Path, snap) -> tuple[bool, str]:
    """secells/check/glitch.py on the student's extracted clock cell."""
    if cells.info(cell).meta["glitch"]["proof"] == "mux":
        sweeps = glitch.mux_proof(cell, net, corner)
    else:
        lib = snap.copy(lib_path(corner), work / "reference") if snap else lib_path(corner)
        sweeps = glitch.gate_sweep(cell, net, corner, glitch.gate_window(cell, corner, lib))
    failed = [s for s in sweeps if not s.glitch_free]
    shortest = min((min(p.shortest_high, p.shortest_low) for s in sweeps for p in s.legal), default=float("inf"))
    if failed:
        s = failed[0]
        return False, (f"glitch proof FAILS ({s.scenario}, {s.direction}): {s.glitches} switching phase(s) "
                       f"glitch, shortest pulse {shortest * 1000:.0f} ps")
    return True, (f"glitch proof: {sum(len(s.legal) for s in sweeps)} switching phases clean, shortest pulse "
                  f"{shortest * 1000:.0f} ps")


def pulse_test(cell: str, net: Path, corner: str, work: Path, snap) -> tuple[bool, str]:
    """The paper's experiment in brief: narrow pulses on D1 (the TFF: D) corrected wherever they end;
    for the PFF also a wide pulse over the clock edge and a stuck D1 detected."""
    t = tau.reference_tau(cells.info(cell).meta["pulse"]["delay"], corner,
                          snap.text(tau.REPORT) if snap else None) * 1e9
    roles = pulse.roles(cell)
    pts = []
    for v in (0, 1):
        pts += pulse.run(cell, net, corner, t, v, roles, (NARROW,), NARROW_AT, stuck=False)
        if "ERROR" in roles:
            pts += pulse.run(cell, net, corner, t, v, roles, (WIDE,), WIDE_AT)
    narrow = [p for p in pts if p.w == round(NARROW * t, 4) and not p.stuck]
    wide = [p for p in pts if p.w == round(WIDE * t, 4) and not p.stuck]
    stuck = [p for p in pts if p.stuck]
    bad = [f"a {p.w * 1000:.0f} ps pulse ending {p.p * 1000:+.0f} ps from the edge is {p.cls}"
           for p in narrow if p.cls != "corrected"]
    bad += [f"a {p.w * 1000:.0f} ps pulse over the edge is {p.cls}, not detected" for p in wide if p.cls != "detected"]
    bad += [f"D1 stuck at the wrong value is {p.cls}, not detected" for p in stuck if p.cls != "detected"]
    what = f"pulse test (tau {t * 1000:.0f} ps): {len(narrow)} narrow corrected"
    if "ERROR" in roles:
        what += f", {len(wide)} wide and {len(stuck)} stuck detected"
    return (not bad, f"pulse test FAILS: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else "")
            if bad else what)
