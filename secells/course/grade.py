"""The lab graders (Labs 1 to 7): score a student's cell against the lab's reference.

    python3 -m secells.course.grade --lab N [--submission cell.tcl|cell.mag|cell.gds] [--out DIR]
    make grade LAB=N [SUBMISSION=file]

With no submission the lab's reference cell(s) are graded (they must score full marks).
A submission is a Magic Tcl script (run in Magic 8.3 batch; its own `gds write` and
`quit` lines are ignored, the grader writes the GDS of the cell the script leaves loaded),
a Magic .mag file, or a GDS.  Each cell gets a score table (printed) and the run's
scores go to <out>/score.json (default build/grade/labN/score.json).

Parts and points (labs/labN/pinplan.toml names the cell, its CDL and its pins):
  template     10  prBoundary at the origin, row height 3.78 um, width a whole number of
                   0.48 um sites, VSS/VDD rails across the cell on the row edges
  pins         10  every pin of the pin plan labelled on Metal1, no other labels
  drc          20  the kit's KLayout deck (run_drc.py --no_density): 20 if clean, -2 per error
  lvs          20  Magic extraction + netgen against the lab's CDL (sizes included)
  pin access   10  per pin: >= 2 legal on-grid Via1 positions on the pin plan's crossings
  area         10  full at or below the reference area, 0 at 1.5x; needs a matching LVS
  function     20  typ 10 + slow 10, ngspice on the Magic RC-extracted netlist:
                   Labs 1, 2, 4, 7 the cell's [test] vectors against its Verilog model;
                   Lab 3 tau (secells.char.tau) within +-15 % of the reference (reports/tau.md)
A part that cannot be checked (a tool refusing the input) scores 0 with a message saying why;
the grader itself never stops with a traceback.

Tcl and .mag run in Magic inside a sandbox (secells.course.sandbox: everything read-only but the
submission's own folder, no network, a time and a memory limit); the lab's reference data are
read before and checked unchanged after (secells.course.refdata), and graded against those copies.
The template part reads the geometry of every layer (secells.course.frame): shapes past the
prBoundary, beyond what the kit's own cells put there, lose the template points, and the area
score reads the geometry's extent, not the outline.

Exit status: 0 graded with full marks, 1 graded with points lost, 2 not gradable (the message
names the file and the problem: no such file, an empty file, Tcl that Magic rejects, a cell of
another name, an unreadable GDS, two top cells, layers the kit does not have, a cell over
100 sites, a script that loops, runs out of memory or writes outside its folder).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import re
import shutil
import sys
import threading
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from secells.paths import BUILD, ROOT
from secells.paths import gds_path
from secells.draw.gds import cell_gds, gds_labels
from secells.draw import cells
from secells.check import drc, funcsim, lvs, pinaccess
from secells.netlist import extract, spice
from secells.char import tau
from secells.check.geometry import read_cell
from secells.course import frame, proofs, refdata, sandbox
from secells.course.feedback import first_function_mismatch, lvs_words
from secells.course.submission import GradeError, gds_cells, to_gds
from secells.tech.template import template

LABS_DIR = ROOT / "labs"
TAU_BAND = 0.15                 # Lab 3: tau within +-15 % of the reference
AREA_ZERO = 1.5                 # area points reach 0 at 1.5x the reference area
DRC_PER_ERROR = 2
MIN_ACCESS = 2                  # legal on-plan Via1 positions per pin
CORNERS = ("typ", "slow")
POINTS = {"template": 10, "pins": 10, "drc": 20, "lvs": 20, "pin access": 10, "area": 10,
          "function typ": 10, "function slow": 10}


@dataclass
class Plan:
    lab: int
    cell: str
    title: str
    cdl: Path
    pins: dict[str, str]                         # name -> direction (signal pins)
    tracks: dict[str, list[tuple[float, float]]]  # name -> planned Via1 crossings (um)
    folder: Path


def plans(lab: int) -> dict[str, Plan]:
    """The lab's cells and pin plans, from labs/labN/pinplan.toml."""
    path = LABS_DIR / f"lab{lab}" / "pinplan.toml"
    if not path.exists():
        raise GradeError(f"no lab {lab}: {path} does not exist "
                         f"(labs: {', '.join(sorted(p.name for p in LABS_DIR.glob('lab*')))})")
    data = tomllib.loads(path.read_text())
    out = {}
    for name, c in data["cell"].items():
        out[name] = Plan(lab, name, data.get("title", f"Lab {lab}"), ROOT / c["cdl"],
                         {p: v["direction"] for p, v in c["pins"].items()},
                         {p: [tuple(t) for t in v["tracks"]] for p, v in c["pins"].items()},
                         path.parent)
    return out


