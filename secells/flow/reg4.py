"""reg4: the four-bit register of sec_wpff10_1 through OpenROAD-flow-scripts, and its checks.

    python3 -m secells.flow.reg4 [--work DIR] [--dist DIR] [--no-report]   # flow + checks + reports/reg4.md

The design lives in blocks/reg4/ (config.mk, reg4.v, constraint.sdc, make_tracks.tcl, pdn.tcl,
place_double_height.tcl, tb_reg4.v). Our library is taken as `make dist` writes it
(build/dist/secells, secells.flow.dist) and handed to ORFS unchanged through ADDITIONAL_LEFS,
ADDITIONAL_GDS and ADDITIONAL_{TYP,SLOW,FAST}_LIBS. Then, on ORFS's results:
  1. the routed netlist as CDL (OpenROAD write_cdl -include_fillers, masters: the kit's CDL and
     ours from the dist), followed by those subcircuits;
  2. the kit's run_lvs.py --run_mode=deep and run_drc.py --no_density on ORFS's final GDS;
  3. OpenSTA at typ and slow: the kit's and our Liberty, the routed netlist, the block's SPEF
     and its own SDC: worst setup/hold slack per clock, the clock path through the mux and the
     gate, unannotated nets, unlinked cells, power;
  4. access points per pin (the ODB the detailed router wrote);
  5. an Icarus simulation of the routed netlist with our and the kit's Verilog models.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from secells.check import drc, lvs
from secells.draw import cells
from secells.flow import dist as distmod
from secells.flow.block import Access, _run, access_points
from secells.flow.blockverilog import blackboxes
from secells.paths import BUILD, REPORTS, ROOT
from secells.tech import pdk

TOP = "reg4"
REG4_DIR = ROOT / "blocks" / "reg4"
WORK = BUILD / "reg4"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
CLOCKS = ("clk0", "clk1")
ROW = 3.78
FILLER = re.compile(r"sg13g2_(fill|decap)_\d+$")
KIT_OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


def results_dir(work: Path) -> Path:
    return Path(work) / "orfs" / "results" / "ihp-sg13g2" / TOP / "base"


def logs_dir(work: Path) -> Path:
    return Path(work) / "orfs" / "logs" / "ihp-sg13g2" / TOP / "base"


# ---------------------------------------------------------------- ORFS
def used_cells() -> list[str]:
    """Our cells that reg4.v instantiates."""
    return sorted(set(re.findall(r"^\s*\(\* keep \*\)\s+(sec_\w+)\s", (REG4_DIR / f"{TOP}.v").read_text(), re.M)))


def missing_liberty(dist: Path) -> list[str]:
    """Our cells in the design that the dist's Liberty (any corner) does not have."""
    libs = [Path(dist) / "lib" / f"secells_{c}.lib" for c in CORNERS.values()]
    have = [set(re.findall(r"^\s*cell \((\w+)\)", p.read_text(), re.M)) if p.exists() else set() for p in libs]
    return [c for c in used_cells() if not all(c in h for h in have)]


def orfs(work: Path, dist: Path, cores: int = 2) -> tuple[float, dict[str, float]]:
    """The whole ORFS flow (synthesis to the final GDS) from scratch; wall time and ORFS's own
    per-step times (seconds). Our cells without a Liberty view (cell.toml [views] liberty = false,
    or not characterized yet) reach Yosys as black boxes declared from their pins
    (SECELLS_BLACKBOXES_V); OpenROAD places and routes them from the LEF, and nothing is timed
    through them."""
    orfs_home = Path(work) / "orfs"
    if orfs_home.exists():
        shutil.rmtree(orfs_home)
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={REG4_DIR / 'config.mk'}",
           f"WORK_HOME={orfs_home}", f"SECELLS_DIST={Path(dist).resolve()}", f"NUM_CORES={cores}"]
    missing = missing_liberty(dist)
    if missing:
        bb = Path(work) / "no_liberty_bb.v"
        bb.write_text("// our cells without a Liberty view: black boxes for Yosys (secells.flow.reg4)\n"
                      + blackboxes(missing))
        cmd.append(f"SECELLS_BLACKBOXES_V={bb}")
    t0 = time.time()
    log = _run(cmd, Path(work) / "orfs.log", Path(work), timeout=3600)
    seconds = time.time() - t0
    steps = {m.group(1): float(m.group(2))
             for m in re.finditer(r"^(\d_\d?_?\w+)\s+(\d+)\s+\d+\s+\S+\s*$", log, re.M)}
    return seconds, steps


