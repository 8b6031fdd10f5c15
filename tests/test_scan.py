"""sec_swpff10_1's scan mux on its extracted (Magic RC) netlist.

SCE = 1 shifts SCD into Q whatever D1 and D2 are (equal, opposite to SCD, or disagreeing), and ERROR
stays low: both copies carry SCD.  SCE = 0 gives sec_wpff10_1: D1 = D2 is captured whatever SCD is,
a disagreement holds Q and raises ERROR, and a pulse on D1 alone narrower than tau is corrected (the
paper's pulse experiment, secells.char.pulse, with SCE and SCD tied low).  Negative control: the
same cell drawn with the second copy's mux selects swapped (build_wpff(scan_fault=True): D2' = SCE ?
D2 : SCD) fails the scan steps."""
import pytest

from secells.char import pulse, tau
from secells.check import funcsim
from secells.draw import magic
from secells.draw.capstone import build_wpff
from secells.netlist import extract, pex, spice
from secells.paths import BUILD

CELL = "sec_swpff10_1"
PINS = ("CLK", "D1", "D2", "SCD", "SCE")
# (CLK, D1, D2, SCD, SCE) -> (Q, ERROR) after each step (the cell's [test] step_ns)
STEPS = [
    ((0, 1, 1, 0, 0), (None, 0)),
    ((1, 1, 1, 0, 0), (1, 0)),      # normal capture: Q = 1
    ((0, 1, 1, 0, 1), (1, 0)),      # scan: SCD = 0 against D1 = D2 = 1
    ((1, 1, 1, 0, 1), (0, 0)),      # shifted in: Q = SCD = 0
    ((0, 0, 0, 1, 1), (0, 0)),
    ((1, 0, 0, 1, 1), (1, 0)),      # Q = SCD = 1 against D1 = D2 = 0
    ((0, 1, 0, 0, 1), (1, 0)),      # the copies disagree in scan mode: ERROR stays low
    ((1, 1, 0, 0, 1), (0, 0)),      # and SCD is shifted in
    ((0, 0, 1, 1, 1), (0, 0)),
    ((1, 0, 1, 1, 1), (1, 0)),
    ((0, 0, 1, 1, 0), (1, 1)),      # normal mode, D1 != D2: ERROR = 1
    ((1, 0, 1, 1, 0), (1, 1)),      # Q holds, ERROR held
    ((1, 0, 1, 1, 1), (1, 1)),      # SCE rises while CLK is high: the masters are closed, ERROR holds
    ((0, 0, 1, 1, 1), (1, 0)),      # CLK falls in scan mode: both copies SCD, ERROR low
    ((0, 0, 0, 1, 0), (1, 0)),      # normal mode, D1 = D2 = 0 with SCD = 1
    ((1, 0, 0, 1, 0), (0, 0)),      # D is captured, not SCD
    ((0, 0, 0, 1, 1), (0, 0)),
    ((1, 0, 0, 1, 1), (1, 0)),
]
FAULT_CELL = BUILD / "scan" / "fault"
NARROW = (0.3, 0.6, 0.9)             # pulse widths in units of tau: all narrower than tau
POSITIONS = (-1.0, -0.4, -0.15, 0.0)  # pulse end - clock edge, in units of tau


def failures(netlist, corner, work):
    """The steps where Q or ERROR on `netlist` differ from STEPS (Q unset: not compared)."""
    steps = [(ins, ({} if q is None else {"Q": q}) | {"ERROR": e}) for ins, (q, e) in STEPS]
    return funcsim.step_failures(CELL, PINS, steps, netlist, corner, work)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_scan_shifts_scd_and_normal_mode_is_the_pff(built, corner):
    bad = failures(pex.extract(CELL), corner, BUILD / "scan" / CELL / "good")
    assert not bad, "\n".join(bad)


def test_pulse_on_d1_corrected_with_scan_disabled(built):
    """SCE = SCD = 0 through a wrapper subcircuit (the pulse experiment drives D1, D2, CLK only):
    every pulse on D1 narrower than tau is corrected at every position, a stuck D1 is detected."""
    net = pex.extract(CELL)
    ports = spice.subckt_ports(net, CELL)
    wrapper = BUILD / "scan" / CELL / "sce0" / f"{CELL}_sce0.spice"
    wrapper.parent.mkdir(parents=True, exist_ok=True)
    tied = {"SCE": "VSS", "SCD": "VSS"}
    wrapper.write_text(net.read_text() + f"\n.subckt {CELL}_sce0 D1 D2 CLK Q ERROR VDD VSS\n"
                       f"X0 {' '.join(tied.get(p, p) for p in ports)} {CELL}\n.ends\n")
    t = tau.reference_tau("sec_dly10_1", "typ") * 1e9
    pins = {"D1": "D1", "D2": "D2", "CLK": "CLK", "Q": "Q", "ERROR": "ERROR"}
    s = pulse.Sweep(f"{CELL}_sce0", "typ", t)
    for v in (0, 1):
        s.points += pulse.run(f"{CELL}_sce0", wrapper, "typ", t, v, pins, NARROW, POSITIONS)
    assert len(s.points) == 2 * (len(NARROW) * len(POSITIONS) + 2)
    assert s.narrow_all_corrected, [(p.w, p.p, p.v, p.cls) for p in s.points if p.cls != "corrected"]
    assert s.stuck_detected


def test_swapped_mux_select_is_caught():
    """The second copy's mux takes D2 in scan mode and SCD in normal mode: the scan steps fail."""
    FAULT_CELL.mkdir(parents=True, exist_ok=True)
    gds = magic.write_gds(build_wpff(CELL, 10, scan=True, scan_fault=True), FAULT_CELL)
    net = extract.rc_netlist(gds, CELL, FAULT_CELL / "pex")
    bad = failures(net, "typ", FAULT_CELL / "sim")
    print("\n".join(bad))
    assert any("'SCE': 1" in b for b in bad), bad      # wrong in scan mode
