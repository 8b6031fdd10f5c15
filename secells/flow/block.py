"""allcells: a small block that places and routes every cell of the library beside kit cells.

    python3 -m secells.flow.block [--work DIR] [--no-drc] [--no-lvs]     # flow + checks + reports/block.md

Steps (everything is written under build/block/ unless told otherwise):
  1. the block's Verilog is generated from the cell list (every cell twice, double height included, kit flip-flops,
     buffers and XORs around them; the committed blocks/allcells/allcells.v must equal it);
  2. Yosys maps it (our cells are black boxes with (* keep *)); 3. OpenROAD (blocks/allcells/flow.tcl)
  floorplans, powers, places, fills, routes and extracts; 4. KLayout merges the DEF with the kit's
  and our GDS; 5. OpenROAD write_cdl writes the routed netlist as CDL (masters: kit CDL and our
  hand-written CDLs); 6. the kit's run_drc.py --no_density and run_lvs.py --run_mode=deep;
  7. OpenSTA with the kit's and our Liberty and the block's SPEF; 8. access points per pin, read
  from the routed ODB (written by the detailed router's pin access).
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

from secells.paths import BUILD, LIB_DIR, REPORTS, ROOT
from secells.draw.gds import cell_gds
from secells.draw import cells
from secells.check import drc, lvs
from secells.flow.blockverilog import ROW_HEIGHT, TOP, BlockError, blackboxes, block_cells, verilog
from secells.views import lef
from secells.tech import pdk

BLOCK_DIR = ROOT / "blocks" / "allcells"
WORK = BUILD / "block"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
FILLERS = ("sg13g2_decap_8", "sg13g2_decap_4", "sg13g2_fill_2", "sg13g2_fill_1")
LIBERTY = {c: LIB_DIR / f"secells_{s}.lib" for c, s in
           (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"))}
CLOCK_PERIOD = 10.0   # ns; the SDC in blocks/allcells/allcells.sdc says the same


# ---------------------------------------------------------------- running tools
def _run(cmd, log: Path, cwd: Path, env=None, timeout=1800) -> str:
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    text = p.stdout + p.stderr
    log.write_text(text)
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-25:])
        raise BlockError(f"{cmd[0]} failed (exit {p.returncode}); see {log}\n{tail}")
    return text


def liberty_files() -> dict[str, list[Path]]:
    """Per corner: the kit's Liberty and ours (ours only if it exists)."""
    return {c: [pdk.KIT_LIB[c]] + ([LIBERTY[c]] if LIBERTY[c].exists() else []) for c in LIBERTY}


def have_liberty() -> bool:
    return all(p.exists() for p in LIBERTY.values())


def synthesize(work: Path, names: list[str]) -> Path:
    work = Path(work).resolve()
    src = work / f"{TOP}.v"
    src.write_text(verilog(names))
    bb = work / "secells_bb.v"
    bb.write_text(blackboxes(names))
    out = work / f"{TOP}_synth.v"
    script = work / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {pdk.KIT_LIB['typ']}",
        f"read_verilog -lib {bb}",
        f"read_verilog {src}",
        f"synth -top {TOP} -flatten",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {pdk.KIT_LIB['typ']}",
        f"write_verilog -noattr -noexpr -nodec {out}",
    ]) + "\n")
    _run(["yosys", "-q", "-l", str(work / "synth.log"), "-s", str(script)], work / "synth.out", work)
    return out


def die_size(lef_path: Path, netlist: Path, util: float = 0.35) -> tuple[float, float]:
    """A square-ish die for the netlist's cell area at `util` (core), on the site/row grid."""
    text = netlist.read_text()
    sizes = {}
    for path in (pdk.KIT_LEF, lef_path):
        for m in re.finditer(r"^MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(path).read_text(),
                             re.M | re.S):
            sizes[m.group(1)] = float(m.group(2)) * float(m.group(3))
    area = sum(sizes[m] for m in re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.M) if m in sizes)
    side = (area / util) ** 0.5
    rows = max(4, round(side / ROW_HEIGHT))
    w = round(area / util / (rows * ROW_HEIGHT) / 0.48 + 0.5) * 0.48
    margin = 2 * ROW_HEIGHT
    return round(w + 2 * margin, 2), round(rows * ROW_HEIGHT + 2 * margin, 2)


