"""The paper's pulse experiment on the extracted capstone flip-flops at typ and slow
(secells/char/pulse.py, reports/pulse.md): no silent point in a PFF, every pulse narrower than tau
corrected, wide pulses over the edge and a stuck D1 detected; the TFF shows its silent region."""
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


def test_committed_report_is_current(sweeps):
    assert pulse.REPORT.read_text() == pulse.report(sweeps), "reports/pulse.md is stale: run `make`"
