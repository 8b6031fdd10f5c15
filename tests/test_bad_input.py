"""Bad input stops with a message naming the file and the problem, never a traceback."""
from pathlib import Path

import pytest

from secells.paths import BUILD
from secells.draw.gds import check_pins
from secells.netlist import cdl
from secells.draw import cells, magic

CASES = Path(__file__).parent / "cases"


def test_malformed_cdl_names_file_and_line():
    with pytest.raises(cdl.CdlError) as e:
        cdl.parse(CASES / "malformed.cdl")
    assert "malformed.cdl:3" in str(e.value) and "d g s b model" in str(e.value)


def test_missing_cdl_file():
    with pytest.raises(cdl.CdlError, match="no such CDL file"):
        cdl.parse(CASES / "nope.cdl")


def test_tcl_magic_rejects_names_script():
    with pytest.raises(magic.MagicError) as e:
        magic.run_script(CASES / "rejected.tcl", BUILD / "bad" / "tcl")
    assert "rejected.tcl" in str(e.value)


def test_pin_missing_from_layout(built):
    plan = cdl.parse(CASES / "missing_pin.cdl")
    with pytest.raises(cells.CellError) as e:
        check_pins(built["sec_tglat_1"], "sec_tglat_1", plan.ports)
    assert "EN" in str(e.value) and "missing from the layout" in str(e.value)


def test_unknown_cell():
    with pytest.raises(cells.CellError, match="no such cell metadata"):
        cells.info("sec_nothing_1")