def place_and_route(work: Path, our_lef: Path, netlist: Path) -> str:
    die_w, die_h = die_size(our_lef, netlist)
    libs = [str(p) for p in liberty_files()["typ"]]
    env = dict(os.environ, TECH_LEF=str(pdk.TECH_LEF), KIT_LEF=str(pdk.KIT_LEF), OUR_LEF=str(our_lef),
               NETLIST=str(netlist), SDC=str(BLOCK_DIR / f"{TOP}.sdc"), LIBS=" ".join(libs),
               DIE_W=f"{die_w:.2f}", DIE_H=f"{die_h:.2f}", CORE_MARGIN=f"{2 * ROW_HEIGHT:.2f}",
               RCX_RULES=str(PLATFORM / "IHP_rcx_patterns.rules"), SETRC=str(PLATFORM / "setRC.tcl"),
               COMMON_TCL=str(ROOT / "blocks" / "common"), OUT=str(work), THREADS=os.environ.get("BLOCK_THREADS", "2"))
    log = _run(["openroad", "-no_init", "-no_splash", "-exit", str(BLOCK_DIR / "flow.tcl")],
               work / "openroad.log", work, env=env)
    if "FLOW DONE" not in log:
        raise BlockError(f"flow.tcl did not finish; see {work / 'openroad.log'}")
    return log


def merge_gds(work: Path, lefs: list[Path], gds_files: list[Path]) -> Path:
    """DEF + kit GDS + our GDS -> one GDS (KLayout, as ORFS's util/def2stream.py does it, with the
    platform's layer map): the DEF's cells are emptied and filled from the GDS files."""
    import klayout.db as kdb
    tech = kdb.Technology()
    tech.load(str(PLATFORM / "sg13g2.lyt"))
    opts = tech.load_layout_options
    cfg = opts.lefdef_config
    cfg.map_file = str(PLATFORM / "sg13g2.map")
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    opts.lefdef_config = cfg
    ly = kdb.Layout()
    ly.read(str(work / f"{TOP}.def"), opts)
    top_index = ly.cell(TOP).cell_index()
    for c in ly.each_cell():
        if c.cell_index() != top_index and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    out_ly = kdb.Layout()
    out_ly.dbu = ly.dbu
    out_ly.create_cell(TOP).copy_tree(ly.cell(TOP))
    empty = sorted(c.name for c in out_ly.each_cell() if c.is_empty())
    if empty:
        raise BlockError(f"GDS merge: no GDS for {', '.join(empty)}")
    out = work / f"{TOP}.gds"
    out_ly.write(str(out))
    return out


def write_cdl(work: Path, names: list[str]) -> Path:
    """The routed netlist as CDL (OpenROAD write_cdl), with the masters' subcircuits appended."""
    ours = work / "secells.cdl"
    ours.write_text("\n".join(cells.info(n).cdl.read_text() for n in names))
    block_cdl = work / f"{TOP}_routed.cdl"
    tcl = work / "write_cdl.tcl"
    tcl.write_text(f"read_db {work / (TOP + '.odb')}\n"
                   f"write_cdl -include_fillers -masters {{{pdk.KIT_CDL} {ours}}} {block_cdl}\n")
    _run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], work / "write_cdl.log", work)
    text = block_cdl.read_text()
    full = work / f"{TOP}.cdl"
    if ".INCLUDE" in text.upper() or "sg13g2_inv_1 " in text and ".SUBCKT sg13g2_inv_1" in text:
        full.write_text(text)
    else:
        full.write_text(text + "\n" + pdk.KIT_CDL.read_text() + "\n" + ours.read_text())
    return full


