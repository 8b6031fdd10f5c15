"""Liberty from our own ngspice runs: OpenSTA reads it, it is reproducible, and one arc of
every cell re-simulates within 10 % of its table (a halved delay is caught)."""
import re
import subprocess

import pytest

from secells.draw import cells
from secells.tech import pdk
from secells.char.spec import load_cell
from secells.paths import LIB_DIR
from secells.views.liberty import write_lib_files
from secells.char import resim
from secells.netlist.logic import Expr
from secells.tech.corners import CORNERS, lib_path

CELLS = cells.characterized()      # cells with a Liberty view (the rest: the figures list, "views")
pytestmark = pytest.mark.xdist_group("liberty")


@pytest.fixture(scope="session")
def regenerated(tmp_path_factory):
    """The three Liberty files regenerated from the cells' extracted netlists (cached
    per cell and corner in build/char, keyed on the netlist and the settings)."""
    out = tmp_path_factory.mktemp("lib")
    return write_lib_files(CELLS, tuple(CORNERS), out_dir=out)


def test_committed_liberty_equals_regenerated(regenerated):
    for new in regenerated:
        old = LIB_DIR / new.name
        assert old.exists(), f"{old} is not committed"
        assert old.read_bytes() == new.read_bytes(), f"{old} differs from the regenerated file"


def test_a_cell_without_liberty_is_in_the_figures_list():
    """A cell without a Liberty view, or without one at some corner, is not silently left out:
    the figures list names it."""
    from secells.flow import figures
    rows = {r.subject: r for r in figures.views({"name": "views", "bound": "<= 0"})}
    for c in cells.names():
        assert rows[c].met == (set(cells.liberty_corners(c)) == set(CORNERS)), c


def test_every_cell_in_every_library():
    """Each cell is in the Liberty file of each of its corners (typ and slow at least), and in no other."""
    for k in CORNERS:
        text = lib_path(k).read_text()
        for c in CELLS:
            there = bool(re.search(rf"^\s*cell \({c}\)", text, re.M))
            assert there == (k in cells.liberty_corners(c)), f"{c} {'missing from' if not there else 'in'} {lib_path(k)}"
    for c in CELLS:
        assert {"typ", "slow"} <= set(cells.liberty_corners(c)), c


