"""The figures list: every promise of targets.toml measured from what the build produced.

    python3 -m secells.flow.figures            # write reports/figures.md, print the rows NOT MET
    python3 -m secells.flow.figures --ci       # also the per-run rows (CI time), from build/ci/session.json

A row not met is listed, never hidden; a row that cannot be measured raises FigureError (a broken
check: CI fails on it).  Rows marked per_run (CI time) change every run, so they stay out of the
committed report and are printed by `make test` at the end of its log.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from secells.char.settings import DATASHEET_LOAD, DATASHEET_SLEW
from secells.char.spec import cell_area
from secells.check import pinaccess
from secells.draw import cells
from secells.paths import BUILD, REPORTS, ROOT, gds_path
from secells.tech import libread, pdk
from secells.tech.corners import lib_path

TARGETS = ROOT / "targets.toml"
REPORT = REPORTS / "figures.md"
CI_SESSION = BUILD / "ci" / "session.json"
CI_TEST_CPU = BUILD / "ci" / "cpu"          # per-test CPU of the last session, one file per process
PER_RUN = {"ci_minutes"}


class FigureError(RuntimeError):
    """A figure that cannot be measured: its input is missing or unreadable."""


@dataclass
class Row:
    figure: str
    subject: str
    value: float
    bound: str            # "<= 1.10"
    unit: str = ""
    note: str = ""

    @property
    def met(self) -> bool:
        op, x = parse_bound(self.bound)
        return self.value <= x if op == "<=" else self.value >= x

    @property
    def gap(self) -> str:
        if self.met:
            return ""
        _, x = parse_bound(self.bound)
        return f"{self.value - x:+.3g}{self.unit}"


def parse_bound(b: str) -> tuple[str, float]:
    m = re.fullmatch(r"\s*(<=|>=)\s*([-+\d.eE]+)\s*", str(b))
    if not m:
        raise FigureError(f"{TARGETS}: bound {b!r} is not '<= x' or '>= x'")
    return m.group(1), float(m.group(2))


def load_targets(path: Path = TARGETS) -> list[dict]:
    try:
        figs = tomllib.loads(Path(path).read_text())["figure"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise FigureError(f"{path}: {e}") from None
    for f in figs:
        for key in ("name", "measure", "bound"):
            if key not in f:
                raise FigureError(f"{path}: figure {f.get('name', '?')!r} has no {key!r}")
        parse_bound(f["bound"])
        if f["measure"] not in MEASURES:
            raise FigureError(f"{path}: figure {f['name']!r}: no measure named {f['measure']!r} "
                              f"(known: {', '.join(sorted(MEASURES))})")
    return figs


# ------------------------------------------------------------------ what the build produced
def _lib(corner: str):
    p = lib_path(corner)
    if not p.exists():
        raise FigureError(f"{p} is missing: run `make`")
    return libread.read(p)


def _kit_pairs(fig: dict) -> list[tuple[str, str]]:
    """(cell, kit counterpart) of the cells with a Liberty view (the rest: the "views" rows)."""
    out = []
    for c in cells.characterized():
        kit = cells.info(c).meta.get("kit_counterpart")
        if kit and c not in fig.get("exclude", []):
            out.append((c, kit))
    return out


def _arc_table(lib, cell: str) -> dict[str, dict]:
    """related->pin -> the worst (max) of each quantity over the arc's conditions."""
    out: dict[str, dict] = {}
    for r in libread.arcs_at(lib, cell, DATASHEET_SLEW, DATASHEET_LOAD):
        key = f"{r['related']}->{r['pin']}"
        d = out.setdefault(key, {})
        for q in ("cell_rise", "cell_fall", "rise_power", "fall_power"):
            if r.get(q) is not None:
                d[q] = max(d.get(q, -np.inf), r[q])
    return out


def delay_vs_kit(fig: dict) -> list[Row]:
    rows = []
    for corner in fig["corners"]:
        ours_lib, kit_lib = _lib(corner), libread.read(pdk.KIT_LIB[corner])
        for cell, kit in _kit_pairs(fig):
            ours, theirs = _arc_table(ours_lib, cell), _arc_table(kit_lib, kit)
            ratios = [(ours[a][q] / theirs[a][q], f"{a} {q}") for a in ours if a in theirs
                      for q in ("cell_rise", "cell_fall") if q in ours[a] and q in theirs[a]]
            if not ratios:
                raise FigureError(f"{cell}: no delay arc matches one of {kit} ({corner})")
            v, arc = max(ratios)
            rows.append(Row(fig["name"], f"{cell} {corner} vs {kit}", round(v, 3), fig["bound"], "x",
                            f"worst: {arc}"))
    return rows


