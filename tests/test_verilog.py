"""Every cell's Verilog model has a specify block and is accepted by Icarus and Verilator."""
import re
import subprocess

import pytest

from conftest import CELLS
from secells import cells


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
