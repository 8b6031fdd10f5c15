"""Every cell's Verilog model has a specify block and is accepted by Icarus and Verilator."""
import re
import subprocess

import pytest

from conftest import CELLS
from secells.draw import cells
from secells.tech import libread
from secells.views import specify


@pytest.mark.parametrize("cell", CELLS)
def test_model_compiles(cell, tmp_path):
    v = cells.info(cell).verilog
    text = v.read_text()
    assert re.search(r"\bspecify\b.*\bendspecify\b", text, re.S), f"{v}: no specify block"
    assert re.search(rf"\bmodule\s+{cell}\b", text), f"{v}: no module {cell}"
    iv = subprocess.run(["iverilog", "-o", str(tmp_path / "m.vvp"), str(v)], capture_output=True, text=True)
    assert iv.returncode == 0, iv.stderr
    # Verilator ignores specify timing (SPECIFYIGN) but must parse everything else cleanly.
    vl = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-SPECIFYIGN", "-Wno-LATCH",
                         "-Wno-DECLFILENAME", "--top-module", cell, str(v)], capture_output=True, text=True)
    assert vl.returncode == 0, vl.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_specify_timing_compiles(cell, tmp_path):
    """With -gspecify Icarus applies the specify numbers: they must parse as timing."""
    v = cells.info(cell).verilog
    iv = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "m.vvp"), str(v)],
                        capture_output=True, text=True)
    assert iv.returncode == 0, iv.stderr


def test_specify_numbers_follow_typical_liberty():
    """The committed models' specify numbers are the typical Liberty's (make rewrites them); a cell
    with no Liberty yet keeps provisional numbers and stands in the figures list ("views")."""
    assert specify.update(cells.characterized(), check=True) == []


def test_specify_numbers_catch_a_changed_liberty(tmp_path):
    """Negative control: a Liberty whose D->Q delay is halved makes the latch model stale."""
    text = specify.TYP_LIB.read_text()
    bad = tmp_path / "bad.lib"
    # halve every value of the first cell_rise table of sec_tglat_1
    start = text.index("cell (sec_tglat_1)")
    i = text.index("cell_rise", start)
    j = text.index(");", text.index("values", i))
    vals = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) / 2:.5f}", text[text.index("values", i):j])
    bad.write_text(text[:text.index("values", i)] + vals + text[j:])
    assert specify.update(["sec_tglat_1"], check=True, lib_path=bad) == ["sec_tglat_1"]


def test_specify_path_without_liberty_arc_is_an_error(tmp_path):
    text = cells.info("sec_tglat_1").verilog.read_text().replace("(D => Q)", "(D => GATE)", 1)
    with pytest.raises(specify.SpecifyError, match="D -> GATE has no Liberty arc"):
        specify.numbers("sec_tglat_1", text, libread.read(specify.TYP_LIB))