def area_vs_kit(fig: dict) -> list[Row]:
    return [Row(fig["name"], f"{c} vs {k}", round(cell_area(c) / cell_area(k), 3), fig["bound"], "x",
                f"{cell_area(c):.2f} / {cell_area(k):.2f} um2") for c, k in _kit_pairs(fig)]


def leakage_vs_kit(fig: dict) -> list[Row]:
    rows = []
    for corner in fig["corners"]:
        ours_lib, kit_lib = _lib(corner), libread.read(pdk.KIT_LIB[corner])
        for c, k in _kit_pairs(fig):
            a = float(ours_lib.get_group("cell", c)["cell_leakage_power"])
            b = float(kit_lib.get_group("cell", k)["cell_leakage_power"])
            rows.append(Row(fig["name"], f"{c} {corner} vs {k}", round(a / b, 3), fig["bound"], "x",
                            f"{a:.1f} / {b:.1f} pW"))
    return rows


def energy_vs_kit(fig: dict) -> list[Row]:
    rows = []
    for corner in fig["corners"]:
        ours_lib, kit_lib = _lib(corner), libread.read(pdk.KIT_LIB[corner])
        for c, k in _kit_pairs(fig):
            ours, theirs = _arc_table(ours_lib, c), _arc_table(kit_lib, k)
            pairs = [(ours[a][q], theirs[a][q]) for a in ours if a in theirs
                     for q in ("rise_power", "fall_power") if q in ours[a] and q in theirs[a]]
            if not pairs:
                raise FigureError(f"{c}: no internal-power arc matches one of {k} ({corner})")
            a, b = (float(np.mean(x)) for x in zip(*pairs))
            rows.append(Row(fig["name"], f"{c} {corner} vs {k}", round(a / b, 3), fig["bound"], "x",
                            f"{a * 1000:.2f} / {b * 1000:.2f} fJ"))
    return rows


def pin_access(fig: dict) -> list[Row]:
    rows = []
    for c in cells.names():
        g = gds_path(c)
        if not g.exists():
            raise FigureError(f"{g} is missing: run `make`")
        acc = pinaccess.count(g, c)
        pins = [p for p, d in cells.info(c).pins.items() if d in ("input", "output")]
        missing = [p for p in pins if p not in acc]
        if missing:
            raise FigureError(f"{c}: pin(s) {', '.join(missing)} not found in {g}")
        n, p = min((len(acc[p]), p) for p in pins)
        rows.append(Row(fig["name"], c, n, fig["bound"], "", f"fewest on {p}"))
    return rows


def calibration(fig: dict) -> list[Row]:
    path = REPORTS / "calibration.md"
    if not path.exists():
        raise FigureError(f"{path} is missing: run `make calibrate`")
    text = path.read_text()
    rows = []
    for corner in fig["corners"]:
        sec = re.search(rf"^## {corner} \(.*?$(.*?)(?=^## |\Z)", text, re.M | re.S)
        if not sec:
            raise FigureError(f"{path}: no section for corner {corner}")
        for q in fig["quantities"]:
            m = re.search(rf"^\| {re.escape(q)} \| \d+ \| \d+ \| ([-+\d.]+) (%|ps) \|", sec.group(1), re.M)
            if not m:
                raise FigureError(f"{path}: no median for {q!r} at {corner}")
            unit = m.group(2)
            bound = fig["bound"] if unit == "%" else fig["bound_ps"]
            rows.append(Row(fig["name"], f"{q} {corner}", abs(float(m.group(1))), bound, f" {unit}",
                            f"median {m.group(1)} {unit}"))
    return rows


def bench_ratio(fig: dict) -> list[Row]:
    """Legacy / fast characterization CPU over the benchmark set (reports/bench.md, `make bench`)."""
    path = REPORTS / "bench.md"
    if not path.exists():
        raise FigureError(f"{path} is missing: run `make bench`")
    m = re.search(r"^\| \*\*all\*\* \| \| \*\*(\d+)\*\* \| \*\*(\d+)\*\* \| \*\*([\d.]+)\*\*", path.read_text(), re.M)
    if not m:
        raise FigureError(f"{path}: no 'all' row with the CPU ratio")
    return [Row(fig["name"], "legacy / fast CPU, benchmark set", float(m.group(3)), fig["bound"], "x",
                f"{m.group(1)} / {m.group(2)} CPU s")]


