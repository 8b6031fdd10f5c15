"""Where the library's sources and outputs lie; the bottom layer every module may import."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"              # every output that is never committed
CELLS_DIR = ROOT / "cells"          # one folder per cell: layout.py, <cell>.cdl, <cell>.v, cell.toml
LIB_DIR = ROOT / "lib"              # committed LEF and Liberty
REPORTS = ROOT / "reports"          # committed short reports
LIBRARY = "secells"
GDS_DIR = BUILD / "gds"


def gds_path(cell: str) -> Path:
    """build/gds/<cell>.gds, as Magic writes it (see secells.draw.gds)."""
    return GDS_DIR / f"{cell}.gds"


def rcx_path(cell: str) -> Path:
    """The cell's Magic RC-extracted netlist (see secells.netlist.pex)."""
    return BUILD / "pex" / cell / f"{cell}_rcx.spice"
