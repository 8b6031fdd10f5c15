"""Shared fixtures: the library's cells, built from source once per session."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secells import build, cells  # noqa: E402

CELLS = cells.names()


def pytest_report_header(config):
    return f"secells cells: {' '.join(CELLS)}"


@pytest.fixture(scope="session")
def built():
    """Build every cell's GDS from its layout.py (Magic) once per session."""
    return {c: build.gds(c, force=True) for c in CELLS}
