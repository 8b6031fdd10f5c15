"""Parasitic-extracted netlist of a cell (Magic RC), built on demand."""
from __future__ import annotations

import hashlib
import os
import re
import tempfile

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


def canonical_netlist(text: str) -> str:
    """The extracted netlist with its elements in a canonical order and names.

    Magic writes the same extraction with its coupling capacitors in a different order
    (and so numbering) from run to run; electrically identical, but ngspice's results
    then differ in the last digits, and the Liberty file is no longer reproducible byte
    for byte.  Two-terminal R/C elements get their nodes sorted; elements are sorted and
    renumbered per type."""
    text = re.sub(r"\n\+", " ", text)
    out, elems, inside = [], [], False
    for line in text.splitlines():
        ls = line.strip()
        if not ls or ls.startswith("*"):
            continue
        low = ls.lower()
        if low.startswith(".subckt"):
            inside = True
            out.append(ls)
            continue
        if low.startswith(".ends"):
            kinds = {}
            for typ, rest in sorted(elems):
                kinds[typ] = kinds.get(typ, 0) + 1
                out.append(f"{typ}{kinds[typ]} {rest}")
            out.append(ls)
            elems, inside = [], False
            continue
        if inside and ls[0].upper() in "RCX":
            f = ls.split()
            typ = f[0][0].upper()
            if typ in "RC" and len(f) >= 4:
                a, b = sorted(f[1:3])
                rest = " ".join([a, b] + f[3:])
            else:
                rest = " ".join(f[1:])
            elems.append((typ, rest))
        else:
            out.append(ls)
    return "\n".join(out) + "\n"


def canonical_copy(netlist: Path, folder: Path, stem: str) -> Path:
    """A canonical copy of an extracted netlist in `folder`, named by its content.

    A grader's student netlist and the reference never share a file; concurrent writers
    (threads of one process, or several processes) each write a file of their own and rename it."""
    text = canonical_netlist(Path(netlist).read_text())
    out = Path(folder) / f"{stem}_{hashlib.sha1(text.encode()).hexdigest()[:12]}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists():
        fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", suffix=".tmp", dir=out.parent)
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, out)
    return out
