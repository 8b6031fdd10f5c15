"""LEF of our cells: read by OpenROAD, pins on their Metal1, and a moved pin is caught."""
import re

import pytest

from _cells import CELLS, _ensure_gds
from secells.tech import lefread
from secells.views import lef


@pytest.fixture(scope="module")
def lib_lef(tmp_path_factory):
    for c in CELLS:
        _ensure_gds(c)
    return lef.write_lef(CELLS, tmp_path_factory.mktemp("lef") / "secells.lef")


def test_openroad_reads(lib_lef):
    ok, log = lef.openroad_reads(lib_lef)
    print(log)
    assert ok, log
    for c in CELLS:
        w, h = lefread.cell_size(c, lib_lef)
        assert re.search(rf"^MASTER {c} {w:g} {h:g} site=CoreSite", log, re.M), log


def test_deterministic(lib_lef, tmp_path):
    again = lef.write_lef(CELLS, tmp_path / "again.lef")
    assert again.read_text() == lib_lef.read_text()


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_pins_on_metal1(lib_lef, cell):
    text = lib_lef.read_text()
    for pin, d in CELLS[cell].items():
        assert re.search(rf"PIN {pin}\n    DIRECTION {d.upper()} ;", text)
    assert "USE POWER" in text and "USE GROUND" in text and "SHAPE ABUTMENT" in text
    pins = lefread.parse_pins(lib_lef, cell)
    assert set(pins) == set(CELLS[cell]) | {"VDD", "VSS"}
    assert all(pins.values())
    assert lef.lef_mismatches(lib_lef, cell, _ensure_gds(cell)) == []


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_moved_pin_is_caught(lib_lef, cell, tmp_path):
    """Negative control: one pin RECT shifted by one Metal2 pitch leaves its shape."""
    text = lib_lef.read_text()
    pin = sorted(CELLS[cell])[0]
    start = text.index(f"MACRO {cell}\n")          # this cell's macro, not the first PIN of that name
    m = re.compile(rf"(  PIN {pin}\n.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", re.S).search(text, start)
    x1, y1, x2, y2 = map(float, m.groups()[1:])
    shift = 0.48
    moved = text[:m.start(2)] + f"{x1 + shift:.3f} {y1:.3f} {x2 + shift:.3f} {y2:.3f}" + text[m.end(5):]
    bad_lef = tmp_path / "moved.lef"
    bad_lef.write_text(moved)
    bad = lef.lef_mismatches(bad_lef, cell, _ensure_gds(cell))
    print(bad)
    assert not lef.lef_matches_layout(bad_lef, cell, _ensure_gds(cell))
    assert any(b.startswith(f"{pin}:") for b in bad)


@pytest.mark.parametrize("old,new", [
    ("      LAYER Metal1 ;", "      LAYER Metal9 ;"),      # a pin port on a layer the tech LEF lacks
    ("SITE CoreSite ;", "SITE NoSuchSite ;"),              # a site no LEF defines
    ("  SIZE ", "  SIZE BY "),                             # a syntax error
])
def test_openroad_rejects_broken_lef(lib_lef, tmp_path, old, new):
    """Negative controls for the OpenROAD check."""
    bad = tmp_path / "broken.lef"
    assert old in lib_lef.read_text()
    bad.write_text(lib_lef.read_text().replace(old, new, 1))
    ok, log = lef.openroad_reads(bad)
    print(log)
    assert not ok


def test_committed_lef_equals_regenerated(built, tmp_path):
    """lib/secells.lef is what the current layouts give, byte for byte."""
    from secells.paths import LIB_DIR
    fresh = lef.write_lef(CELLS, tmp_path / "secells.lef")
    assert fresh.read_text() == (LIB_DIR / "secells.lef").read_text(), \
        "lib/secells.lef is stale: run `make` and commit it"
