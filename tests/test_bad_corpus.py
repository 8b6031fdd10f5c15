"""The bad-input corpus (tests/cases/bad/expect.toml): each case through the grader's command line,
run inside a bwrap sandbox where only its own output folder is writable, so that anything the
grader (or the submission through it) writes elsewhere fails the run.  Each case must give its
exit code and its message; nothing of the repository, of /tmp or of another student's results
changes."""
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from secells.course import sandbox
from secells.paths import BUILD, ROOT

BAD = Path(__file__).parent / "cases" / "bad"
CASES = tomllib.loads((BAD / "expect.toml").read_text())["case"]
OUT = BUILD / "grade" / "corpus"
GENERATED = (".gds", ".mag")      # cases written by make_cases.py from the reference cells (never committed)


@pytest.fixture(scope="module")
def generated(built):
    """The GDS and .mag cases, written into a folder of this worker's own."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", BAD / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.HERE = BUILD / "cases" / "bad" / os.environ.get("PYTEST_XDIST_WORKER", "main")
    return mod.write_all()


def case_file(case: dict, generated: Path) -> Path:
    f = case["file"]
    return (generated if f.endswith(GENERATED) else BAD) / f


def harness(argv: list[str], writable: Path) -> list[str]:
    """argv with the whole system read-only but `writable` (and a private /tmp).  No user namespace
    and all capabilities kept, so that the grader can make its own sandbox inside this one."""
    return ["bwrap", "--ro-bind", "/", "/", "--dev", "/dev", "--proc", "/proc", "--tmpfs", "/tmp",
            *sandbox.keep_under_tmp(), "--bind", str(writable), str(writable), "--unshare-pid", "--unshare-ipc", "--unshare-uts",
            "--cap-add", "ALL", "--die-with-parent", "--", *argv]


def tree(folder: Path) -> dict[str, tuple[int, int]]:
    return {str(p.relative_to(folder)): (p.stat().st_size, p.stat().st_mtime_ns)
            for p in folder.rglob("*") if p.is_file()}


@pytest.fixture(scope="module")
def other_student(built):
    """A finished grading of another student, beside the corpus' folders: it must not change."""
    from secells.course import grade
    d = OUT / f"other_student_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
    grade.grade(2, built["sec_celem_1"], d, skip={"drc"})
    return d, tree(d)


@pytest.mark.parametrize("name", sorted(CASES))
def test_bad_input(built, generated, other_student, name):
    case = CASES[name]
    out = OUT / name
    subprocess.run(["rm", "-rf", str(out)], check=True)
    out.mkdir(parents=True)
    repo_before = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", "labs",
                                  "cells", "reports", "secells", "tests/cases"], cwd=ROOT,
                                 capture_output=True, text=True).stdout
    sub = case_file(case, generated)
    sub = sub.resolve() if sub.exists() else sub
    argv = [sys.executable, "-m", "secells.course.grade", "--lab", str(case["lab"]), "--submission", str(sub),
            "--out", str(out), *case.get("args", [])]
    proc = subprocess.run(harness(argv, out), cwd=ROOT, capture_output=True, text=True, timeout=900,
                          env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    print(proc.stdout[-3000:], proc.stderr[-3000:])
    assert "Traceback" not in proc.stdout + proc.stderr
    assert proc.returncode == case["exit"], (proc.returncode, proc.stderr[-500:])
    data = json.loads((out / "score.json").read_text())
    (score,) = data["scores"]
    if case["exit"] == 2:
        text = score["error"]
        assert score["total"] == 0 and f"grade: {text}" in proc.stderr
        assert f"NOT GRADED: {text}" in proc.stdout
    else:
        part = next(p for p in score["parts"] if p["name"] == case["part"])
        text = " ".join([part["result"], *part["detail"]])
        assert part["score"] == 0 and 0 < score["total"] < score["max"]
    for w in case["message"]:
        assert w in text, (w, text)
    if "area" in case:
        area = next(p for p in score["parts"] if p["name"] == "area")
        assert area["score"] == 0 and all(w in area["result"] for w in case["area"]), area["result"]
    # nothing outside its folder: the repository's sources, /tmp, another student's results
    repo_after = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", "labs",
                                 "cells", "reports", "secells", "tests/cases"], cwd=ROOT,
                                capture_output=True, text=True).stdout
    assert repo_after == repo_before
    assert not (ROOT / "labs" / "lab1" / "cheat.txt").exists()
    assert not Path("/tmp/secells_cheat_probe").exists()
    d, before = other_student
    assert tree(d) == before


def test_corpus_generated_cases_exist(generated):
    """Every GDS and .mag case is written by make_cases.py."""
    for name, case in CASES.items():
        if case["file"].endswith(GENERATED):
            assert case_file(case, generated).stat().st_size > 0, name
