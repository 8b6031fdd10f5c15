"""reg4 (issue 15): four sec_wpff10_1, clock-muxed and clock-gated, through OpenROAD-flow-scripts with
our views from `make dist`. The flow runs once per session (module fixture, xdist group reg4); the
checks read its results: routing, DRC, LVS, the two data copies, STA at typ and slow with the SPEF,
access points and the gate-level simulation, each with a negative control where one is cheap."""
import os
import re

import pytest

from secells.flow import reg4

pytestmark = pytest.mark.xdist_group("reg4")

OURS = {"sec_wpff10_1": 4, "sec_ckmux2_1": 1, "sec_ckgate_1": 1}


@pytest.fixture(scope="module")
def r4():
    res = reg4.run(reg4.WORK, dist=os.environ.get("SECELLS_DIST") or None)
    from secells.flow.reg4report import report
    text = report(res)
    (res.work / "reg4.md").write_text(text)
    print(text)
    return res


def test_our_cells_placed(r4):
    for m, n in OURS.items():
        assert r4.floor.instances.get(m) == n, (m, r4.floor.instances)
    assert any(m.startswith("sg13g2_") for m in r4.floor.instances)


def test_routed_without_violations(r4):
    assert r4.route_violations == 0


def test_drc_clean(r4):
    assert r4.drc.count == 0, r4.drc.summary()


def test_lvs_match(r4):
    assert r4.lvs.match, r4.lvs.summary()


def test_double_height_on_matching_rails(r4):
    assert len(r4.floor.double_height) == OURS["sec_wpff10_1"]
    for name, master, y, orient in r4.floor.double_height:
        assert orient == "N", f"{name} at y={y}: its lower row is {orient}, its middle rail would meet VSS"


def test_two_copies_survive(r4):
    c = r4.copies
    assert c.cells.get("copy1", 0) > 0 and c.cells.get("copy1") == c.cells.get("copy2"), c.cells
    for p, src in c.d_source.items():
        assert src == ("copy1" if p.endswith("/D1") else "copy2"), (p, src)
    assert len(c.d_source) == 8
    assert c.shared == [], f"logic shared by the D1 and D2 cones: {c.shared}"


def test_copies_check_sees_a_merged_copy(r4, tmp_path):
    """Negative control: D2 of one flip-flop wired to its D1 net (as if the copies were merged)."""
    text = (reg4.results_dir(r4.work) / "6_final.v").read_text()
    m = re.search(r"sec_wpff10_1 u_ff2 \((.*?)\);", text, re.S)
    d1 = re.search(r"\.D1\(([^()]*)\)", m.group(1)).group(1)
    body = re.sub(r"\.D2\([^()]*\)", lambda _: f".D2({d1})", m.group(1))
    bad = tmp_path / "merged.v"
    bad.write_text(text[:m.start(1)] + body + text[m.end(1):])
    c = reg4.copies(bad)
    assert c.d_source["u_ff2/D2"] == "copy1"


def test_no_liberty_is_a_declared_gap(r4):
    """Our cells the design uses but the dist's Liberty lacks must be the ones the library itself
    declares without one (cell.toml [views] liberty = false; the figures list names them). A cell
    that should have a Liberty and has none fails here."""
    declared = {c for c in OURS if c not in reg4.cells.characterized()}
    assert set(r4.no_liberty) == declared, (r4.no_liberty, declared)


@pytest.mark.parametrize("corner", list(reg4.CORNERS))
def test_sta(r4, corner):
    """OpenSTA at typ and slow with the SPEF: no unannotated net; no unlinked cell but those without a
    Liberty view (above); the clock gate's enable check timed at both clocks (while sec_ckmux2_1 has no
    Liberty, on the clocks defined again at the gate's input, reg4.MUX_CLOCKS); the flip-flops' clock
    through the mux and the gate. While sec_wpff10_1 has no Liberty (cell.toml [views] liberty = false) no path
    reaches a flip-flop and the clock-path and slack checks that need one cannot be made: the
    figures list's 'views' row for it is NOT MET, and this test demands them once it has one."""
    s = r4.sta[corner]
    assert set(s.unlinked) == set(r4.no_liberty), s.unlinked
    assert s.unannotated == 0
    assert s.power.get("Total", 0) > 0, s.power
    if "sec_ckgate_1" not in r4.no_liberty:     # the clock gate's enable check, at both clocks
        for clk in reg4.gate_clocks(r4.no_liberty):
            assert s.gating.get(clk) is not None and s.gating[clk] > 0, ("clock gating check", clk, s.gating)
            assert s.hold.get(clk) is not None and s.hold[clk] >= 0, (clk, s.hold)
    if not r4.no_liberty:
        for clk in reg4.CLOCKS:
            assert s.setup.get(clk) is not None and s.setup[clk] > 0, (clk, s.setup)
            assert s.hold.get(clk) is not None and s.hold[clk] >= 0, (clk, s.hold)
            assert s.reg_setup.get(clk) is not None and s.reg_hold.get(clk) is not None, (clk, s.reg_setup)
        pins = s.clock_path          # the flip-flops' clock comes through the mux and the gate
        assert "u_ckmux/X" in pins and "u_ckgate/GCLK" in pins, pins
        assert pins.index("u_ckmux/X") < pins.index("u_ckgate/GCLK") < len(pins) - 1
        assert re.match(r"u_ff\d/CLK", pins[-1]), pins


def test_access_points(r4):
    a = r4.access
    assert a.drt.get("stdCellPinNoAp") == 0, a.drt
    assert a.no_pref == [], a.no_pref
    for m in OURS:
        for p, d in reg4.cells.info(m).pins.items():
            if d in ("input", "output"):
                assert a.per_pin.get((m, p), 0) >= 1, f"{m}/{p}: no access point"


def test_gate_level_simulation(r4):
    sim = r4.sim
    names = {n for n, _, _ in sim.checks}
    for need in ("count_clk0", "count_clk1", "switch_to_clk1", "stop_enable_low", "count_clk0_again",
                 "error_on_forced_copy", "no_error_when_copies_agree", "no_error_on_agreeing_copies"):
        assert need in names, f"{need} not run"
    assert sim.passed, "\n".join(f"{n}: {d}" for n, ok, d in sim.checks if not ok) or sim.result


def test_simulation_fails_on_a_wrong_netlist(r4, tmp_path):
    """Negative control: bit 1's second copy fed from bit 0's next state. The copies of bit 1 then
    disagree on every other edge: ERROR rises and the count goes wrong, and the testbench says so."""
    text = (reg4.results_dir(r4.work) / "6_final.v").read_text()
    d2 = {i: re.search(rf"sec_wpff10_1 u_ff{i} \(.*?\.D2\(([^()]*)\)", text, re.S).group(1) for i in (0, 1)}
    m = re.search(r"sec_wpff10_1 u_ff1 \((.*?)\);", text, re.S)
    body = m.group(1).replace(f".D2({d2[1]})", f".D2({d2[0]})")
    bad = tmp_path / "wrong.v"
    bad.write_text(text[:m.start(1)] + body + text[m.end(1):])
    sim = reg4.simulate(r4.work, r4.dist, bad, name="sim_wrong")
    assert sim.checks and not sim.passed, sim.result