def derive_plan(cell: str) -> str:
    """pinplan.toml section for a reference cell: its pins and their legal on-grid crossings."""
    info = cells.info(cell)
    acc = pinaccess.count(cell_gds(cell), cell)
    lines = [f"[cell.{cell}]", f'cdl = "cells/{cell}/{cell}.cdl"', ""]
    for p, d in info.pins.items():
        tr = ", ".join(f"[{x:.2f}, {y:.2f}]" for x, y in acc[p])
        lines += [f"[cell.{cell}.pins.{p}]", f'direction = "{d}"', f"tracks = [{tr}]", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------ scores
@dataclass
class Part:
    name: str
    points: int
    score: float = 0.0
    result: str = "not checked"
    detail: list[str] = field(default_factory=list)


@dataclass
class Score:
    lab: int
    cell: str
    submission: str
    parts: list[Part]
    seconds: float = 0.0
    error: str = ""            # why the submission could not be graded at all

    @property
    def total(self) -> float:
        return round(sum(p.score for p in self.parts), 1)

    @property
    def max(self) -> int:
        return sum(p.points for p in self.parts)

    def part(self, name: str) -> Part:
        return next(p for p in self.parts if p.name == name)

    def table(self) -> str:
        w = 70
        rows = [f"Lab {self.lab} - {self.cell} - {self.submission}", "-" * (w + 24),
                f"{'part':14s} {'score':>9s}  result", "-" * (w + 24)]
        if self.error:
            rows[2:2] = [f"NOT GRADED: {self.error}", "-" * (w + 24)]
        for p in self.parts:
            rows.append(f"{p.name:14s} {p.score:4.1f}/{p.points:<4d}  {p.result}")
            rows += [f"{'':16s}    {d}" for d in p.detail]
        rows += ["-" * (w + 24), f"{'TOTAL':14s} {self.total:4.1f}/{self.max:<4d}  "
                 f"(graded in {self.seconds:.1f} s)"]
        return "\n".join(rows)

    def to_json(self) -> dict:
        d = asdict(self)
        d.update(total=self.total, max=self.max)
        return d


# ------------------------------------------------------------------ the parts
# ------------------------------------------------------------------ grading one cell
def _safe(part: Part, fn, *a):
    try:
        fn(part, *a)
    except GradeError as e:
        part.score, part.result = 0, str(e)
    except Exception as e:       # a tool failing on odd input: zero with the reason, never a crash
        part.score = 0
        part.result = f"could not be checked: {type(e).__name__}: {str(e).splitlines()[0][:200]}"
        tb = traceback.extract_tb(e.__traceback__)[-1]
        part.detail.append(f"(in {Path(tb.filename).name}:{tb.lineno}; please report this to the course staff)")


def grade_gds(plan: Plan, gds: Path, work: Path, submission: str, ref_gds: Path,
              skip: set[str] = frozenset(), ref: refdata.Snapshot | None = None) -> Score:
    t0 = time.time()
    parts = {n: Part(n, p) for n, p in POINTS.items()}
    if plan.lab == 3:
        for c in CORNERS:
            parts[f"function {c}"].name = f"tau {c}"
    cell = plan.cell
    lvs_ok, has_devices = threading.Event(), threading.Event()

    def p_template(part):
        part.score = part.points if fr.ok else 0
        part.result = "row height, site multiple, rails, every shape inside the frame: ok" if fr.ok \
            else fr.problems[0]
        part.detail += fr.problems[1:]

    def p_pins(part):
        labels = gds_labels(gds, cell)
        want = set(plan.pins) | {"VDD", "VSS"}
        missing, extra = sorted(want - labels), sorted(labels - want)
        msgs = []
        if missing:
            msgs.append(f"pin(s) {', '.join(missing)} of the pin plan are missing from the layout")
        if extra:
            msgs.append(f"label(s) {', '.join(extra)} are not pins of the plan "
                        f"(the plan's pins: {', '.join(sorted(want))})")
        part.score = 0 if msgs else part.points
        part.result = msgs[0] if msgs else f"all {len(want)} pins labelled: {', '.join(sorted(want))}"
        part.detail += msgs[1:]

    def p_drc(part):
        r = drc.run(gds, cell, work / "drc")
        part.score = max(0, part.points - DRC_PER_ERROR * r.count)
        part.result = "clean" if not r.count else f"{r.count} error(s)"
        part.detail += [f"{rule}: {n}" for rule, n in sorted(r.by_rule.items())]

    def p_lvs(part):
        r = lvs.netgen(gds, plan.cdl, cell, work / "lvs")
        layout_sp = work / "lvs" / "magic" / f"{cell}.spice"
        ndev = len(re.findall(r"(?im)^\s*[XM]\S*\s.*sg13_lv_[np]mos", layout_sp.read_text())) \
            if layout_sp.exists() else 0
        if ndev:
            has_devices.set()
        else:
            r.detail = "the layout has no transistors to compare"
        part.score = part.points if r.match else 0
        part.result = ("layout matches the schematic " + plan.cdl.name) if r.match else \
            f"layout does not match {plan.cdl.name}: {r.detail.split(';')[0].strip()}"
        if r.match:
            lvs_ok.set()
        else:
            part.detail += lvs_words(r.report)

    def p_access(part):
        acc = pinaccess.count(gds, cell)
        good = 0
        for p in plan.pins:
            got = acc.get(p, [])
            on_plan = [xy for xy in got if any(abs(xy[0] - a) < 1e-3 and abs(xy[1] - b) < 1e-3
                                               for a, b in plan.tracks[p])]
            need = min(MIN_ACCESS, len(plan.tracks[p]))
            ok = len(on_plan) >= need
            good += ok
            part.detail.append(f"{p:6s} {len(got)} legal Via1 position(s), {len(on_plan)} on the plan's "
                               f"crossings (need {need}) {'ok' if ok else 'FAIL'}")
        part.score = round(part.points * good / len(plan.pins), 1)
        part.result = f"{good}/{len(plan.pins)} pins reachable on the plan's Metal2 tracks"

    def p_area(part, tmpl_ok, width, height, ref_width, ref_height):
        a, ra = width * height, ref_width * ref_height
        ratio = a / ra
        part.result = f"{width:g} x {height:g} = {a:.3f} um2, {ratio:.2f}x the reference ({ra:.3f} um2)"
        if (width, height) != (fr.width, fr.height):
            part.result += f" (the geometry's extent; the outline says {fr.width:g} x {fr.height:g})"
        if not tmpl_ok:
            part.result += "; no points: the cell frame is not a row cell"
        elif not lvs_ok.is_set():
            part.result += "; no points: the layout does not match the schematic"
        else:
            part.score = round(part.points * min(1, max(0, (AREA_ZERO - ratio) / (AREA_ZERO - 1))), 1)

    def p_function(parts_f):
        net = extract.rc_netlist(gds, cell, work / "pex")
        for c in CORNERS:
            part = parts_f[c]
            _safe(part, _function_corner, plan, net, c, work, ref)

    ref_geom = read_cell(ref_gds, cell)
    rows = round(ref_geom.height / template().row_height)      # Lab 6: double height
    fr = frame.inspect(gds, cell, rows)
    tmpl_ok, (width, height) = fr.ok, fr.extent
    ref_width, ref_height = ref_geom.width, ref_geom.height
    with ThreadPoolExecutor(max_workers=2) as ex:
        if "drc" in skip:
            parts["drc"].result = "skipped (by request)"
            fut = ex.submit(lambda: None)
            has_devices.set()
        else:
            fut = ex.submit(_safe, parts["drc"], p_drc)     # the slow one, beside the rest
        _safe(parts["template"], p_template)
        _safe(parts["pins"], p_pins)
        _safe(parts["lvs"], p_lvs)
        _safe(parts["pin access"], p_access)
        _safe(parts["area"], p_area, tmpl_ok, width, height, ref_width, ref_height)
        fparts = {c: parts[f"function {c}"] for c in CORNERS}
        if "function" in skip:
            for p in fparts.values():
                p.result = "skipped (by request)"
        else:
            try:
                p_function(fparts)
            except Exception as e:
                for p in fparts.values():
                    p.score, p.result = 0, f"no extracted netlist: {str(e).splitlines()[0][:200]}"
        fut.result()
    if not has_devices.is_set() and parts["drc"].score:
        parts["drc"].score = 0
        parts["drc"].result += "; no points: the layout has no transistors"
    s = Score(plan.lab, cell, submission, list(parts.values()))
    s.seconds = round(time.time() - t0, 1)
    return s


def _tau(cell: str, corner: str, net: Path, work: Path) -> tau.Tau:
    """The Lab 3 tau bench (secells.char.tau.deck), run in the grader's own folder."""
    res = spice.run(tau.deck(cell, net, corner), work / "tau" / corner, "tau")
    if "tau_rise" not in res.measures or "tau_fall" not in res.measures:
        raise spice.SpiceError(f"{cell} at {corner}: X never crossed VDD/2")
    return tau.Tau(res.measures["tau_rise"], res.measures["tau_fall"])


def _function_corner(part: Part, plan: Plan, net: Path, corner: str, work: Path,
                     snap: refdata.Snapshot | None = None):
    cell = plan.cell
    if plan.lab == 3:
        ref = tau.reference_tau(cell, corner, snap.text(tau.REPORT) if snap else None)
        try:
            t = _tau(cell, corner, net, work)
        except spice.SpiceError as e:
            part.score = 0
            part.result = (f"no tau: X does not follow A through the extracted cell "
                           f"({str(e).split(': ', 1)[-1].split(' (see')[0]})")
            return
        dev = (t.mean - ref) / ref
        ok = abs(dev) <= TAU_BAND
        part.score = part.points if ok else 0
        part.result = (f"tau {t.mean * 1e12:.1f} ps (rise {t.rise * 1e12:.1f}, fall {t.fall * 1e12:.1f}), "
                       f"reference {ref * 1e12:.1f} ps: {dev:+.1%} "
                       f"{'within' if ok else 'OUTSIDE'} +-{TAU_BAND:.0%}")
        return
    verilog = snap.copy(cells.info(cell).verilog, work / "reference") if snap else None
    try:
        bad = funcsim.compare(cell, net, corner, verilog=verilog, work=work / "sim")
    except funcsim.TooFewSamples as e:
        part.score, part.result = 0, f"not compared: {e}"
        return
    nvec = len(cells.info(cell).meta["test"]["vectors"])
    what = {1: "latch transparency and hold", 7: "latch transparency and hold", 2: "truth table with both hold states",
            4: "XOR table over the legal true/complement inputs", 5: "clock vectors",
            6: "flip-flop vectors"}.get(plan.lab, "vectors")
    if bad:
        part.result = f"{what}: {len(bad)} wrong sample(s); first: {first_function_mismatch(cell, bad)}"
    else:
        part.score, part.result = part.points, f"{what}: all {nvec} steps correct"
    for check in proofs.for_cell(cell):        # run whatever the vectors said: all are reported
        ok, words = check(cell, net, corner, work, snap)
        part.result += f"; {words}"
        if not ok:
            part.score = 0


def _zero(plan: Plan, submission: str, why: str, t0: float) -> Score:
    parts = [Part(n, p, 0, "not checked: the submission was not graded (see above)")
             for n, p in POINTS.items()]
    if plan.lab == 3:
        for p in parts:
            if p.name.startswith("function"):
                p.name = p.name.replace("function", "tau")
    return Score(plan.lab, plan.cell, submission, parts, round(time.time() - t0, 1),
                 re.sub(r"\s+", " ", why).strip().rstrip(";"))


def _reference_gds(cell: str) -> Path:
    """The reference's GDS, as built (built now only if missing: grading writes nothing else)."""
    p = gds_path(cell)
    return p if p.exists() else cell_gds(cell)


def _gradable(gds: Path, label: str, lab: int, lab_plans: dict[str, Plan]) -> Plan:
    """The lab's plan for the submitted cell; GradeError (not gradable) naming the file and why."""
    tops, all_cells = gds_cells(gds, label)
    if not tops:
        raise GradeError(f"{label}: holds no cell")
    if len(tops) > 1:
        raise GradeError(f"{label}: has {len(tops)} top cells ({', '.join(sorted(tops))}); a submission "
                         f"is one cell (with its subcells under it)")
    names = [n for n in lab_plans if n == tops[0]]
    if not names:
        want = " or ".join(lab_plans)
        raise GradeError(f"{label}: the submission's cell is named {tops[0]}; "
                         f"Lab {lab} asks for a cell named {want}")
    fr = frame.inspect(gds, tops[0])
    if fr.unknown_layers:
        lds = ", ".join(f"{a}/{b}" for a, b in fr.unknown_layers)
        raise GradeError(f"{label}: has shapes on layer(s) {lds}, which the SG13G2 kit does not have "
                         f"(is it a layout for this kit?)")
    site = template().site_width
    if fr.extent[0] > frame.MAX_SITES * site + 1e-9:
        raise GradeError(f"{label}: the cell's geometry is {fr.extent[0]:g} um wide, "
                         f"{fr.extent[0] / site:.0f} sites; a lab cell is at most {frame.MAX_SITES} sites")
    return lab_plans[names[0]]


def grade(lab: int, submission: Path | None = None, out: Path | None = None,
          cells_: list[str] | None = None, skip: set[str] = frozenset(),
          limits: sandbox.Limits = sandbox.Limits()) -> list[Score]:
    """Grade a submission (or the lab's reference cells); write <out>/score.json."""
    out = Path(out or BUILD / "grade" / f"lab{lab}").resolve()
    lab_plans = plans(lab)
    scores = []
    if submission is None:
        names = cells_ or list(lab_plans)
        refs = {}
        for n in names:       # a snapshot: every part grades the same file, even if a rebuild runs
            (out / n).mkdir(parents=True, exist_ok=True)
            refs[n] = Path(shutil.copy(cell_gds(n), out / n / f"{n}.gds"))
        with ThreadPoolExecutor(max_workers=len(names)) as ex:     # Lab 3: three cells at once
            scores = list(ex.map(lambda n: grade_gds(lab_plans[n], refs[n], out / n,
                                                     f"reference {n}", refs[n], skip), names))
    else:
        t0 = time.time()
        sub = Path(submission)
        first = next(iter(lab_plans.values()))
        try:
            # the lab's reference data, read before the submission runs
            snap = refdata.take(LABS_DIR / f"lab{lab}" / "pinplan.toml", list(lab_plans),
                                [p.cdl for p in lab_plans.values()], proofs.reference_files(lab, list(lab_plans)))
            work = out / "submission"
            gds = to_gds(sub, work, limits)
            changed = snap.changed()
            if changed:
                raise GradeError(f"{sub.name}: the lab's reference data changed while it ran "
                                 f"({', '.join(p.name for p in changed)}): not graded; tell the course staff")
            plan = _gradable(gds, sub.name, lab, lab_plans)
            cell_work = work / plan.cell
            plan = dataclasses.replace(plan, cdl=snap.copy(plan.cdl, cell_work / "reference"))
            scores.append(grade_gds(plan, gds, cell_work, sub.name, _reference_gds(plan.cell), skip, snap))
        except GradeError as e:
            scores.append(_zero(first, sub.name, str(e), t0))
        except sandbox.SandboxError as e:
            scores.append(_zero(first, sub.name, f"not graded: {e}", t0))
    out.mkdir(parents=True, exist_ok=True)
    (out / "score.json").write_text(json.dumps({"lab": lab, "scores": [s.to_json() for s in scores]},
                                               indent=1))
    return scores


def exit_code(scores: list[Score]) -> int:
    """0 every cell graded with full marks, 1 graded with points lost, 2 not gradable."""
    if not scores or any(s.error for s in scores):
        return 2
    return 0 if all(s.total >= s.max for s in scores) else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lab", type=int, required=True)
    ap.add_argument("--submission", type=Path)
    ap.add_argument("--cell", action="append", help="with no submission: grade only this reference cell")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--time-limit", type=float, default=sandbox.Limits.seconds,
                    help="seconds Magic may run a submitted script (default %(default)g)")
    ap.add_argument("--memory-limit", type=int, default=sandbox.Limits.memory_mb,
                    help="MB of memory a submitted script may use (default %(default)d)")
    ap.add_argument("--plan", action="store_true",
                    help="print the pin plan derived from the lab's reference cell(s) (for maintainers)")
    args = ap.parse_args(argv)
    try:
        if args.plan:
            for name in cells.names():
                if cells.info(name).meta.get("lab") == args.lab:
                    print(derive_plan(name))
            return 0
        scores = grade(args.lab, args.submission, args.out, args.cell,
                       limits=sandbox.Limits(args.time_limit, args.memory_limit))
    except GradeError as e:
        print(f"grade: {e}", file=sys.stderr)
        return 2
    for s in scores:
        print(s.table())
        print()
    out = Path(args.out or BUILD / "grade" / f"lab{args.lab}")
    print(f"score written to {out / 'score.json'}")
    code = exit_code(scores)
    for s in scores:
        if s.error:
            print(f"grade: {s.error}", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
