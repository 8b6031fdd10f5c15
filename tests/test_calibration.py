"""The characterizer reproduces the kit's own Liberty on the kit's own cells.

`make calibrate` (SECELLS_FULL_CALIBRATION=1) runs the whole calibration behind
reports/calibration.md: kit sg13g2_inv_1, sg13g2_dlhq_1, sg13g2_dfrbp_1 at typ and slow.
Every landing (make test) re-runs the part that fits CI's budget on 2 cores: inv_1 at
typ and slow and the latch dlhq_1 at typ (a combinational and a sequential cell);
the flip-flop runs take most of the full calibration's time."""
import os

import numpy as np
import pytest

from secells.char import calibrate
from secells.char.characterize import characterize
from secells.char.spec import load_cell

pytestmark = pytest.mark.xdist_group("calibration")

FULL = os.environ.get("SECELLS_FULL_CALIBRATION") == "1"
CASES = ([(c, k) for k in calibrate.CAL_CORNERS for c in calibrate.CAL_CELLS] if FULL else
         [("sg13g2_inv_1", "typ"), ("sg13g2_inv_1", "slow"), ("sg13g2_dlhq_1", "typ")])
CORNERS = sorted({k for _, k in CASES})
SEQ_CORNERS = sorted({k for c, k in CASES if c != "sg13g2_inv_1"})


@pytest.fixture(scope="module")
def rows():
    out = {}
    for cell, corner in CASES:
        res = characterize(load_cell(cell), corner)
        out[(cell, corner)] = calibrate.compare(cell, corner, res)
    return out


def _median(rows, corner, q):
    vals, ns = [], []
    for (cell, k), rs in rows.items():
        if k != corner:
            continue
        for r in rs:
            if r["q"] == q and r["n"]:
                vals.append(r["med"])
                ns.append(r["n"])
    return float(np.median(np.repeat(vals, ns)))


@pytest.mark.parametrize("corner", CORNERS)
def test_median_delay_within_5_percent(rows, corner):
    assert abs(_median(rows, corner, "delay")) <= calibrate.DELAY_LIMIT


@pytest.mark.parametrize("corner", CORNERS)
def test_median_transition_within_5_percent(rows, corner):
    assert abs(_median(rows, corner, "transition")) <= 0.05


@pytest.mark.parametrize("corner", SEQ_CORNERS)
def test_setup_hold_close_to_kit(rows, corner):
    # absolute ps: the medians of setup and hold within 25 ps of the kit's
    for q in ("setup", "hold"):
        assert abs(_median(rows, corner, q)) <= 25.0, q


def test_every_kit_arc_found(rows):
    for (cell, corner), rs in rows.items():
        missing = [r["table"] for r in rs if r["note"] == "not in kit"]
        assert not missing, (cell, corner, missing)


def test_report_is_current():
    text = (calibrate.REPORTS / "calibration.md").read_text()
    assert "Median delay difference within 5 %" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_pin_capacitance_within_10_percent(rows, corner):
    """The pin charge is integrated over the input transition only, as the kit's figures are:
    on the kit inverter (one gate, no state to choose) ours must agree within 10 %."""
    rs = [r for r in rows[("sg13g2_inv_1", corner)] if r["q"] == "pin capacitance"]
    assert len(rs) == 2
    for r in rs:
        assert abs(r["med"]) <= 0.10, (r["table"], r["med"])
