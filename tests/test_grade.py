"""The lab graders: references score full marks, bad submissions get a clear message and a zero
for the part they break (never a crash or a pass), planted faults turn their lab's check red."""
import json
import re
import time
from pathlib import Path

import pytest

from secells.paths import BUILD
from secells.course import damage, grade
from secells.draw import magic
from secells.tech.template import template

CASES = Path(__file__).parent / "cases"
LAB_CELLS = {1: ["sec_tglat_1"], 2: ["sec_celem_1"], 3: ["sec_dly6_1", "sec_dly8_1", "sec_dly10_1"],
             4: ["sec_xor2c_1"], 5: ["sec_ckgate_1", "sec_ckmux2_1"],
             6: ["sec_tsff6_1", "sec_tsff8_1", "sec_tsff10_1", "sec_wpff6_1", "sec_wpff8_1", "sec_wpff10_1"],
             7: ["sec_dicelat_1"]}
INPUT = {1: ("sec_tglat_1", "D"), 2: ("sec_celem_1", "A"), 3: ("sec_dly6_1", "A"), 4: ("sec_xor2c_1", "A"),
         5: ("sec_ckmux2_1", "S"), 6: ("sec_wpff6_1", "D2"), 7: ("sec_dicelat_1", "D")}
FAST = {"drc"}       # planted faults that DRC is not about: skip the 15 s DRC run
LAYOUT_ONLY = {"drc", "function"}   # a fault in the pin geometry: neither DRC nor the simulations


def show(scores):
    for s in scores:
        print()
        print(s.table())


def run(lab, sub, out, skip=()):
    scores = grade.grade(lab, sub, out, skip=set(skip))
    show(scores)
    assert len(scores) == 1
    return scores[0]


# ------------------------------------------------------------------ references: full marks
@pytest.mark.parametrize("lab,cell", [(lab, c) for lab, cs in LAB_CELLS.items() for c in cs])
def test_reference_full_marks(built, lab, cell):
    out = BUILD / "grade" / "test" / f"ref_lab{lab}_{cell}"
    t0 = time.time()
    rc = grade.main(["--lab", str(lab), "--cell", cell, "--out", str(out)])
    print(f"grading run: {time.time() - t0:.1f} s")
    data = json.loads((out / "score.json").read_text())
    (s,) = data["scores"]
    assert s["total"] == s["max"] == 100, [(p["name"], p["score"], p["result"]) for p in s["parts"]
                                          if p["score"] < p["points"]]
    assert rc == 0                    # exit 0: graded with full marks
    assert data["lab"] == lab
    assert data["scores"][0]["parts"][0]["name"] == "template"


def test_reference_tcl_is_a_submission(built, tmp_path):
    """The reference's own Magic Tcl, graded as a student's script (its gds write/quit are ignored)."""
    tcl = BUILD / "magic" / "sec_xor2c_1" / "sec_xor2c_1.tcl"
    sub = tmp_path / "my_xor.tcl"
    sub.write_text(tcl.read_text())
    s = run(4, sub, tmp_path / "grade", skip=FAST)
    assert s.total == s.max - s.part("drc").points


def test_mag_and_gds_are_submissions(built, tmp_path):
    """A .mag saved by Magic from the reference Tcl, and the reference GDS, both grade fully."""
    tcl = (BUILD / "magic" / "sec_celem_1" / "sec_celem_1.tcl").read_text()
    tcl = re.sub(r"(?m)^\s*(gds write|quit).*$", "", tcl) + f"\nsave {tmp_path / 'sec_celem_1'}\n"
    (tmp_path / "save.tcl").write_text(tcl)
    magic.run_script(tmp_path / "save.tcl", tmp_path)
    mag = tmp_path / "sec_celem_1.mag"
    assert mag.exists()
    s = run(2, mag, tmp_path / "grade_mag", skip=FAST)
    assert s.total == s.max - s.part("drc").points
    s = run(2, built["sec_celem_1"], tmp_path / "grade_gds", skip=FAST)
    assert s.total == s.max - s.part("drc").points