def ci_minutes(fig: dict) -> list[Row]:
    if not CI_SESSION.exists():
        raise FigureError(f"{CI_SESSION} is missing: it is written at the end of `make test`")
    s = json.loads(CI_SESSION.read_text())
    if s["cores"] <= 2:
        v, note = s["wall_s"] / 60, f"wall time on {s['cores']} cores"
    else:
        v, note = s["cpu_s"] / 2 / 60, (f"CPU {s['cpu_s'] / 60:.1f} min / 2 (wall {s['wall_s'] / 60:.1f} min "
                                         f"on {s['cores']} cores)")
    top = list(s.get("cpu_by_file", {}).items())[:4]
    if top:
        note += "; most CPU: " + ", ".join(f"{k} {v / 60:.0f} min" for k, v in top)
    return [Row(fig["name"], "make test", round(v, 1), fig["bound"], " min", note)]


def _report_rows(name: str, first_col: str) -> list[list[str]]:
    """The table rows of a committed report whose first column starts with `first_col`."""
    path = REPORTS / name
    if not path.exists():
        raise FigureError(f"{path} is missing: run `make`")
    rows = [[c.strip() for c in line.strip().strip("|").split("|")] for line in path.read_text().splitlines()
            if line.startswith(f"| {first_col}")]
    if not rows:
        raise FigureError(f"{path}: no rows for {first_col}")
    return rows


def glitch_proof(fig: dict) -> list[Row]:
    """Switching phases that glitch or follow late, per clock cell, corner and sweep (reports/glitch.md)."""
    out = []
    for c in fig["cells"]:
        for r in _report_rows("glitch.md", c):
            cell, corner, scen, direction, phases, glitches = r[0], r[1], r[2], r[3], int(r[4]), int(r[10])
            out.append(Row(fig["name"], f"{cell} {corner} {scen} {direction}", 0 if r[12] == "pass" else
                           max(glitches, 1), fig["bound"], "", f"{phases} phases, {glitches} glitching, "
                           f"shortest pulse {r[5]} / {r[6]} ps, follows from edge {r[9]}"))
    return out


def pulse_silent(fig: dict) -> list[Row]:
    """Silent points of the pulse experiment per capstone cell and corner (reports/pulse.md)."""
    return [Row(fig["name"], f"{r[0]} {r[1]}", int(r[7]), fig["bound"], "", f"{r[5]} corrected, {r[6]} detected")
            for r in _report_rows("pulse.md", fig["prefix"])]


def pulse_width(fig: dict) -> list[Row]:
    """W(n) / tau(n): the widest pulse corrected at every position, per PFF and corner (reports/pulse.md)."""
    return [Row(fig["name"], f"{r[0]} {r[1]}", float(r[4]), fig["bound"], "", f"W {r[3]} ps, tau {r[2]} ps")
            for r in _report_rows("pulse.md", fig["prefix"])]


def area_vs(fig: dict) -> list[Row]:
    """Cell area against a named kit cell (the capstone against sg13g2_dfrbp_1)."""
    k = fig["kit"]
    pre = fig["prefix"] if isinstance(fig["prefix"], str) else tuple(fig["prefix"])   # one or a list
    return [Row(fig["name"], f"{c} vs {k}", round(cell_area(c) / cell_area(k), 3), fig["bound"], "x",
                f"{cell_area(c):.2f} / {cell_area(k):.2f} um2") for c in cells.names() if c.startswith(pre)]


def views(fig: dict) -> list[Row]:
    """Cells without a Liberty view (cell.toml [views] liberty = false) or without one at some
    corner ([views] liberty_corners), one row each: the corners missing."""
    rows = []
    for c in cells.names():
        missing = [k for k in cells.LIBERTY_CORNERS if k not in cells.liberty_corners(c)]
        note = ("no Liberty yet" if c not in cells.characterized()
                else f"no {', '.join(missing)} Liberty" if missing else "")
        rows.append(Row(fig["name"], c, len(missing), fig["bound"], "", note))
    return rows


