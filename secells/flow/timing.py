"""Median wall time of each pipeline step per cell, written to reports/timing.md.

    python3 -m secells.flow.timing [--runs 3] [cells...]

Timings are medians over a few runs on a shared, noisy machine: read them as
ratios between steps, not as promises.  Tests never assert them.
"""
from __future__ import annotations

import argparse
import os
import statistics
import time

from secells.paths import BUILD, REPORTS
from secells.draw.gds import cell_gds
from secells.draw import cells
from secells.check import drc, funcsim, lvs
from secells.netlist import extract


def _steps(cell: str):
    info = cells.info(cell)
    work = BUILD / "timing" / cell
    gds = info.gds
    return [
        ("Magic GDS", lambda: cell_gds(cell, force=True)),
        ("DRC (run_drc.py)", lambda: drc.run(gds, cell, work / "drc")),
        ("LVS KLayout", lambda: lvs.klayout(gds, info.cdl, cell, work / "lvs_k")),
        ("LVS netgen", lambda: lvs.netgen(gds, info.cdl, cell, work / "lvs_n")),
        ("Magic RC extraction", lambda: extract.rc_netlist(gds, cell, work / "pex")),
        ("ngspice vectors (typ)", lambda: funcsim.compare(cell, work / "pex" / f"{cell}_rcx.spice", "typ")),
    ]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--runs", type=int, default=3)
    args = ap.parse_args(argv)
    names = args.cells or cells.names()
    rows = {}
    for cell in names:
        for step, fn in _steps(cell):
            ts = []
            for _ in range(args.runs):
                t0 = time.perf_counter()
                fn()
                ts.append(time.perf_counter() - t0)
            rows[(cell, step)] = statistics.median(ts)
            print(f"{cell:14s} {step:24s} {rows[(cell, step)]:6.2f} s")
    steps = [s for s, _ in _steps(names[0])]
    lines = ["# Pipeline step times", "",
             f"Median of {args.runs} runs per step, seconds, on {os.cpu_count()} cores "
             "(shared machine; compare steps, not machines).", "",
             "| cell | " + " | ".join(steps) + " |", "|---|" + "---:|" * len(steps)]
    for cell in names:
        lines.append(f"| {cell} | " + " | ".join(f"{rows[(cell, s)]:.1f}" for s in steps) + " |")
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "timing.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
