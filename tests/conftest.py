"""Shared fixtures: the library's cells, rebuilt from source once per test session.

Under pytest-xdist the controller rebuilds every GDS and extracted netlist before
the workers start, so no two workers write the same build file.
"""
import os
import resource
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secells.draw.gds import cell_gds  # noqa: E402
from secells.draw import cells  # noqa: E402
from secells.netlist import pex  # noqa: E402
from secells.flow import figures  # noqa: E402

CELLS = cells.names()
PLANTED = "SECELLS_PLANTED_SESSION"   # a sub-session that runs a planted test: no build, no figures


def pytest_report_header(config):
    return f"secells cells: {' '.join(CELLS)}"


def pytest_configure(config):
    if hasattr(config, "workerinput") or os.environ.get(PLANTED):   # a worker: the controller has built
        return
    figures.test_cpu_reset()
    for c in CELLS:
        cell_gds(c, force=True)
        pex.extract(c)


@pytest.fixture(scope="session")
def committed():
    """reports/qcrit.md as read_report's dict (test_qcrit and test_upset check against it)."""
    from secells.char import qcrit
    return qcrit.read_report(qcrit.REPORT.read_text())


@pytest.fixture(scope="session")
def built():
    """GDS of every cell (fresh: rebuilt by pytest_configure)."""
    return {c: cell_gds(c) for c in CELLS}


# ------------------------------------------------------------------ where the CPU goes
def _cpu() -> float:
    return sum(getattr(resource.getrusage(w), f) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for f in ("ru_utime", "ru_stime"))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """Each test's CPU (its process and the tools it ran, setup included) into build/ci/cpu/:
    the CI-time figure names the test files that cost most."""
    t0 = _cpu()
    yield
    if not os.environ.get(PLANTED):
        figures.test_cpu_record(item.nodeid, _cpu() - t0)


# ------------------------------------------------------------------ the session's end
# Nothing is skipped: a skipped or xfailed test fails the session.  The figures list (targets.toml)
# is measured once the session is over (its CI-time row needs the session's own timing) and its
# NOT MET rows are printed before pytest's summary line; a figure that cannot be measured fails.
_T0 = time.time()
_END: dict = {}


def _is_controller(config) -> bool:
    return not hasattr(config, "workerinput")


@pytest.hookimpl(trylast=True)
def pytest_sessionfinish(session, exitstatus):
    if not _is_controller(session.config):
        return
    rep = session.config.pluginmanager.get_plugin("terminalreporter")
    stats = rep.stats if rep else {}
    dodged = [r.nodeid for k in ("skipped", "xfailed", "xpassed") for r in stats.get(k, [])]
    if dodged:
        _END["dodged"] = dodged
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
    if session.config.getoption("collectonly") or os.environ.get(PLANTED):
        return
    figures.session_record(time.time() - _T0, _cpu())
    try:
        rows = figures.measure(per_run=True)
        _END["figures"] = figures.not_met_list(rows)
        figures.REPORT.write_text(figures.report([r for r in rows if r.figure not in figures._per_run_names()]))
    except figures.FigureError as e:
        _END["figures"] = f"FIGURES BROKEN: {e}"
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if not _is_controller(config):
        return
    if "dodged" in _END:
        terminalreporter.write_sep("=", "nothing may be skipped", red=True)
        for n in _END["dodged"]:
            terminalreporter.write_line(f"skipped or xfailed: {n}")
    if "figures" in _END:
        terminalreporter.write_sep("=", "figures list (targets.toml)")
        terminalreporter.write_line(_END["figures"])