def _verilog(cells_):
    """A netlist with one instance of every cell, every pin on a top-level port."""
    ports, body = [], []
    for c in cells_:
        spec = load_cell(c)
        conns = []
        for p, d in spec.pins.items():
            net = f"{c}_{p}"
            ports.append(("input" if d == "input" else "output", net))
            conns.append(f".{p}({net})")
        body.append(f"  {c} u_{c} ({', '.join(conns)});")
    decl = [f"  {d} {n};" for d, n in ports]
    return ("module top (" + ", ".join(n for _, n in ports) + ");\n" + "\n".join(decl) + "\n"
            + "\n".join(body) + "\nendmodule\n")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_and_reports(corner, tmp_path):
    lib = lib_path(corner)
    (tmp_path / "top.v").write_text(_verilog(CELLS))
    clocks = []
    for c in CELLS:
        spec = load_cell(c)
        L = spec.liberty
        for key in ("latch", "ff"):
            if key in L:
                pin = (L[key].get("enable") or L[key].get("clocked_on")).strip("!() ")
                clocks.append(f"{c}_{pin}")
        if L.get("clock_pin"):
            clocks.append(f"{c}_{L['clock_pin']}")
    tcl = [f"read_liberty {pdk.KIT_LIB[corner]}", f"read_liberty {lib}",
           f"read_verilog {tmp_path / 'top.v'}", "link_design top"]
    if clocks:
        tcl.append(f"create_clock -name clk -period 5 [get_ports {{{' '.join(clocks)}}}]")
        tcl.append("set_input_delay 0.5 -clock clk [delete_from_list [all_inputs] [get_ports {"
                   + " ".join(clocks) + "}]]")
        tcl.append("set_output_delay 0.5 -clock clk [all_outputs]")
    tcl += ["set_load 0.01 [all_outputs]", "report_checks -path_delay max -format full",
            "report_checks -unconstrained -path_delay min", "puts SECELLS_STA_DONE"]
    (tmp_path / "x.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "x.tcl")], capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert "SECELLS_STA_DONE" in log, log
    assert not re.search(r"^(Error|Warning: .*(syntax|unsupported|not found))", log, re.M), log
    assert "Startpoint" in log, log


def _async_cells():
    """Our flip-flops with an asynchronous clear or preset (their recovery/removal tables)."""
    return [c for c in CELLS if any((load_cell(c).liberty.get("ff") or {}).get(k) for k in ("clear", "preset"))]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_times_recovery_and_removal(corner, tmp_path):
    """Each flip-flop with a clear pin, that pin driven by a kit flip-flop on the same clock:
    OpenSTA times its recovery (max) and removal (min) checks from our Liberty."""
    ours = _async_cells()
    assert ours, "no flip-flop with an asynchronous clear in the library"
    body, ports, pin_of = [], ["clk", "rst_n", "d"], {}
    for c in ours:
        spec = load_cell(c)
        clr = sorted(Expr(spec.liberty["ff"].get("clear") or spec.liberty["ff"]["preset"]).names())[0]
        clk = spec.liberty["ff"]["clocked_on"].strip("!() ")
        pin_of[c] = clr
        body.append(f"  sg13g2_dfrbp_1 l_{c} (.CLK(clk), .D(d), .RESET_B(rst_n), .Q({c}_r), .Q_N());")
        conns = [f".{clk}(clk)", f".{clr}({c}_r)"]
        for p, d in spec.pins.items():
            if p in (clk, clr):
                continue
            ports.append(f"{c}_{p}")
            conns.append(f".{p}({c}_{p})")
        body.append(f"  {c} u_{c} ({', '.join(conns)});")
    v = (f"module top ({', '.join(ports)});\n" + "".join(f"  input {p};\n" for p in ports[:3])
         + "".join(f"  inout {p};\n" for p in ports[3:]) + "".join(f"  wire {c}_r;\n" for c in ours)
         + "\n".join(body) + "\nendmodule\n")
    (tmp_path / "top.v").write_text(v)
    tcl = [f"read_liberty {pdk.KIT_LIB[corner]}", f"read_liberty {lib_path(corner)}",
           f"read_verilog {tmp_path / 'top.v'}", "link_design top",
           "create_clock -name clk -period 5 [get_ports clk]"]
    for c in ours:
        for kind in ("max", "min"):
            tcl.append(f"report_checks -path_delay {kind} -to [get_pins u_{c}/{pin_of[c]}] -format full")
    tcl.append("puts SECELLS_STA_DONE")
    (tmp_path / "x.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "x.tcl")], capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "SECELLS_STA_DONE" in log, log
    assert log.count("library recovery time") == len(ours), log
    assert log.count("library removal time") == len(ours), log


@pytest.mark.parametrize("cell", CELLS)
def test_one_arc_resimulates_within_10_percent(cell):
    c = resim.check(cell, "typ", lib_path("typ"), table="cell_rise")   # at the table's middle
    assert c.ok(0.10), str(c)


def test_halved_delay_is_caught(tmp_path):
    """Negative control: a copy of the Liberty file with one delay value halved."""
    cell = CELLS[0]
    good = resim.check(cell, "typ", lib_path("typ"), table="cell_rise", slew_index=3, load_index=3)
    assert good.ok(0.10), str(good)
    bad_lib = tmp_path / "halved.lib"
    bad_lib.write_text(halve(lib_path("typ").read_text(), cell, "cell_rise", 3, 3))
    bad = resim.check(cell, "typ", bad_lib, table="cell_rise", slew_index=3, load_index=3)
    assert abs(bad.liberty - good.liberty / 2) < 1e-6 * good.liberty + 1e-6
    assert not bad.ok(0.10), f"halved delay not caught: {bad}"


def halve(text: str, cell: str, table: str, i: int, j: int) -> str:
    """Halve values[i][j] of the first `table` group of `cell`."""
    start = text.index(f"cell ({cell})")
    t = text.index(f"{table} (", start)
    v = text.index("values (", t)
    end = text.index(");", v)
    rows = re.findall(r'"([^"]*)"', text[v:end])
    nums = [x.strip() for x in rows[i].split(",")]
    nums[j] = f"{float(nums[j]) / 2:.6g}"
    new_row = ", ".join(nums)
    block = text[v:end]
    k = 0
    def sub(m):
        nonlocal k
        k += 1
        return f'"{new_row}"' if k - 1 == i else m.group(0)
    return text[:v] + re.sub(r'"[^"]*"', sub, block) + text[end:]


def test_unmeasured_point_is_an_error_not_filled():
    """A table point the simulation did not measure stops the writer, naming the table."""
    import numpy as np
    from secells.views.liberty import W, LibertyError
    w = W()
    w.open("cell (sec_x)")
    w.open("pin (Y)")
    with pytest.raises(LibertyError, match=r"cell \(sec_x\) pin \(Y\) cell_fall: 1 point"):
        w.table("cell_fall", "t", [[0.1, np.nan]], [0.1], [0.1, 0.2])