# ---------------------------------------------------------------- access points
@dataclass
class Access:
    per_pin: dict[tuple[str, str], float]        # (master, pin) -> access points per placement pattern
    patterns: dict[str, int]                     # master -> distinct pin-access patterns in the block
    no_pref: list[str]                           # instance pins with no (preferred) access point
    drt: dict[str, int]                          # the detailed router's own summary (#stdCellPinNoAp ...)


def access_points(work: Path, route_log: str, odb: Path | None = None) -> Access:
    """Access points per pin from a routed ODB (default: the allcells block's), with the detailed
    router's summary parsed from its log."""
    env = dict(os.environ, ODB=str(odb or work / f"{TOP}.odb"))
    text = _run(["openroad", "-no_init", "-no_splash", "-exit", str(BLOCK_DIR / "access.tcl")],
                work / "access.log", work, env=env)
    counts: dict[tuple[str, str], int] = {}
    patterns: dict[str, int] = {}
    no_pref = []
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "AP":
            counts[(f[1], f[2])] = counts.get((f[1], f[2]), 0) + 1
        elif f[0] == "PATTERNS":
            patterns[f[1]] = int(f[2])
        elif f[0] == "ITERM" and f[4] == "0":
            no_pref.append(f"{f[1]}/{f[3]} ({f[2]})")
    per_pin = {k: n / max(1, patterns.get(k[0], 1)) for k, n in counts.items()}
    drt = {k: int(v) for k, v in re.findall(r"^#(\w+)\s*=\s*(\d+)", route_log, re.M)}
    return Access(per_pin, patterns, no_pref, drt)


# ---------------------------------------------------------------- static timing
@dataclass
class Sta:
    worst_slack: float | None      # ns, setup, typical corner
    worst_hold: float | None
    unannotated: int               # nets without parasitics
    unlinked: list[str]            # cells without a Liberty model
    log: str


def sta(work: Path, corner: str = "typ") -> Sta:
    libs = liberty_files()[corner]
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text("\n".join([f"read_liberty {p}" for p in libs] + [
        f"read_verilog {work / (TOP + '_routed.v')}",
        f"link_design {TOP}",
        f"read_sdc {BLOCK_DIR / (TOP + '.sdc')}",
        f"read_spef {work / (TOP + '.spef')}",
        "set_propagated_clock [all_clocks]",
        "report_parasitic_annotation -report_unannotated",
        "report_checks -path_delay max -fields {slew cap input_pins} -digits 3",
        "report_checks -path_delay min -digits 3",
        "puts \"WORST_SETUP [sta::worst_slack_cmd max]\"",
        "puts \"WORST_HOLD [sta::worst_slack_cmd min]\"",
    ]) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=work, capture_output=True, text=True,
                       timeout=600)
    log = p.stdout + p.stderr
    (work / f"sta_{corner}.log").write_text(log)
    unlinked = sorted(set(re.findall(r"(?:module|cell) '?(\w+)'? not found", log)))
    unann = 0
    m = re.search(r"Found \d+ unannotated drivers\.\n((?:\s+\S+\n)*)", log)
    if m:       # the supply ports are not routed signal nets
        connected = _connected_pins(work / f"{TOP}_routed.v")
        unann = len([n for n in m.group(1).split() if n not in ("VDD", "VSS")
                     and ("/" not in n or n in connected)])   # an unconnected output drives no net

    def num(key):
        m = re.search(rf"^{key} (-?[\d.eE+-]+)", log, re.M)
        return float(m.group(1)) * 1e9 if m else None      # sta::worst_slack_cmd answers in seconds
    if p.returncode != 0 or "Error" in log:
        unlinked = unlinked or [f"sta failed: {log.strip().splitlines()[-1] if log.strip() else p.returncode}"]
    return Sta(num("WORST_SETUP"), num("WORST_HOLD"), unann, unlinked, log)


