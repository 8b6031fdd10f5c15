"""Build every cell and view: layout -> GDS -> LEF -> tau report -> Liberty -> Verilog specify numbers -> datasheets
-> the glitch proof, the pulse experiment, the capstone report and the critical charges -> the figures list (reports/figures.md).

    python3 -m secells.flow.build [cells...]       # GDS (Magic), LEF, Liberty, reports
    python3 -m secells.flow.build --gds-only [cells...]
"""
from __future__ import annotations

import argparse
import sys

from secells.paths import LIB_DIR
from secells.draw import cells
from secells.draw.gds import cell_gds


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds-only", action="store_true")
    args = ap.parse_args(argv)
    names = args.cells or cells.names()
    for n in names:
        print(f"GDS  {cell_gds(n, force=True)}")
    if args.gds_only:
        return 0
    from secells.char import tau
    from secells.views import datasheet, lef, liberty, specify
    LIB_DIR.mkdir(exist_ok=True)
    lef.write_lef({n: cells.info(n).pins for n in names}, LIB_DIR / "secells.lef")
    print(f"LEF  {LIB_DIR / 'secells.lef'}")
    tau.main([])
    timed = [n for n in names if n in cells.characterized()]     # the rest: [views] liberty = false
    liberty.write_lib_files(timed)
    print("Liberty written")
    specify.update(timed)       # the models' specify numbers follow the typical Liberty
    datasheet.main(["--cells", *timed])
    from secells.char import capstone, pulse, qcrit
    from secells.check import glitch
    glitch.main([])             # reports/glitch.md: the clock cells' proof
    pulse.main([])              # reports/pulse.md: the paper's experiment on the capstone
    capstone.main([])           # reports/capstone.md: beside sg13g2_dfrbp_1
    qcrit.main([])              # reports/qcrit.md: critical charge of every storage node
    from secells.flow import figures
    return figures.main([])     # reports/figures.md and the rows not met


if __name__ == "__main__":
    sys.exit(main())
