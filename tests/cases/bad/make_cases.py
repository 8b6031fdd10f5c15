"""Write the GDS and .mag cases of the bad-input corpus from the reference cells into build/cases/bad/
(GDS and .mag are never committed; tests/test_bad_corpus.py runs this first, or: python3 tests/cases/bad/make_cases.py).

The .tcl cases beside this file are written by hand.  expect.toml says what each case must give.
"""
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from secells.draw.gds import cell_gds  # noqa: E402
from secells.paths import BUILD  # noqa: E402

HERE = BUILD / "cases" / "bad"
# a Magic cell that uses a subcell no .mag beside it defines
MISSING_SUBCELL_MAG = """magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 -44 768 44
rect 0 712 768 800
use sec_keeper_1 keeper0
timestamp 1700000000
transform 1 0 192 0 1 0
box 0 0 384 756
<< properties >>
string FIXED_BBOX 0 0 768 756
<< end >>
"""


def load(cell):
    ly = kdb.Layout()
    ly.read(str(cell_gds(cell)))
    c = ly.cell(cell)
    c.flatten(True)
    return ly, c


def um(ly, v):
    return int(round(v / ly.dbu))


def truncated():
    data = cell_gds("sec_tglat_1").read_bytes()
    (HERE / "truncated.gds").write_bytes(data[: len(data) * 6 // 10])


def two_tops():
    ly, c = load("sec_tglat_1")
    other = ly.create_cell("sec_scratch")
    other.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(HERE / "two_tops.gds"))


def unknown_layers():
    ly, c = load("sec_tglat_1")
    c.shapes(ly.layer(250, 0)).insert(kdb.Box(0, 0, 2000, 1000))
    c.shapes(ly.layer(1000, 7)).insert(kdb.Box(0, 1000, 2000, 2000))
    ly.write(str(HERE / "unknown_layers.gds"))


def stretched(extra=2.4):
    """sec_celem_1 with its rails, wells and ties run `extra` um past the right edge of its outline."""
    ly, c = load("sec_celem_1")
    w = c.bbox_per_layer(ly.find_layer(189, 4)).right
    e = um(ly, extra)
    for ld in ((8, 0), (8, 2), (1, 0), (14, 0), (31, 0), (6, 0)):
        li = ly.find_layer(*ld)
        reg = kdb.Region(c.shapes(li)).merged()
        add = kdb.Region()
        for poly in reg.each():
            b = poly.bbox()
            on_edge = b.bottom < 0 or b.top > um(ly, 3.78) or ld == (31, 0)
            if ld == (6, 0) and on_edge and b.right > w - um(ly, 0.48):   # the last tie cuts, repeated
                for k in range(1, round(extra / 0.48) + 1):
                    add.insert(b.moved(k * um(ly, 0.48), 0))
            elif ld != (6, 0) and on_edge and b.right >= w:
                add.insert(kdb.Box(b.right - 1, b.bottom, b.right + e, b.top))
        c.shapes(li).insert(add)
    ly.write(str(HERE / "stretched.gds"))


def mirrored():
    """sec_celem_1 drawn upside down (mirrored about the x axis, back onto its boundary)."""
    ly, c = load("sec_celem_1")
    c.transform(kdb.Trans(kdb.Trans.M0, 0, um(ly, 3.78)))
    ly.write(str(HERE / "mirrored.gds"))


def missing_subcell():
    (HERE / "missing_subcell").mkdir(exist_ok=True)
    (HERE / "missing_subcell" / "sec_celem_1.mag").write_text(MISSING_SUBCELL_MAG)


def write_all() -> Path:
    HERE.mkdir(parents=True, exist_ok=True)
    for f in (truncated, two_tops, unknown_layers, stretched, mirrored, missing_subcell):
        f()
    return HERE


if __name__ == "__main__":
    print(write_all())