def _connected_pins(netlist: Path) -> set[str]:
    """inst/PIN of every instance pin connected to a net in a structural Verilog netlist."""
    out = set()
    for m in re.finditer(r"^\s*\w+\s+(\\?\S+)\s*\((.*?)\);", netlist.read_text(), re.M | re.S):
        inst = m.group(1).lstrip("\\")
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", m.group(2)):
            if net:
                out.add(f"{inst}/{pin}")
    return out


# ---------------------------------------------------------------- the whole run
@dataclass
class BlockResult:
    work: Path
    cells: list[str]                      # our cells in the block (every cell of the library)
    instances: dict[str, int]             # master -> instances (logic cells, no fillers)
    fillers: int
    flow_seconds: float                   # synthesis + place and route + extraction
    seconds: dict[str, float] = field(default_factory=dict)
    route_violations: int | None = None
    drc: drc.DrcResult | None = None
    lvs: lvs.LvsResult | None = None
    sta: Sta | None = None
    access: Access | None = None

    @property
    def cell_count(self) -> int:
        return sum(self.instances.values())


def _instances(netlist: Path) -> dict[str, int]:
    out: dict[str, int] = {}
    for m in re.findall(r"^\s*(s\w+)\s+\S+\s*\(", netlist.read_text(), re.M):
        if not re.match(r"sg13g2_(fill|decap)", m):
            out[m] = out.get(m, 0) + 1
    return out


def run(work: Path = WORK, lef_path: Path | None = None, checks=("drc", "lvs", "sta", "access"),
        stop_on_lvs_fail: bool = False) -> BlockResult:
    """The whole flow into `work`. `lef_path`: our LEF to use instead of one freshly written from
    the GDS (the negative control passes a damaged one)."""
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    names_all = cells.names()
    gds = {n: cell_gds(n) for n in names_all}
    our_lef = work / "secells.lef"
    if lef_path:
        shutil.copy(lef_path, our_lef)
    else:
        lef.write_lef({n: cells.info(n).pins for n in names_all}, our_lef)
    names = block_cells(our_lef)
    t = {}
    t0 = time.time()
    netlist = synthesize(work, names)
    t["synthesis"] = time.time() - t0
    t1 = time.time()
    log = place_and_route(work, our_lef, netlist)
    t["place_route_extract"] = time.time() - t1
    flow = time.time() - t0
    m = re.findall(r"Number of violations = (\d+)", log)
    res = BlockResult(work, names, _instances(work / f"{TOP}_routed.v"), _count_fillers(work),
                      flow, t, int(m[-1]) if m else None)
    t1 = time.time()
    merged = merge_gds(work, [pdk.TECH_LEF, pdk.KIT_LEF, our_lef], [pdk.KIT_GDS] + [gds[n] for n in names])
    cdl = write_cdl(work, names)
    t["merge_gds_cdl"] = time.time() - t1
    if "lvs" in checks:
        t1 = time.time()
        res.lvs = lvs.klayout(merged, cdl, TOP, work / "lvs", deep=True, cell_cdl=False)
        t["lvs"] = time.time() - t1
        if stop_on_lvs_fail and not res.lvs.match:
            return res
    if "sta" in checks:
        t1 = time.time()
        res.sta = sta(work, "typ")
        t["sta"] = time.time() - t1
    if "access" in checks:
        t1 = time.time()
        res.access = access_points(work, log)
        t["access"] = time.time() - t1
    if "drc" in checks:
        t1 = time.time()
        res.drc = drc.run(merged, TOP, work / "drc")
        t["drc"] = time.time() - t1
    return res


def _count_fillers(work: Path) -> int:
    return len(re.findall(r"^\s*-\s+\S+\s+sg13g2_(?:fill|decap)_\d+\b", (work / f"{TOP}.def").read_text(), re.M))


