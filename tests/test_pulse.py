"""The paper's pulse experiment on the extracted capstone flip-flops at typ and slow
(secells/char/pulse.py, reports/pulse.md): no silent point in a PFF, every pulse narrower than tau
corrected, wide pulses over the edge and a stuck D1 detected; the TFF shows its silent region; the
dual FF corrects a pulse on one copy whatever its width."""
import pytest

from secells.char import pulse

pytestmark = pytest.mark.xdist_group("pulse")


@pytest.fixture(scope="module")
def sweeps(built):
    return pulse.run_all()


def pffs(sweeps):
    return [s for s in sweeps if s.cell.startswith("sec_wpff")]


def test_every_capstone_cell_is_swept(sweeps):
    assert {(s.cell, s.corner) for s in sweeps} == {(c, k) for c in pulse.pulse_cells() for k in pulse.CORNER_NAMES}
    assert len(pffs(sweeps)) == 6


def test_pff_has_no_silent_point(sweeps):
    for s in pffs(sweeps):
        assert not s.silent, (s.cell, s.corner, [(p.w, p.p, p.v) for p in s.silent][:5])


def test_narrow_pulses_corrected_everywhere(sweeps):
    for s in sweeps:
        assert s.narrow_all_corrected, (s.cell, s.corner)


def test_wide_pulse_over_the_edge_and_stuck_input_detected(sweeps):
    for s in pffs(sweeps):
        wide = [p for p in s.points if not p.stuck and p.w >= 2 * s.tau and -0.1 * s.tau <= p.p]
        assert wide and all(p.cls == "detected" for p in wide), (s.cell, s.corner)
        assert s.stuck_detected, (s.cell, s.corner)


def test_tff_shows_the_silent_region(sweeps):
    """The reason for the PFF: the TFF lets some wide pulses through unseen."""
    for s in sweeps:
        if s.cell.startswith("sec_tsff"):
            assert any(p.w > s.tau for p in s.silent), (s.cell, s.corner)
            assert not any(p.w < s.tau for p in s.silent), (s.cell, s.corner)


def dual_ffs(sweeps):
    """Two data copies and no ERROR: the duplication flip-flop (paper Fig. 1)."""
    return [s for s in sweeps if "D2" in pulse.roles(s.cell) and "ERROR" not in pulse.roles(s.cell)]


def test_dual_ff_corrects_one_copy_whatever_the_width(sweeps):
    """The dual FF has no ERROR: a pulse on D1 alone, D2 at the correct value, is corrected (Q right)
    at every position, narrow, wider than tau and wider still, and D1 stuck for two cycles too."""
    duals = dual_ffs(sweeps)
    assert {s.corner for s in duals} == set(pulse.CORNER_NAMES)
    for s in duals:
        assert all(p.error is None for p in s.points), (s.cell, s.corner)
        assert all(p.cls == "corrected" for p in s.points), \
            (s.cell, s.corner, [(p.w, p.p, p.v, p.q) for p in s.points if p.cls != "corrected"])
        widths = {p.w for p in s.points if not p.stuck}
        assert min(widths) < s.tau < max(widths) and max(widths) >= 2 * s.tau, (s.cell, s.corner, widths)
        assert {p.p < 0 for p in s.points if not p.stuck} == {True, False}, (s.cell, s.corner)
        assert s.stuck_corrected, (s.cell, s.corner)


def test_committed_report_is_current(sweeps):
    assert pulse.REPORT.read_text() == pulse.report(sweeps), "reports/pulse.md is stale: run `make`"