# ---------------------------------------------------------------- the routed block
def lef_sizes(lefs: list[Path]) -> dict[str, tuple[float, float]]:
    out = {}
    for path in lefs:
        for m in re.finditer(r"^MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(path).read_text(),
                             re.M | re.S):
            out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


@dataclass
class Floor:
    die: tuple[float, float]                 # um
    core_area: float                         # um2, the rows
    instances: dict[str, int]                # master -> count, fillers excluded
    cell_area: float                         # um2 of those instances
    fillers: int
    double_height: list[tuple[str, str, float, str]]   # (instance, master, y, orient of its lower row)

    @property
    def utilization(self) -> float:
        return self.cell_area / self.core_area


def floor(def_path: Path, sizes: dict[str, tuple[float, float]]) -> Floor:
    text = Path(def_path).read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    x0, y0, x1, y1 = map(float, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups())
    rows = {}
    core = 0.0
    for m in re.finditer(r"^ROW \S+ (\S+) (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+)", text, re.M):
        site, x, y, orient, n, step = m.groups()
        rows[int(y) / dbu] = orient
        core += int(n) * int(step) / dbu * ROW
    inst, area, fill, dh = {}, 0.0, 0, []
    comps = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
    for m in re.finditer(r"^\s*- (\S+) (\S+) .*?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \) (\S+)", comps, re.M):
        name, master, x, y, orient = m.groups()
        if FILLER.match(master):
            fill += 1
            continue
        inst[master] = inst.get(master, 0) + 1
        w, h = sizes[master]
        area += w * h
        if h > ROW + 1e-6:
            yy = int(y) / dbu
            dh.append((name.replace("\\", ""), master, yy, rows.get(yy, "none")))
    return Floor(((x1 - x0) / dbu, (y1 - y0) / dbu), core, inst, area, fill, dh)


def route_violations(work: Path) -> int | None:
    m = re.findall(r"Number of violations = (\d+)", (logs_dir(work) / "5_2_route.log").read_text())
    return int(m[-1]) if m else None


def write_cdl(work: Path, dist: Path) -> Path:
    """The final ODB as CDL (fillers included, they carry devices), with the kit's and our
    subcircuits appended: what run_lvs.py reads."""
    ours = Path(dist) / "cdl" / "secells.cdl"
    routed = Path(work) / f"{TOP}_routed.cdl"
    tcl = Path(work) / "write_cdl.tcl"
    tcl.write_text(f"read_db {results_dir(work) / '6_final.odb'}\n"
                   f"write_cdl -include_fillers -masters {{{pdk.KIT_CDL} {ours}}} {routed}\n")
    _run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], Path(work) / "write_cdl.log", Path(work))
    full = Path(work) / f"{TOP}.cdl"
    full.write_text(routed.read_text() + "\n" + pdk.KIT_CDL.read_text() + "\n" + ours.read_text())
    return full


# ---------------------------------------------------------------- netlist: the two copies
@dataclass
class Gate:
    name: str
    master: str
    pins: dict[str, str]


def netlist(path: Path) -> list[Gate]:
    """Instances of a structural Verilog netlist as OpenROAD writes it."""
    out = []
    body = Path(path).read_text()
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", body, re.M | re.S):
        master, name, conns = m.groups()
        if master in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        pins = {p: n.strip().lstrip("\\").strip() for p, n in re.findall(r"\.(\w+)\(([^()]*)\)", conns)}
        out.append(Gate(name.lstrip("\\"), master, pins))
    return out


def _outputs(g: Gate) -> list[str]:
    if g.master.startswith("sec_"):
        return [p for p, d in cells.info(g.master).pins.items() if d == "output"]
    return [p for p in g.pins if p in KIT_OUTPUTS]


