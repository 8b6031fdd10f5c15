"""Parasitic-extracted netlist of a cell (Magic RC), built on demand."""
from __future__ import annotations

from pathlib import Path

from . import BUILD, build
from . import extract as magic_extract


def extract(cell: str) -> Path:
    """build/pex/<cell>/<cell>_rcx.spice, re-extracted when the GDS is newer."""
    gds = build.gds(cell)
    out = BUILD / "pex" / cell / f"{cell}_rcx.spice"
    if out.exists() and out.stat().st_mtime > gds.stat().st_mtime:
        return out
    return magic_extract.rc_netlist(gds, cell)
