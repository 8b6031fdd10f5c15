"""Sign-off DRC: the kit's KLayout deck, run_drc.py --no_density, counted by rule."""
from __future__ import annotations

import re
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


# ---------------------------------------------------------------- many cells in one run
GALLERY_GAP_UM = 20.0      # far beyond any rule's reach between neighbours (NW.b 0.62 um, M1 1 um)


def _gallery(gds: dict[str, Path], out: Path) -> tuple[str, dict[str, set[str]], dict[str, tuple[float, float]]]:
    """One GDS holding each entry's top cell side by side, GALLERY_GAP_UM apart (a cell name that
    two GDS files share is renamed, so each entry keeps its own hierarchy).  Returns the top name,
    each entry's cell names and each entry's x span (um)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("secells_drc_gallery")
    opt = kdb.LoadLayoutOptions()
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.RenameCell
    names, spans, x = {}, {}, 0
    for name, path in gds.items():
        before = {c.cell_index() for c in ly.each_cell()}
        ly.read(str(path), opt)
        new = [ly.cell(i) for i in {c.cell_index() for c in ly.each_cell()} - before]
        tops = [c for c in new if c.is_top() and c.cell_index() != top.cell_index()]
        if len(tops) != 1:
            raise RuntimeError(f"{path}: {len(tops)} top cells, the DRC gallery needs one")
        c = tops[0]
        bb = c.bbox()
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x - bb.left, -bb.bottom)))
        names[name] = {c.name} | {ly.cell(i).name for i in c.called_cells()}
        spans[name] = (x * ly.dbu, (x + bb.width()) * ly.dbu)
        x += bb.width() + round(GALLERY_GAP_UM / ly.dbu)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return top.name, names, spans


def run_gallery(gds: dict[str, Path], run_dir: Path) -> dict[str, DrcResult]:
    """The kit's DRC once over many cells placed apart (one deck start instead of one per cell),
    each violation given to the entry whose hierarchy holds its cell (or, on the gallery's own top
    cell, whose x span holds it)."""
    run_dir = Path(run_dir).resolve()
    gal = run_dir / "gallery.gds"
    top, names, spans = _gallery(gds, gal)
    whole = run(gal, top, run_dir / "drc")
    owner = {n: e for e, ns in names.items() for n in ns}
    per = {e: Counter() for e in gds}
    items = [i for r in sorted((run_dir / "drc").glob("*.lyrdb")) for i in ET.parse(r).getroot().iter("item")]
    for item in items:
        rule = item.findtext("category", "").strip("'\"")
        cell = item.findtext("cell", "").strip()
        e = owner.get(cell)
        if e is None:        # on the top cell itself: by x
            xs = [float(v) for v in re.findall(r"(-?\d+\.?\d*),", item.findtext("values/value", ""))]
            e = next((k for k, (a, b) in spans.items() if xs and a - 1 <= min(xs) <= b + 1), None)
        if e is None:
            raise RuntimeError(f"{whole.report}: a {rule} violation in {cell} belongs to no gallery entry")
        per[e][rule] += 1
    return {e: DrcResult(Path(gds[e]), e, per[e], whole.report) for e in gds}
