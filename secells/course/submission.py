"""A student's submission as a GDS: Magic runs Tcl and .mag inside a sandbox; the GDS is then only data."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from secells.draw import magic
from secells.course import sandbox


class GradeError(Exception):
    """A submission the grader cannot take: the message is for the student."""


_STRIP = re.compile(r"^\s*(quit|exit|gds\s+write)\b.*$", re.M)
MAX_BYTES = 20 * 2**20          # no lab cell needs more


def _fresh(folder: Path) -> Path:
    """An empty folder (a previous run's files removed)."""
    if folder.is_symlink() or folder.is_file():
        folder.unlink()
    elif folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder.resolve()


def to_gds(submission: Path, work: Path, limits: sandbox.Limits = sandbox.Limits()) -> Path:
    """The submission as a GDS in `work`; GradeError if impossible.

    Tcl and .mag run in Magic inside a sandbox (secells.course.sandbox) whose only writable
    folder is work/sandbox, emptied first; the GDS Magic writes there is copied out as data."""
    submission = Path(submission)
    name = submission.name
    if not submission.exists():
        raise GradeError(f"{submission}: no such file (give a Magic .tcl script, a .mag or a .gds)")
    if submission.is_dir():
        raise GradeError(f"{submission}: is a folder, not a .tcl, .mag or .gds file")
    ext = submission.suffix.lower()
    if ext not in (".gds", ".gds2", ".gdsii", ".tcl", ".mag"):
        raise GradeError(f"{submission}: '{ext or 'no extension'}' is not a file the grader takes "
                         "(a Magic .tcl script, a .mag or a .gds)")
    size = submission.stat().st_size
    if size == 0:
        raise GradeError(f"{name}: the file is empty")
    if size > MAX_BYTES:
        raise GradeError(f"{name}: {size / 2**20:.0f} MB is far more than a lab cell needs "
                         f"(at most {MAX_BYTES // 2**20} MB)")
    work.mkdir(parents=True, exist_ok=True)
    out = (work / "submission.gds").resolve()
    out.unlink(missing_ok=True)
    if ext in (".gds", ".gds2", ".gdsii"):
        shutil.copyfile(submission, out)
        return out
    box = _fresh(work / "sandbox")
    made = box / "submission.gds"
    if ext == ".tcl":
        text = _STRIP.sub("", submission.read_text(errors="replace"))
        script = box / "submission.tcl"
        script.write_text(text + f"\ngds write {{{made}}}\n")
    else:
        # the .mag and the .mag files beside it (its subcells) are copied into the sandbox.
        # Magic 8.3.629 saves mask hints empty and then complains about them on load:
        # drop those lines (the cell's own pSD is then Magic's default).
        mags = box / "mag"
        mags.mkdir()
        for m in [submission, *sorted(submission.parent.glob("*.mag"))]:
            if m.is_file() and not (mags / m.name).exists() and m.stat().st_size <= MAX_BYTES:
                (mags / m.name).write_text(re.sub(r"(?m)^string MASKHINTS_\w+\s*\n", "",
                                                  m.read_text(errors="replace")))
        script = box / "submission_mag.tcl"
        script.write_text(f"drc off\naddpath {{{mags}}}\n"
                          f"load {{{mags / submission.stem}}} -silent\ngds write {{{made}}}\n")
    wrapper = magic.wrap_script(script, box)
    res = sandbox.run(magic.argv(wrapper), box, limits)
    log = res.log
    (work / "magic.log").write_text(log)
    if res.timed_out:
        raise GradeError(f"{name}: Magic had not finished after {limits.seconds:g} s and was stopped "
                         "(does the script loop forever?)")
    if res.out_of_memory:
        raise GradeError(f"{name}: the script needed more than the {limits.memory_mb} MB memory limit "
                         "and was stopped")
    ro = re.search(r"(?im)^.*read-only file system.*$", log)
    if ro:
        raise GradeError(f"{name}: the script tried to write outside its own folder "
                         f"({ro.group(0).strip().replace('SECELLS-TCL-ERROR: ', '')[:160]}); "
                         "a submission may only draw its cell")
    missing = re.findall(r"(?im)^.*?(?:cell|file)\s+(\S+?)(?:\.mag)?\s+couldn't be (?:read|found)", log)
    if ext == ".mag" and missing:
        subs = sorted({Path(m).name for m in missing} - {submission.stem})
        if subs:
            raise GradeError(f"{name}: uses subcell(s) {', '.join(subs)}, which are not among the .mag "
                             f"files beside it (submit them together, or flatten the cell)")
    if res.signal:
        raise GradeError(f"{name}: Magic crashed on it (signal {res.signal})")
    try:
        magic.check_log(log, script)
    except magic.MagicError as e:
        msg = str(e).replace(str(script), name)
        raise GradeError(f"Magic rejected {name}: {msg.split(': ', 1)[-1]}") from None
    if made.is_symlink() or not made.is_file():
        raise GradeError(f"{name}: Magic ran it but no cell came out "
                         "(does the script draw a cell with 'load NAME' and paint into it?)")
    shutil.copyfile(made, out)
    return out


def gds_cells(gds: Path, label: str | None = None) -> tuple[list[str], list[str]]:
    """(top cells, all cells) of a GDS; GradeError for a file KLayout cannot read."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        why = re.sub(r",? in file: .*$", "", str(e).splitlines()[0]).replace(" in Layout.read", "")
        raise GradeError(f"{label or gds.name}: not a readable GDS, truncated or damaged ({why[:200]})") from None
    return [c.name for c in ly.top_cells()], [c.name for c in ly.each_cell()]
