"""The figures list: every row measured from the build, NOT MET rows listed, broken rows fatal;
and the session rule that nothing is skipped."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import PLANTED, ROOT
from secells.flow import figures


@pytest.fixture(scope="module")
def rows():
    return figures.measure()


def test_every_target_measured(rows):
    names = {r.figure for r in rows}
    for fig in figures.load_targets():
        if fig["measure"] not in figures.PER_RUN:
            assert fig["name"] in names, f"{fig['name']}: no row measured"


def test_committed_report_is_current(rows):
    fresh = figures.report([r for r in rows if r.figure not in figures._per_run_names()])
    assert figures.REPORT.read_text() == fresh, "reports/figures.md is stale: run `make` and commit it"


def test_pin_access_rows_are_met(rows):
    # met today, and listed as met: a cell that loses access shows up here and in the list
    for r in rows:
        if r.figure == "pin access":
            assert r.met, f"{r.subject}: {r.value} positions ({r.note})"


def test_not_met_rows_are_listed(rows):
    text = figures.not_met_list(rows)
    for r in figures.not_met(rows):
        assert f"{r.figure} | {r.subject}:" in text
    assert text.startswith(f"FIGURES NOT MET: {len(figures.not_met(rows))} of {len(rows)}")


def test_a_row_whose_measurement_is_missing_is_fatal(tmp_path):
    t = tmp_path / "targets.toml"
    t.write_text('[[figure]]\nname = "x"\nmeasure = "no_such_measure"\nbound = "<= 1"\n')
    with pytest.raises(figures.FigureError, match="no measure named 'no_such_measure'"):
        figures.measure(targets=t)


def test_a_row_whose_input_is_missing_is_fatal(tmp_path, monkeypatch):
    # the calibration row reads reports/calibration.md: without it the figure cannot be measured
    monkeypatch.setattr(figures, "REPORTS", tmp_path)
    t = tmp_path / "targets.toml"
    text = figures.TARGETS.read_text()
    t.write_text(text)
    with pytest.raises(figures.FigureError, match="calibration.md is missing"):
        figures.measure(targets=t)


def test_bad_bound_is_an_error(tmp_path):
    t = tmp_path / "targets.toml"
    t.write_text('[[figure]]\nname = "x"\nmeasure = "area_vs_kit"\nbound = "about 1"\n')
    with pytest.raises(figures.FigureError, match="bound 'about 1'"):
        figures.load_targets(t)


@pytest.mark.parametrize("value,bound,met", [(1.0, "<= 1.10", True), (1.2, "<= 1.10", False),
                                             (2, ">= 2", True), (1, ">= 2", False)])
def test_bound(value, bound, met):
    assert figures.Row("f", "s", value, bound).met is met


def test_a_skipped_or_xfailed_test_fails_the_session():
    env = dict(os.environ, **{PLANTED: "1"})
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        str(Path(ROOT) / "tests" / "cases" / "planted_skip.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert p.returncode == 1, p.stdout[-2000:]
    assert "skipped or xfailed: tests/cases/planted_skip.py::test_planted_skip" in p.stdout
    assert "test_planted_xfail" in p.stdout


def test_no_skip_in_the_tests():
    bad = []
    for f in (Path(ROOT) / "tests").glob("test_*.py"):
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if any(w in line for w in ("pytest.skip(", "mark.skip", "skipif", "mark.xfail", "importorskip")) \
                    and "any(w in line" not in line:
                bad.append(f"{f.name}:{i}: {line.strip()}")
    assert not bad, bad


def test_release_refuses_while_rows_are_not_met(tmp_path, monkeypatch):
    from secells.flow import release
    monkeypatch.setattr(release, "VERSION_FILE", tmp_path / "VERSION")
    monkeypatch.setattr(release, "CHANGELOG", tmp_path / "CHANGELOG.md")
    # this session's own record is written when it ends: stand in a finished one
    monkeypatch.setattr(figures, "CI_SESSION", tmp_path / "session.json")
    figures.session_record(600.0, 1000.0)
    bad = figures.not_met(figures.measure(per_run=True))
    if bad:
        with pytest.raises(release.ReleaseError, match="figures list is not empty") as e:
            release.release("9.9.9")
        assert f"{bad[0].figure} | {bad[0].subject}" in str(e.value)
        assert not (tmp_path / "VERSION").exists() and not (tmp_path / "CHANGELOG.md").exists()
    else:             # every figure met: the release goes through
        release.release("9.9.9")
        assert (tmp_path / "VERSION").read_text() == "9.9.9\n"


def test_release_writes_version_and_changelog_when_the_list_is_empty(tmp_path, monkeypatch):
    from secells.flow import release
    monkeypatch.setattr(release, "VERSION_FILE", tmp_path / "VERSION")
    monkeypatch.setattr(release, "CHANGELOG", tmp_path / "CHANGELOG.md")
    met = [figures.Row("f", "s", 1.0, "<= 2")]
    monkeypatch.setattr(figures, "measure", lambda per_run=False: met)
    release.release("1.2.3")
    assert (tmp_path / "VERSION").read_text() == "1.2.3\n"
    assert "## 1.2.3 (" in (tmp_path / "CHANGELOG.md").read_text()
    with pytest.raises(release.ReleaseError, match="not x.y.z"):
        release.release("1.2")