MEASURES = {f.__name__: f for f in (views, delay_vs_kit, area_vs_kit, leakage_vs_kit, energy_vs_kit, pin_access,
                                    calibration, bench_ratio, ci_minutes, glitch_proof, pulse_silent, pulse_width,
                                    area_vs)}


# ------------------------------------------------------------------ the list
def measure(per_run: bool = False, targets: Path = TARGETS) -> list[Row]:
    """Every row; FigureError naming every figure that could not be measured."""
    rows, broken = [], []
    for fig in load_targets(targets):
        if fig["measure"] in PER_RUN and not per_run:
            continue
        try:
            rows += MEASURES[fig["measure"]](fig)
        except FigureError as e:
            broken.append(f"{fig['name']}: {e}")
        except Exception as e:  # noqa: BLE001 - any failure to measure is a broken check, named
            broken.append(f"{fig['name']}: {type(e).__name__}: {e}")
    if broken:
        raise FigureError("figures that cannot be measured:\n  " + "\n  ".join(broken))
    return rows


def not_met(rows: list[Row]) -> list[Row]:
    return [r for r in rows if not r.met]


def report(rows: list[Row]) -> str:
    bad = not_met(rows)
    L = ["# Figures", "",
         "Generated by `python3 -m secells.flow.figures` from targets.toml and what the build produced; "
         "do not edit. Per-run figures (CI time) are printed at the end of every `make test`.", "",
         f"{len(rows) - len(bad)} of {len(rows)} rows met; {len(bad)} not met.", "",
         "| figure | subject | value | bound | met | gap | note |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r.figure} | {r.subject} | {r.value:g}{r.unit} | {r.bound}{r.unit} | "
                 f"{'yes' if r.met else 'NO'} | {r.gap} | {r.note} |")
    return "\n".join(L) + "\n"


def not_met_list(rows: list[Row]) -> str:
    bad = not_met(rows)
    head = f"FIGURES NOT MET: {len(bad)} of {len(rows)} rows (targets.toml; reports/figures.md)"
    return "\n".join([head] + [f"  {r.figure} | {r.subject}: {r.value:g}{r.unit}, bound {r.bound}{r.unit}"
                               f" (gap {r.gap}) {r.note}" for r in bad])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ci", action="store_true", help="include the per-run rows (build/ci/session.json)")
    args = ap.parse_args(argv)
    try:
        rows = measure(per_run=args.ci)
    except FigureError as e:
        print(f"figures: {e}", file=sys.stderr)
        return 2
    REPORT.write_text(report([r for r in rows if r.figure not in _per_run_names()]))
    print(not_met_list(rows))
    return 0


def _per_run_names() -> set[str]:
    return {f["name"] for f in load_targets() if f["measure"] in PER_RUN}


def test_cpu_reset():
    for f in CI_TEST_CPU.glob("*.jsonl"):
        f.unlink()


def test_cpu_record(nodeid: str, cpu_s: float):
    """One test's CPU seconds, appended to this process's file (pytest workers write their own)."""
    CI_TEST_CPU.mkdir(parents=True, exist_ok=True)
    with open(CI_TEST_CPU / f"{os.getpid()}.jsonl", "a") as f:
        f.write(json.dumps({"test": nodeid, "cpu_s": round(cpu_s, 1)}) + "\n")


def cpu_by_file() -> dict[str, float]:
    """CPU seconds per test file in the last session, largest first."""
    tot: dict[str, float] = {}
    for f in CI_TEST_CPU.glob("*.jsonl"):
        for line in f.read_text().splitlines():
            r = json.loads(line)
            k = r["test"].split("::")[0].removeprefix("tests/")
            tot[k] = tot.get(k, 0.0) + r["cpu_s"]
    return dict(sorted(tot.items(), key=lambda kv: -kv[1]))


def session_record(wall_s: float, cpu_s: float) -> Path:
    """build/ci/session.json: the test session's own timing (for the CI-time figure)."""
    CI_SESSION.parent.mkdir(parents=True, exist_ok=True)
    CI_SESSION.write_text(json.dumps({"wall_s": round(wall_s, 1), "cpu_s": round(cpu_s, 1),
                                      "cores": len(os.sched_getaffinity(0)),
                                      "cpu_by_file": {k: round(v) for k, v in cpu_by_file().items()}}))
    return CI_SESSION


if __name__ == "__main__":
    sys.exit(main())
