"""Parasitic-extracted netlist of a cell (Magic RC), built on demand."""
from __future__ import annotations

from pathlib import Path

from secells.paths import rcx_path
from secells.draw.gds import cell_gds
from secells.netlist import extract as magic_extract


def extract(cell: str) -> Path:
    """build/pex/<cell>/<cell>_rcx.spice, re-extracted when the GDS is newer."""
    import fcntl
    gds = cell_gds(cell)
    out = rcx_path(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    # one extraction per cell at a time: Magic's .ext files in the work folder are shared
    with open(out.parent / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if out.exists() and out.stat().st_mtime > gds.stat().st_mtime:
            return out
        return magic_extract.rc_netlist(gds, cell)
