"""Sign-off DRC: the kit's KLayout deck, run_drc.py --no_density, counted by rule."""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from secells.tech import pdk


@dataclass
class DrcResult:
    gds: Path
    top: str
    by_rule: Counter
    report: Path

    @property
    def count(self) -> int:
        return sum(self.by_rule.values())

    def summary(self) -> str:
        if not self.count:
            return f"{self.top}: DRC clean"
        rules = ", ".join(f"{r} x{n}" for r, n in sorted(self.by_rule.items()))
        return f"{self.top}: {self.count} DRC errors ({rules})"


def count_lyrdb(path: Path) -> Counter:
    """Violations per rule in a KLayout report database."""
    root = ET.parse(path).getroot()
    out = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip("'\"")
        out[cat] += 1
    return out


def run(gds: Path, top: str, run_dir: Path) -> DrcResult:
    gds = Path(gds).resolve()
    if not gds.exists():
        raise FileNotFoundError(f"{gds}: no such GDS for DRC")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    proc = subprocess.run([pdk.PYTHON_EXE, str(pdk.RUN_DRC), f"--path={gds}", f"--topcell={top}",
                           f"--run_dir={run_dir}", "--no_density"],
                          capture_output=True, text=True, timeout=1800)
    (run_dir / "run_drc.log").write_text(proc.stdout + proc.stderr)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"run_drc.py wrote no report for {gds} (see {run_dir}/run_drc.log)")
    total = Counter()
    for r in reports:
        total += count_lyrdb(r)
    # run_drc.py exits 1 on violations; a non-zero exit with an empty report is a broken run
    if proc.returncode not in (0, 1) or (proc.returncode == 1 and not total):
        raise RuntimeError(f"run_drc.py failed on {gds} (exit {proc.returncode}); see {run_dir}/run_drc.log")
    return DrcResult(gds, top, total, reports[0])
