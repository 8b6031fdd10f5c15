"""`make dist`: the library as users take it, laid out like the kit's libs.ref/sg13g2_stdcell/.

    build/dist/secells/lef/secells.lef                 the committed LEF (the source of truth)
    build/dist/secells/lib/secells_<corner>.lib        the committed Liberty files
    build/dist/secells/gds/secells.gds                 every cell's GDS in one file
    build/dist/secells/cdl/secells.cdl                 the hand-written schematics
    build/dist/secells/spice/secells.spice             the same in the kit's spice form (XM devices)
    build/dist/secells/verilog/secells.v               the Verilog models
    build/dist/secells/doc/<cell>.md, <cell>.png       the datasheets

A block's flow takes these files unchanged (blocks/reg4/config.mk).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

from secells.draw import cells
from secells.draw.gds import cell_gds
from secells.netlist import cdl
from secells.paths import BUILD, LIB_DIR, LIBRARY
from secells.tech.corners import CORNERS, lib_path

DIST = BUILD / "dist" / LIBRARY


def merged_gds(names: list[str], out: Path) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    for n in names:
        ly.read(str(cell_gds(n)))          # one top cell each; names are unique
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


def build(out: Path = DIST) -> Path:
    names = cells.names()
    for d in ("lef", "lib", "gds", "cdl", "spice", "verilog", "doc"):
        (out / d).mkdir(parents=True, exist_ok=True)
    shutil.copy(LIB_DIR / f"{LIBRARY}.lef", out / "lef" / f"{LIBRARY}.lef")
    for k in CORNERS:
        shutil.copy(lib_path(k), out / "lib" / lib_path(k).name)
    merged_gds(names, out / "gds" / f"{LIBRARY}.gds")
    head = f"* {LIBRARY}: hand-written schematics of every cell\n"
    (out / "cdl" / f"{LIBRARY}.cdl").write_text(
        head + "\n".join(cells.info(n).cdl.read_text() for n in names))
    (out / "spice" / f"{LIBRARY}.spice").write_text(
        head + "\n".join(cdl.to_spice(cdl.parse(cells.info(n).cdl)) for n in names))
    (out / "verilog" / f"{LIBRARY}.v").write_text(
        f"// {LIBRARY}: the Verilog models of every cell\n" + "\n".join(cells.info(n).verilog.read_text()
                                                                   for n in names))
    for n in names:
        for f in (cells.info(n).folder / "datasheet.md", cells.info(n).folder / f"{n}.png"):
            if f.exists():
                shutil.copy(f, out / "doc" / (f"{n}.md" if f.suffix == ".md" else f.name))
    return out


def main(argv=None) -> int:
    print(build())
    return 0


if __name__ == "__main__":
    sys.exit(main())
