"""The glitch proof of the clock cells on their extracted netlists at typ and slow, with the kit's plain
mux as the negative control (secells/check/glitch.py, reports/glitch.md)."""
import pytest

from secells.check import glitch

pytestmark = pytest.mark.xdist_group("glitch")


@pytest.fixture(scope="module")
def proof(built):
    return glitch.run_all()


def test_every_clock_cell_has_a_proof():
    assert set(glitch.proof_cells()) == {"sec_ckmux2_1", "sec_ckgate_1"}


def test_ours_are_glitch_free(proof):
    """No glitch at any legal phase and the new clock taken in the end; how soon it is taken (within
    three of its cycles) is a figure in the figures list."""
    for s in proof["ours"]:
        assert len(s.legal) >= glitch.PHASES, (s.cell, s.corner, s.direction, len(s.legal))
        bad = [p for p in s.legal if p.glitch or p.follow_cycles == float("inf")]
        assert not bad, (s.cell, s.corner, s.scenario, s.direction, bad[:3])
        assert s.glitch_free


def test_shortest_pulse_is_a_half_period(proof):
    for s in proof["ours"]:
        shortest = min(min(p.shortest_high, p.shortest_low) for p in s.legal)
        assert shortest >= glitch.SHORT * min(s.half_periods), (s.cell, s.corner, shortest)


def test_the_kit_mux_glitches(proof):
    """Negative control: the same sweep on the kit's plain sg13g2_mux2_1 shows glitches in every sweep."""
    kit = [s for s in proof["kit"] if s.cell == "sg13g2_mux2_1"]
    assert len(kit) == 2 * len(glitch.MUX_SCENARIOS) * len(glitch.CORNER_NAMES)
    for s in kit:
        assert s.glitches > 0, (s.corner, s.scenario, s.direction)


def test_committed_report_is_current(proof):
    assert glitch.REPORT.read_text() == glitch.report(proof), "reports/glitch.md is stale: run `make`"
