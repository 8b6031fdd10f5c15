"""A student's submission as a GDS (Magic runs Tcl and .mag), and its cell frame checked against the row template."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from secells.draw import magic
from secells.tech.template import template


class GradeError(Exception):
    """A submission the grader cannot take: the message is for the student."""


# ------------------------------------------------------------------ the lab's plan


_STRIP = re.compile(r"^\s*(quit|exit|gds\s+write)\b.*$", re.M)


def to_gds(submission: Path, work: Path) -> Path:
    """The submission as a GDS in `work` (Magic runs for Tcl and .mag); GradeError if impossible."""
    submission = Path(submission)
    if not submission.exists():
        raise GradeError(f"{submission}: no such file (give a Magic .tcl script, a .mag or a .gds)")
    if submission.is_dir():
        raise GradeError(f"{submission}: is a folder, not a .tcl, .mag or .gds file")
    work.mkdir(parents=True, exist_ok=True)
    out = (work / "submission.gds").resolve()
    if out.exists():
        out.unlink()
    ext = submission.suffix.lower()
    if ext in (".gds", ".gds2", ".gdsii"):
        shutil.copy(submission, out)
        return out
    if ext == ".tcl":
        text = _STRIP.sub("", submission.read_text(errors="replace"))
        script = work / "submission.tcl"
        script.write_text(text + f"\ngds write {{{out}}}\n")
    elif ext == ".mag":
        # Magic 8.3.629 saves mask hints empty and then complains about them on load:
        # drop those lines from a copy (the cell's own pSD is then Magic's default).
        mag = work / "mag" / submission.name
        mag.parent.mkdir(exist_ok=True)
        mag.write_text(re.sub(r"(?m)^string MASKHINTS_\w+\s*\n", "",
                              submission.read_text(errors="replace")))
        script = work / "submission_mag.tcl"
        script.write_text(f"drc off\naddpath {{{submission.resolve().parent}}}\n"
                          f"load {{{mag.with_suffix('')}}} -silent\ngds write {{{out}}}\n")
    else:
        raise GradeError(f"{submission}: '{ext or 'no extension'}' is not a file the grader takes "
                         "(a Magic .tcl script, a .mag or a .gds)")
    try:
        magic.run_script(script, work)
    except magic.MagicError as e:
        msg = str(e).replace(str(script), submission.name)
        raise GradeError(f"Magic rejected {submission.name}: {msg.split(': ', 1)[-1]}") from None
    if not out.exists():
        raise GradeError(f"{submission.name}: Magic ran it but no cell came out "
                         "(does the script draw a cell with 'load NAME' and paint into it?)")
    return out


def gds_cells(gds: Path) -> tuple[list[str], list[str]]:
    """(top cells, all cells) of a GDS; GradeError for a file KLayout cannot read."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise GradeError(f"{gds.name}: not a readable GDS ({str(e).splitlines()[0]})") from None
    return [c.name for c in ly.top_cells()], [c.name for c in ly.each_cell()]


def _boundary(gds: Path, top: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    li = ly.find_layer(189, 4)
    reg = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
    m1 = kdb.Region(cell.begin_shapes_rec(ly.find_layer(8, 0))) if ly.find_layer(8, 0) is not None \
        else kdb.Region()
    return ly.dbu, reg.merged(), m1.merged()   # merged(): a copy that outlives the Layout


def check_template(gds: Path, top: str) -> tuple[bool, list[str], tuple[float, float]]:
    """(ok, problems, (width, height)) of the cell frame."""
    import klayout.db as kdb
    t = template()
    dbu, bnd, m1 = _boundary(gds, top)
    if bnd.is_empty():
        return False, ["no cell boundary (layer 189/4): set it with "
                       "'property FIXED_BBOX [box values]' on the box 0 0 W 3.78um"], (0.0, 0.0)
    b = bnd.bbox()
    x1, y1, x2, y2 = (round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
    w, h = round(x2 - x1, 3), round(y2 - y1, 3)
    bad = []
    if (x1, y1) != (0, 0):
        bad.append(f"the boundary starts at ({x1:g}, {y1:g}); it must start at (0, 0)")
    if abs(h - t.row_height) > 1e-6:
        bad.append(f"the cell is {h:g} um high, off the row height: a row cell is {t.row_height:g} um")
    sites = w / t.site_width
    if abs(sites - round(sites)) > 1e-6 or w <= 0:
        bad.append(f"the cell is {w:g} um wide, {sites:.3f} sites: not a multiple of the "
                   f"{t.site_width:g} um site (try {max(1, round(sites)) * t.site_width:g} um)")
    u = lambda v: int(round(v / dbu))
    for rail, yc in (("VSS", 0.0), ("VDD", t.row_height)):
        want = kdb.Region(kdb.Box(u(x1), u(yc - t.rail_half), u(x2), u(yc + t.rail_half)))
        if not (want - m1).is_empty():
            bad.append(f"the {rail} rail does not cover y {yc - t.rail_half:g}..{yc + t.rail_half:g} um "
                       f"across the whole cell in Metal1")
    return not bad, bad, (w, h)
