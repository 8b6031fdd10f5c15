"""Shared fixtures: the library's cells, rebuilt from source once per test session.

Under pytest-xdist the controller rebuilds every GDS and extracted netlist before
the workers start, so no two workers write the same build file.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secells.draw.gds import cell_gds  # noqa: E402
from secells.draw import cells  # noqa: E402
from secells.netlist import pex  # noqa: E402

CELLS = cells.names()


def pytest_report_header(config):
    return f"secells cells: {' '.join(CELLS)}"


def pytest_configure(config):
    if hasattr(config, "workerinput"):     # an xdist worker: the controller has built
        return
    for c in CELLS:
        cell_gds(c, force=True)
        pex.extract(c)


@pytest.fixture(scope="session")
def built():
    """GDS of every cell (fresh: rebuilt by pytest_configure)."""
    return {c: cell_gds(c) for c in CELLS}
