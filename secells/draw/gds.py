"""A cell's GDS, drawn by Magic from its layout.py: build/gds/<cell>.gds (rebuilt when sources change)."""
from __future__ import annotations

from pathlib import Path

from secells.draw import cells, magic
from secells.paths import BUILD, ROOT


def cell_gds(name: str, force: bool = False) -> Path:
    """build/gds/<cell>.gds, drawn by Magic from the cell's layout.py (rebuilt when sources change)."""
    import fcntl
    info = cells.info(name)
    out = info.gds
    sources = [info.folder / "layout.py", *(ROOT / "secells").glob("[dt]*/*.py")]   # draw/ and tech/
    out.parent.mkdir(parents=True, exist_ok=True)
    # one writer per cell: parallel test workers wait for the build instead of racing Magic
    with open(out.parent / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not force and out.exists() and out.stat().st_mtime > max(s.stat().st_mtime for s in sources):
            return out
        out = magic.write_gds(info.build_layout(), BUILD)
        check_pins(out, name, list(info.pins) + ["VDD", "VSS"])
        return out


def gds_labels(gds: Path, top: str) -> set[str]:
    """Pin labels (Metal1 text, 8/25) in a GDS's top cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise cells.CellError(f"{gds}: no cell named {top} (cells: {', '.join(c.name for c in ly.each_cell())})")
    li = ly.find_layer(8, 25)
    return {s.text_string for s in cell.shapes(li).each() if s.is_text()} if li is not None else set()


def check_pins(gds: Path, top: str, pins: list[str]) -> None:
    """Every pin of the pin plan is labelled in the layout."""
    missing = sorted(set(pins) - gds_labels(gds, top))
    if missing:
        raise cells.CellError(f"{gds}: pin(s) {', '.join(missing)} of the pin plan are missing from the layout")


