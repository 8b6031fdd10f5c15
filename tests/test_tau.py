"""Lab 3: extracted tau of the delay elements grows with length; a bypassed element is caught."""
import re

import pytest

from secells.paths import BUILD
from secells.char import tau

CORNERS = ["typ", "slow"]
TOLERANCE = 0.15           # the Lab 3 check: tau within +-15 % of the reference's


def tau_ok(measured: tau.Tau, reference: tau.Tau) -> bool:
    return abs(measured.mean - reference.mean) <= TOLERANCE * reference.mean


@pytest.mark.parametrize("corner", CORNERS)
def test_tau_grows_with_length(built, corner):
    taus = [tau.measure(c, corner) for c in tau.DELAY_CELLS]
    for name, t in zip(tau.DELAY_CELLS, taus):
        print(f"{name} {corner}: rise {t.rise * 1e12:.1f} fall {t.fall * 1e12:.1f} ps")
    for a, b in zip(taus, taus[1:]):
        assert b.rise > a.rise and b.fall > a.fall
        # two more stages add a clearly visible delay, not noise
        assert b.mean - a.mean > 0.1 * a.mean


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_report_is_current(built, corner):
    """reports/tau.md states what the cells measure now (within 2 %)."""
    text = tau.REPORT.read_text()
    col = {"typ": 4, "slow": 8}[corner]     # mean column
    for cell in tau.DELAY_CELLS:
        row = re.search(rf"^\| {cell} \|(.*)$", text, re.M)
        assert row, f"{tau.REPORT}: no row for {cell}"
        stated = float(row.group(0).strip("|").split("|")[col]) * 1e-12
        got = tau.measure(cell, corner, tag="_report").mean
        assert abs(got - stated) <= 0.02 * stated, (cell, corner, got, stated)


def test_bypassed_delay_element_is_caught(built):
    """Negative control: sec_dly10_1 with its chain bypassed (A wired to X) fails the +-15 % check."""
    cell = "sec_dly10_1"
    reference = tau.measure(cell, "typ", tag="_ref")
    assert tau_ok(reference, reference)
    net = tau.bypassed_netlist(cell, BUILD / "damage" / cell / "bypassed" / f"{cell}_rcx.spice")
    bypassed = tau.measure(cell, "typ", netlist=net, tag="_bypassed")
    print(f"reference {reference.mean * 1e12:.1f} ps, bypassed {bypassed.mean * 1e12:.1f} ps")
    assert bypassed.mean < 0.2 * reference.mean
    assert not tau_ok(bypassed, reference)