def _is_buffer(master: str) -> bool:
    return bool(re.match(r"sg13g2_(buf|dlygate\w*)_\d+$", master))


@dataclass
class Copies:
    cells: dict[str, int]                     # copy name -> logic instances in it
    d_source: dict[str, str]                  # u_ffN/D1 -> the copy whose gate drives it
    shared: list[str]                         # logic gates (not buffers) in both D1's and D2's cones


def copies(path: Path) -> Copies:
    """Do the two next-state copies survive as two? Count their instances, find which copy's gate
    drives each D1/D2 (through buffers), and list logic gates in the fan-in cones of both."""
    gates = netlist(path)
    driver = {}
    for g in gates:
        for p in _outputs(g):
            if g.pins.get(p):
                driver[g.pins[p]] = g
    counts: dict[str, int] = {}
    for g in gates:
        c = g.name.split("/")[0] if "/" in g.name else None
        if c:
            counts[c] = counts.get(c, 0) + 1

    def cone(net: str) -> set[str]:
        seen, todo = set(), [net]
        while todo:
            g = driver.get(todo.pop())
            if g is None or g.name in seen or g.master.startswith("sec_wpff"):
                continue
            seen.add(g.name)
            todo += [n for p, n in g.pins.items() if p not in _outputs(g) and n]
        return seen

    by_name = {g.name: g for g in gates}
    d_source, cones = {}, {"D1": set(), "D2": set()}
    for g in gates:
        if not g.master.startswith("sec_wpff"):
            continue
        for d in ("D1", "D2"):
            net = g.pins[d]
            src = driver.get(net)
            while src is not None and _is_buffer(src.master):
                src = driver.get(src.pins["A"])
            d_source[f"{g.name}/{d}"] = src.name.split("/")[0] if src is not None else "none"
            cones[d] |= {n for n in cone(net) if not _is_buffer(by_name[n].master)}
    return Copies(counts, d_source, sorted(cones["D1"] & cones["D2"]))


# ---------------------------------------------------------------- static timing
@dataclass
class Sta:
    corner: str
    setup: dict[str, float]            # clock -> worst setup slack (ns), every path of that clock
    hold: dict[str, float]
    reg_setup: dict[str, float]        # clock -> worst setup slack into the flip-flops' D1/D2
    reg_hold: dict[str, float]
    gating: dict[str, float]           # clock -> clock gating setup slack at sec_ckgate_1/GATE
    clock_path: list[str]              # the capture clock path to a flip-flop, cell pins in order
    unannotated: int
    unlinked: list[str]
    power: dict[str, float]            # group -> total W
    log: str


# While sec_ckmux2_1 has no Liberty view it is a black box and no clock passes it; the sign-off STA
# then defines both clocks again on its output (same periods, -add; each in its source's group), so
# the clock gate and what follows are still timed, without the mux's insertion delay. A generated
# clock would need a path through the mux. (Not in the design's SDC: ORFS's CTS refuses two clocks
# on one net, "CTS-0114 Clock gclk1 overlaps a previous clock".)
MUX_CLOCKS = [
    "create_clock -name gclk0 -period [get_property [get_clocks clk0] period] [get_pins u_ckgate/CLK]",
    "create_clock -name gclk1 -period [get_property [get_clocks clk1] period] -add [get_pins u_ckgate/CLK]",
    "set_clock_groups -logically_exclusive -group {clk0 gclk0} -group {clk1 gclk1}",
]


def gate_clocks(no_liberty: list[str]) -> tuple[str, ...]:
    """The clocks that reach sec_ckgate_1/CLK: through the mux, or MUX_CLOCKS while it is a black box."""
    return ("gclk0", "gclk1") if "sec_ckmux2_1" in no_liberty else CLOCKS