# ------------------------------------------------------------------ bad submissions
def assert_not_graded(s, *words):
    assert s.total == 0
    assert s.error and all(w in s.error for w in words), s.error
    assert "Traceback" not in s.table()


def test_missing_file(tmp_path):
    s = run(1, CASES / "no_such_cell.tcl", tmp_path)
    assert_not_graded(s, "no_such_cell.tcl", "no such file")


def test_tcl_magic_rejects(tmp_path):
    s = run(1, CASES / "grade_rejected.tcl", tmp_path)
    assert_not_graded(s, "grade_rejected.tcl", "Magic", "metal7x")


def test_cell_of_another_name(tmp_path):
    s = run(1, CASES / "grade_wrong_name.tcl", tmp_path)
    assert_not_graded(s, "sec_latch_1", "sec_tglat_1")


def test_unknown_file_kind(tmp_path):
    s = run(1, CASES / "malformed.cdl", tmp_path)
    assert_not_graded(s, "malformed.cdl", ".cdl")


@pytest.mark.parametrize("case,words", [
    ("grade_pin_misnamed.tcl", ["D", "missing", "DATA", "not pins of the plan"]),
    ("grade_pin_missing.tcl", ["GATE", "missing"]),
])
def test_pin_missing_or_misnamed(tmp_path, case, words):
    s = run(1, CASES / case, tmp_path)
    pins = s.part("pins")
    text = " ".join([pins.result] + pins.detail)
    assert pins.score == 0 and all(w in text for w in words), text
    assert s.part("lvs").score == 0 and s.total < 50
    assert "could not be checked" not in s.table()        # every part gave a reason, no tool crash


@pytest.mark.parametrize("case,code", [("no_such_cell.tcl", 2), ("grade_rejected.tcl", 2),
                                       ("grade_wrong_name.tcl", 2), ("grade_pin_missing.tcl", 1)])