# ---------------------------------------------------------------- report
def report(res: BlockResult) -> str:
    ours = {m: n for m, n in res.instances.items() if m in res.cells}
    kit = {m: n for m, n in res.instances.items() if m not in res.cells}
    L = ["# allcells block: OpenROAD place and route of every cell of the library",
         "",
         "Generated by `python3 -m secells.flow.block` (secells/flow/block.py); flow in blocks/allcells/. Do not edit.",
         "",
         "| item | value |", "|---|---|",
         f"| logic cells | {res.cell_count} ({sum(ours.values())} ours: "
         + ", ".join(f"{m} x{n}" for m, n in sorted(ours.items())) + "; "
         + f"{sum(kit.values())} kit: " + ", ".join(f"{m} x{n}" for m, n in sorted(kit.items())) + ") |",
         f"| fillers/decaps | {res.fillers} |",
         f"| flow time (synthesis + P&R + extraction) | {res.flow_seconds:.1f} s |",
         f"| detailed-route violations | {res.route_violations} |"]
    if res.drc:
        L.append(f"| DRC (run_drc.py --no_density, merged GDS) | {res.drc.count}"
                 + (f" ({', '.join(f'{r} x{n}' for r, n in sorted(res.drc.by_rule.items()))})" if res.drc.count else "")
                 + " |")
    if res.lvs:
        L.append(f"| LVS (run_lvs.py --run_mode=deep vs write_cdl + cell CDLs) | "
                 f"{'match' if res.lvs.match else 'MISMATCH'} ({res.lvs.detail}) |")
    if res.sta:
        L.append(f"| worst setup slack, typ 1.20 V 25 C, SPEF, 10 ns clock | {res.sta.worst_slack:.3f} ns |")
        L.append(f"| worst hold slack, typ | {res.sta.worst_hold:.3f} ns |")
        L.append(f"| unannotated nets / unlinked cells | {res.sta.unannotated} / {len(res.sta.unlinked)} |")
    else:
        L.append("| worst slack at typ | not run: our Liberty (lib/secells_*.lib) is not there yet |")
    L.append("| step times | " + ", ".join(f"{k} {v:.1f} s" for k, v in res.seconds.items()) + " |")
    if res.access:
        a = res.access
        L += ["", "## Access points per pin",
              "",
              "From the routed ODB: the access points the detailed router's pin access generated for each",
              "master pin, divided by the number of placement patterns (unique instance classes) of that master",
              "in the block. The detailed router's summary: "
              + ", ".join(f"#{k} = {v}" for k, v in a.drt.items() if k.startswith("stdCell")) + ".",
              f"Instance pins with no access point: {len(a.no_pref)}"
              + (f" ({', '.join(a.no_pref)})" if a.no_pref else "") + ".", "",
              "| cell | ours/kit | patterns | access points per pin |", "|---|---|---|---|"]
        masters = sorted({m for m, _ in a.per_pin}, key=lambda m: (m not in res.cells, m))
        for m in masters:
            pins = ", ".join(f"{p} {v:g}" for (mm, p), v in sorted(a.per_pin.items()) if mm == m)
            L.append(f"| {m} | {'ours' if m in res.cells else 'kit'} | {a.patterns.get(m, 0)} | {pins} |")
        for side, sel in (("ours", lambda m: m in res.cells), ("kit", lambda m: m not in res.cells)):
            vals = [v for (m, _), v in a.per_pin.items() if sel(m)]
            if vals:
                L.append(f"\nMean over {side} pins: {sum(vals) / len(vals):.1f} (min {min(vals):g}, max {max(vals):g}).")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work", type=Path, default=WORK)
    ap.add_argument("--no-drc", action="store_true")
    ap.add_argument("--no-report", action="store_true")
    a = ap.parse_args(argv)
    checks = ("lvs", "sta", "access") + (() if a.no_drc else ("drc",))
    res = run(a.work, checks=checks)
    text = report(res)
    print(text)
    if not a.no_report:
        REPORTS.mkdir(exist_ok=True)
        (REPORTS / "block.md").write_text(text)
    ok = (res.lvs is None or res.lvs.match) and (res.drc is None or res.drc.count == 0)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