def sta(work: Path, dist: Path, corner: str) -> Sta:
    res = results_dir(work)
    tcl = Path(work) / f"sta_{corner}.tcl"
    ours = Path(dist) / "lib" / f"secells_{CORNERS[corner]}.lib"
    mux_clocks = MUX_CLOCKS if "sec_ckmux2_1" in missing_liberty(dist) else []
    lines = [f"read_liberty {pdk.KIT_LIB[corner]}", f"read_liberty {ours}",
             f"read_verilog {res / '6_final.v'}", f"link_design {TOP}",
             f"read_sdc {REG4_DIR / 'constraint.sdc'}", *mux_clocks, f"read_spef {res / '6_final.spef'}",
             "set_propagated_clock [all_clocks]",
             "report_parasitic_annotation -report_unannotated",
             "report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3",
             "report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3",
             "puts \"== flip-flops\"",
             "report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -digits 3 "
             "-to [get_pins {u_ff*/D1 u_ff*/D2}]",
             "puts \"== gating\"",
             "report_checks -path_delay max -group_path_count 1 -digits 3 -to [get_pins u_ckgate/GATE]",
             "puts \"== power\"",
             "report_power -digits 6"]
    tcl.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=work, capture_output=True, text=True,
                       timeout=600)
    log = p.stdout + p.stderr
    (Path(work) / f"sta_{corner}.log").write_text(log)
    main, rest = log.split("== flip-flops", 1) if "== flip-flops" in log else (log, "")
    ffs, rest = rest.split("== gating", 1) if "== gating" in rest else (rest, "")
    gating, power = rest.split("== power", 1) if "== power" in rest else (rest, "")

    def slacks(text: str, kind: str) -> dict[str, float]:
        out = {}
        for m in re.finditer(r"Path Group: (\S+)\nPath Type: (max|min)\n(.*?)\n\s*(-?[\d.]+)\s+slack", text, re.S):
            if m.group(2) == kind:
                out[m.group(1)] = min(out.get(m.group(1), 1e9), float(m.group(4)))
        return out

    clock_path = []
    m = re.search(r"Path Type: max\n(.*?)data arrival time\n(.*?)data required time", ffs, re.S)
    if m:
        clock_path = re.findall(r"[\^v] (\S+/\S+) \(", m.group(2))
    unann = sum(int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", log))
    unlinked = sorted(set(re.findall(r"(?:module|cell) '?(\w+)'? not found", log)))
    if p.returncode != 0 or re.search(r"^Error", log, re.M):
        unlinked = unlinked or [f"sta failed: {log.strip().splitlines()[-1] if log.strip() else p.returncode}"]
    pw = {m.group(1): float(m.group(2)) for m in
          re.finditer(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+\S+\s+\S+\s+\S+\s+(\S+)", power, re.M)}
    return Sta(corner, slacks(main, "max"), slacks(main, "min"), slacks(ffs, "max"), slacks(ffs, "min"),
               slacks(gating, "max"), clock_path, unann, unlinked, pw, log)


# ---------------------------------------------------------------- gate-level simulation
@dataclass
class Sim:
    checks: list[tuple[str, bool, str]]
    result: str
    log: str

    @property
    def passed(self) -> bool:
        return self.result.startswith("PASS") and self.checks and all(ok for _, ok, _ in self.checks)


def simulate(work: Path, dist: Path, netlist_path: Path | None = None, name: str = "sim") -> Sim:
    """Icarus on the routed netlist (or another one) with our models from the dist and the kit's."""
    d = Path(work) / name
    d.mkdir(parents=True, exist_ok=True)
    src = netlist_path or results_dir(work) / "6_final.v"
    cmd = ["iverilog", "-g2012", "-o", str(d / "tb.vvp"), "-s", "tb_reg4", str(REG4_DIR / "tb_reg4.v"),
           str(src), str(Path(dist) / "verilog" / "secells.v"), str(pdk.KIT_VERILOG)]
    comp = subprocess.run(cmd, cwd=d, capture_output=True, text=True, timeout=300)
    if comp.returncode != 0:
        return Sim([], "FAIL iverilog: " + comp.stderr.strip().splitlines()[-1], comp.stderr)
    run = subprocess.run(["vvp", "-n", str(d / "tb.vvp")], cwd=d, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    (d / "sim.log").write_text(log)
    checks = [(m.group(1), m.group(2) == "PASS", m.group(3).strip())
              for m in re.finditer(r"^CHECK (\S+) (PASS|FAIL) (.*)$", log, re.M)]
    m = re.search(r"^RESULT (.*)$", log, re.M)
    return Sim(checks, m.group(1) if m else "FAIL no RESULT line", log)


# ---------------------------------------------------------------- the whole run
@dataclass
class Reg4Result:
    work: Path
    dist: Path
    flow_seconds: float
    steps: dict[str, float]
    floor: Floor
    route_violations: int | None
    copies: Copies
    no_liberty: list[str] = field(default_factory=list)   # our cells in the design without a Liberty view
    seconds: dict[str, float] = field(default_factory=dict)
    drc: drc.DrcResult | None = None
    lvs: lvs.LvsResult | None = None
    sta: dict[str, Sta] = field(default_factory=dict)
    access: Access | None = None
    sim: Sim | None = None
    picture: Path | None = None
    cores: int = 2                     # ORFS's NUM_CORES

    @property
    def ours(self) -> list[str]:
        return [m for m in self.floor.instances if m.startswith("sec_")]


def picture(work: Path) -> Path | None:
    """The routed block from OpenROAD's GUI, offscreen (blocks/reg4/picture.tcl)."""
    png = Path(work) / "reg4.png"
    env = dict(os.environ, ODB=str(results_dir(work) / "6_final.odb"), PNG=str(png), QT_QPA_PLATFORM="offscreen")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REG4_DIR / "picture.tcl")], cwd=work,
                   env=env, capture_output=True, text=True, timeout=300)
    return png if png.exists() else None


def run(work: Path = WORK, dist: Path | None = None, checks=("drc", "lvs", "sta", "access", "sim", "picture"),
        cores: int = 2, reuse: bool = False) -> Reg4Result:
    """The flow and its checks into `work`. `reuse`: take ORFS's results already in `work` (no
    flow time then)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    dist = Path(dist).resolve() if dist else distmod.build()
    flow_s, steps = (0.0, {}) if reuse else orfs(work, dist, cores)
    res = results_dir(work)
    sizes = lef_sizes([pdk.KIT_LEF, dist / "lef" / "secells.lef"])
    r = Reg4Result(work, dist, flow_s, steps, floor(res / "6_final.def", sizes), route_violations(work),
                   copies(res / "6_final.v"), missing_liberty(dist), cores=cores)
    t = r.seconds
    if "lvs" in checks:
        t0 = time.time()
        r.lvs = lvs.klayout(res / "6_final.gds", write_cdl(work, dist), TOP, work / "lvs", deep=True,
                            cell_cdl=False)
        t["lvs"] = time.time() - t0
    if "sta" in checks:
        t0 = time.time()
        r.sta = {c: sta(work, dist, c) for c in CORNERS}
        t["sta"] = time.time() - t0
    if "access" in checks:
        t0 = time.time()
        r.access = access_points(work, (logs_dir(work) / "5_2_route.log").read_text(), res / "6_final.odb")
        t["access"] = time.time() - t0
    if "sim" in checks:
        t0 = time.time()
        r.sim = simulate(work, dist)
        t["sim"] = time.time() - t0
    if "picture" in checks:
        r.picture = picture(work)
    if "drc" in checks:
        t0 = time.time()
        r.drc = drc.run(res / "6_final.gds", TOP, work / "drc")
        t["drc"] = time.time() - t0
    return r


def main(argv=None) -> int:
    from secells.flow.reg4report import report
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work", type=Path, default=WORK)
    ap.add_argument("--dist", type=Path, help="a `make dist` folder (default: build it into build/dist/secells)")
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--no-report", action="store_true", help="do not write reports/reg4.md and reports/reg4.png")
    ap.add_argument("--reuse", action="store_true", help="check ORFS's results already in --work (no flow run)")
    a = ap.parse_args(argv)
    r = run(a.work, a.dist, cores=a.cores, reuse=a.reuse)
    text = report(r)
    print(text)
    (r.work / "reg4.md").write_text(text)
    if not a.no_report:
        (REPORTS / "reg4.md").write_text(text)
        if r.picture:
            shutil.copy(r.picture, REPORTS / "reg4.png")
    ok = (r.lvs.match and r.drc.count == 0 and r.route_violations == 0 and r.sim.passed)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