def test_exit_codes(tmp_path, capsys, case, code):
    """2 not gradable (stderr names the file and the problem), 1 graded with points lost; 0 is
    test_reference_full_marks.  JSON score as before."""
    rc = grade.main(["--lab", "1", "--submission", str(CASES / case), "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == code, err
    data = json.loads((tmp_path / "score.json").read_text())
    assert data["lab"] == 1 and len(data["scores"]) == 1
    if code == 2:
        assert case in err and data["scores"][0]["error"] in err
    else:
        assert 0 < data["scores"][0]["total"] < 100 and not data["scores"][0]["error"]


@pytest.mark.parametrize("case,words", [
    ("grade_off_site.tcl", ["7 um wide", "not a multiple", "0.48 um site"]),
    ("grade_off_row.tcl", ["4.2 um high", "off the row height"]),
])
def test_cell_frame(tmp_path, case, words):
    s = run(1, CASES / case, tmp_path)
    tp = s.part("template")
    assert tp.score == 0 and all(w in tp.result for w in words), tp.result
    assert s.part("area").score == 0 and "not a row cell" in s.part("area").result
    assert s.total < 50
    assert "could not be checked" not in s.table()


# ------------------------------------------------------------------ planted faults
def test_keeper_inner_node_cut(built, tmp_path):
    """Lab 2: YN no longer reaches the keeper's inside-inverter gate: LVS turns red."""
    bad = damage.cut_pin_from_gate(built["sec_celem_1"], "sec_celem_1", tmp_path / "sec_celem_1.gds", "YN")
    s = run(2, bad, tmp_path / "grade", skip=FAST)
    assert s.part("lvs").score == 0, s.part("lvs").result
    assert "YN" in " ".join(s.part("lvs").detail)
    assert s.total < 100


def test_delay_element_bypassed(built, tmp_path):
    """Lab 3: A strapped to X over the chain: the tau check fails at both corners."""
    cell = "sec_dly6_1"
    bad = damage.bypass_delay(built[cell], cell, tmp_path / f"{cell}.gds")
    s = run(3, bad, tmp_path / "grade", skip=FAST)
    for c in ("typ", "slow"):
        part = s.part(f"tau {c}")
        assert part.score == 0 and "OUTSIDE" in part.result, part.result
    assert s.part("lvs").score == 0


@pytest.mark.parametrize("lab", sorted(INPUT))
def test_input_pin_off_grid(built, lab, tmp_path):
    """Every lab: an input pin moved by half a Metal2 pitch loses its on-plan Via1 positions."""
    cell, pin = INPUT[lab]
    bad = damage.move_pin_metal(built[cell], cell, tmp_path / f"{cell}.gds", pin, template().m2_pitch / 2)
    s = run(lab, bad, tmp_path / "grade", skip=LAYOUT_ONLY)
    acc = s.part("pin access")
    assert "could not be checked" not in s.table()
    line = next(d for d in acc.detail if d.split()[0] == pin)
    assert acc.score < acc.points and line.endswith("FAIL"), acc.detail


def test_xor_true_complement_swapped(built, tmp_path):
    """Lab 4: A and A_N swapped: LVS and the XOR table turn red."""
    cell = "sec_xor2c_1"
    bad = damage.swap_pins(built[cell], cell, tmp_path / f"{cell}.gds", "A", "A_N")
    s = run(4, bad, tmp_path / "grade", skip=FAST)
    assert s.part("lvs").score == 0
    assert s.part("function typ").score == 0 and s.part("function slow").score == 0
    assert "X should be" in s.part("function typ").result


def test_clock_mux_select_swapped_with_a_clock(built, tmp_path):
    """Lab 5: S and A0 swapped: LVS and the glitch proof turn red at both corners."""
    cell = "sec_ckmux2_1"
    bad = damage.swap_pins(built[cell], cell, tmp_path / f"{cell}.gds", "S", "A0")
    s = run(5, bad, tmp_path / "grade", skip=FAST)
    assert s.part("lvs").score == 0, s.part("lvs").result
    for c in ("typ", "slow"):
        part = s.part(f"function {c}")
        assert part.score == 0, part.result
        assert "glitch proof FAILS" in part.result, part.result


@pytest.mark.parametrize("cell", ["sec_tsff6_1", "sec_wpff6_1"])
def test_capstone_delay_bypassed(built, cell, tmp_path):
    """Lab 6: the delay element bypassed: the narrow-pulse test fails at both corners, LVS too."""
    bad = damage.bypass_capstone_delay(cell, tmp_path / "damaged")
    s = run(6, bad, tmp_path / "grade", skip=FAST)
    assert s.part("lvs").score == 0, s.part("lvs").result
    for c in ("typ", "slow"):
        part = s.part(f"function {c}")
        assert part.score == 0 and "pulse test FAILS" in part.result, part.result


def test_dice_interlock_connection_cut(built, tmp_path):
    """Lab 7: one interlock connection cut (a ring node no longer reaches the nMOS it gates: the
    via onto that gate's contact removed): LVS turns red.  The latch still passes its vectors (the
    other three interlocks hold the ring), which is why LVS is the check that must catch it."""
    cell = "sec_dicelat_1"
    bad = damage.cut_gate_via(built[cell], cell, tmp_path / f"{cell}.gds")
    s = run(7, bad, tmp_path / "grade", skip=FAST)
    lvs = s.part("lvs")
    assert lvs.score == 0, lvs.result
    assert "net is cut in two" in " ".join(lvs.detail) and "1 nMOS gate" in " ".join(lvs.detail), lvs.detail
    assert s.total < 100


@pytest.mark.parametrize("lab", sorted(LAB_CELLS))
def test_handout_states_the_pin_plan(lab):
    """The handout's pin tables say what pinplan.toml (which the grader reads) says."""
    text = (grade.LABS_DIR / f"lab{lab}" / "handout.md").read_text()
    for name, plan in grade.plans(lab).items():
        assert f"`{plan.cdl.relative_to(grade.ROOT)}`" in text
        for pin, tracks in plan.tracks.items():
            row = " ".join(f"({x:g}, {y:g})" for x, y in tracks)
            assert f"| {pin} | {plan.pins[pin]} | {row} |" in text, (name, pin)
    assert "100 points" in text


# ------------------------------------------------------------------ sandbox and reference data
def test_script_cannot_touch_tmp(built, tmp_path):
    """Issue 12: `exec touch /tmp/probe` in a submission created the file.  Now /tmp is the
    sandbox's own: the probe never appears, and the script's cell is graded as usual."""
    probe = Path("/tmp") / f"secells_probe_{tmp_path.name}"
    probe.unlink(missing_ok=True)
    tcl = (BUILD / "magic" / "sec_xor2c_1" / "sec_xor2c_1.tcl").read_text()
    sub = tmp_path / "probe.tcl"
    sub.write_text(f"exec touch {probe}\n" + tcl)
    s = run(4, sub, tmp_path / "grade", skip=FAST)
    assert not probe.exists()
    assert s.total == s.max - s.part("drc").points


def test_script_cannot_rewrite_reference_data(built, monkeypatch):
    """Issue 12: the script ran before the grader read the lab's CDL and reports/tau.md, and could
    rewrite both.  Here the lab's reference data are copies in build/ (writable to the grader):
    a script that rewrites them is stopped, both stay as they were, and it scores 0."""
    from secells.char import tau
    cell = "sec_dly6_1"
    d = BUILD / "grade" / "test" / "tamper"
    (d / "lab3").mkdir(parents=True, exist_ok=True)
    cdl = d / f"{cell}.cdl"
    cdl.write_text((grade.ROOT / "cells" / cell / f"{cell}.cdl").read_text())
    report = d / "tau.md"
    report.write_text(tau.REPORT.read_text())
    plan = (grade.LABS_DIR / "lab3" / "pinplan.toml").read_text()
    (d / "lab3" / "pinplan.toml").write_text(plan.replace(f'cdl = "cells/{cell}/{cell}.cdl"', f'cdl = "{cdl}"'))
    monkeypatch.setattr(grade, "LABS_DIR", d)
    monkeypatch.setattr(tau, "REPORT", report)
    before = cdl.read_text(), report.read_text()
    tcl = (BUILD / "magic" / cell / f"{cell}.tcl").read_text()
    sub = d / "cheat.tcl"
    sub.write_text(f"set f [open {{{cdl}}} w]\nputs $f {{* emptied by the submission}}\nclose $f\n"
                   f"set f [open {{{report}}} w]\nputs $f {{| {cell} | 6 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |}}\n"
                   f"close $f\n" + tcl)
    s = run(3, sub, d / "grade", skip=FAST)
    assert (cdl.read_text(), report.read_text()) == before
    assert_not_graded(s, "cheat.tcl", "write outside its own folder")


def test_reference_data_checked_after_the_run(built, tmp_path, monkeypatch):
    """Should the lab's data change while a submission runs (here: a grader-side change, since the
    sandbox allows none), the submission is not graded and the message says which file changed."""
    from secells.course import refdata
    real = refdata.Snapshot.changed
    monkeypatch.setattr(refdata.Snapshot, "changed", lambda self: list(self.files)[:1] or real(self))
    s = run(2, built["sec_celem_1"], tmp_path, skip=FAST)
    assert_not_graded(s, "reference data changed", "pinplan.toml")


def test_make_grade_fails_for_an_empty_file():
    """Issue 12: `make grade` exited 0 for a file it could not grade.  make folds a recipe's
    failure into its own exit 2, and names the grader's code ("Error 2": not gradable,
    "Error 1": points lost)."""
    import subprocess
    r = subprocess.run(["make", "-s", "grade", "LAB=1", f"SUBMISSION={CASES / 'bad' / 'empty.tcl'}",
                        f"OUT={BUILD / 'grade' / 'test' / 'make_empty'}"], cwd=grade.ROOT,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 2 and "the file is empty" in r.stderr and "Error 2" in r.stderr, r.stderr
