"""Build every cell and view: layout -> GDS -> LEF -> Liberty -> reports.

    python3 -m secells.build [cells...]       # GDS (Magic), LEF, Liberty, reports
    python3 -m secells.build --gds-only [cells...]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import BUILD, LIB_DIR, cells, magic


def gds(name: str, force: bool = False) -> Path:
    """build/gds/<cell>.gds, drawn by Magic from the cell's layout.py (rebuilt when sources change)."""
    info = cells.info(name)
    out = info.gds
    sources = [info.folder / "layout.py", *Path(__file__).parent.glob("*.py")]
    if not force and out.exists() and out.stat().st_mtime > max(s.stat().st_mtime for s in sources):
        return out
    return magic.write_gds(info.build_layout(), BUILD)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds-only", action="store_true")
    args = ap.parse_args(argv)
    names = args.cells or cells.names()
    for n in names:
        print(f"GDS  {gds(n, force=True)}")
    if args.gds_only:
        return 0
    from . import lef
    LIB_DIR.mkdir(exist_ok=True)
    lef.write_lef({n: cells.info(n).pins for n in names}, LIB_DIR / "secells.lef")
    print(f"LEF  {LIB_DIR / 'secells.lef'}")
    try:
        from . import characterize
    except ImportError as e:    # characterizer not landed yet
        print(f"Liberty skipped: {e}")
        return 0
    characterize.write_library(names)
    print("Liberty written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
