"""Liberty writer (deterministic, byte for byte); the reader is secells.tech.libread.

Units and conventions follow the kit's sg13g2_stdcell Liberty so the files sit beside
it in OpenSTA/OpenROAD-flow-scripts: 1 ns, 1 pF, 1 V, 1 uA, 1 pW, 1 kohm; 50 % delay
thresholds; 20-80 % slews with slew_derate_from_library 1; table_lookup NLDM;
cell_footprint on every cell; ff/latch/statetable groups; clock_gating_integrated_cell.

liberty-parser's writer is not used because it re-spells unquoted names (0_1k), and our writer must
be deterministic and minimal.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from secells.char import deck
from secells.char.characterize import characterize
from secells.char.settings import DEFAULT_GRID, MIN_LOAD, SLEW_INDEX, Grid
from secells.char.spec import CellSpec, cell_area, default_cells, is_kit, load_cell
from secells.draw.cells import liberty_corners
from secells.tech.corners import CORNERS, Corner, lib_path



def _f(x: float) -> str:
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        raise ValueError("non-finite value in Liberty table")
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def _list(v) -> str:
    return '"' + ", ".join(_f(x) for x in v) + '"'


class LibertyError(Exception):
    pass


def _finite(tab, what: str):
    """The table as an array; a point the simulation did not measure is an error, not filled in."""
    a = np.array(tab, dtype=float)
    bad = np.argwhere(~np.isfinite(a))
    if len(bad):
        raise LibertyError(f"{what}: {len(bad)} point(s) not measured, first at index {tuple(int(i) for i in bad[0])}")
    return a


class W:
    def __init__(self):
        self.lines = []
        self.ind = 0
        self.groups = []       # the open groups, for error messages

    @property
    def where(self) -> str:
        return " ".join(g for g in self.groups if not g.startswith("timing")) + " "

    def a(self, s):
        self.lines.append("  " * self.ind + s)

    def open(self, s):
        self.a(s + " {")
        self.ind += 1
        self.groups.append(s)

    def close(self):
        self.ind -= 1
        self.groups.pop()
        self.a("}")

    def table(self, name, tmpl, values, idx1, idx2=None):
        a = _finite(values, f"{self.where}{name}")
        self.open(f"{name} ({tmpl})")
        self.a(f"index_1 ({_list(idx1)});")
        if idx2 is not None:
            self.a(f"index_2 ({_list(idx2)});")
        if a.ndim == 1:
            self.a(f"values ({_list(a)});")
        else:
            self.a("values ( \\")
            for r, row in enumerate(a):
                self.a("  " + _list(row) + (", \\" if r < len(a) - 1 else " \\"))
            self.a(");")
        self.close()


def _when(d: dict, order: list[str]) -> str:
    return "&".join(("" if d[p] else "!") + p for p in order if p in d and d[p] is not None)


def header(w: W, corner: Corner, name: str, grids=(DEFAULT_GRID,)):
    w.open(f"library ({name})")
    for s in [
        'comment : "secells: characterized with ngspice 45 by secells.characterize";',
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        'current_unit : "1uA";',
        'leakage_power_unit : "1pW";',
        'pulling_resistance_unit : "1kohm";',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0.006;",
        "default_input_pin_cap : 0.006;",
        "default_leakage_power_density : 0;",
        "default_max_capacitance : 0.3;",
        "default_max_fanout : 8;",
        f"default_max_transition : {_f(SLEW_INDEX[-1])};",
        "default_output_pin_cap : 0;",
        "in_place_swap_mode : match_footprint;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "nom_process : 1;",
        f"nom_temperature : {_f(corner.temp)};",
        f"nom_voltage : {_f(corner.vdd)};",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
    ]:
        w.a(s)
    w.open(f"operating_conditions ({name})")
    w.a("process : 1;")
    w.a(f"temperature : {_f(corner.temp)};")
    w.a(f"voltage : {_f(corner.vdd)};")
    w.close()
    w.a(f"default_operating_conditions : {name};")
    for g in grids:
        _templates(w, g)


def _names(g: Grid) -> tuple[str, str, str, str]:
    """Template names of a grid: delay, power, constraint, min pulse width."""
    n, m, k = len(g.slew), len(g.load), len(g.cons)
    return (f"secells_delay_{n}x{m}", f"secells_power_{n}x{m}", f"secells_constraint_{k}x{k}",
            f"secells_mpw_{k}")


def _templates(w: W, g: Grid):
    delay_t, power_t, cons_t, mpw_t = _names(g)
    w.open(f"lu_table_template ({delay_t})")
    w.a("variable_1 : input_net_transition;")
    w.a("variable_2 : total_output_net_capacitance;")
    w.a(f"index_1 ({_list(g.slew)});")
    w.a(f"index_2 ({_list(g.load)});")
    w.close()
    w.open(f"power_lut_template ({power_t})")
    w.a("variable_1 : input_transition_time;")
    w.a("variable_2 : total_output_net_capacitance;")
    w.a(f"index_1 ({_list(g.slew)});")
    w.a(f"index_2 ({_list(g.load)});")
    w.close()
    w.open(f"lu_table_template ({cons_t})")
    w.a("variable_1 : constrained_pin_transition;")
    w.a("variable_2 : related_pin_transition;")
    w.a(f"index_1 ({_list(g.cons)});")
    w.a(f"index_2 ({_list(g.cons)});")
    w.close()
    w.open(f"lu_table_template ({mpw_t})")
    w.a("variable_1 : constrained_pin_transition;")
    w.a(f"index_1 ({_list(g.cons)});")
    w.close()


def write_cell(w: W, spec: CellSpec, res: dict, area: float):
    L = spec.liberty
    g = spec.grid
    delay_t, power_t, cons_t, mpw_t = _names(g)
    w.open(f"cell ({spec.name})")
    w.a(f"area : {_f(area)};")
    fp = L.get("footprint") or spec.name.rsplit("_", 1)[0]
    w.a(f'cell_footprint : "{fp}";')
    if L.get("clock_gating_integrated_cell"):
        w.a(f'clock_gating_integrated_cell : "{L["clock_gating_integrated_cell"]}";')
    if L.get("dont_use"):
        w.a("dont_use : true;")
    stateful = spec.kind != "comb"
    # leakage: one entry per distinct `when`
    groups = {}
    for e in res["leakage"]:
        d = dict(e["inputs"])
        order = list(spec.inputs)
        if stateful:
            d.update(e["outputs"])
            order += list(spec.outputs)
        groups.setdefault(_when(d, order), []).append(e["value"])
    vals = [float(np.mean(v)) for v in groups.values()]
    w.a(f"cell_leakage_power : {_f(float(np.mean(vals)))};")
    for when, v in groups.items():
        w.open("leakage_power ()")
        w.a(f"value : {_f(float(np.mean(v)))};")
        w.a(f'when : "{when}";')
        w.close()
    # state groups
    latch = L.get("latch") if spec.kind in ("ff", "latch") else None
    _state_groups(w, L["ff"] if spec.kind == "ff" else None, latch)
    if not latch and "statetable" in L:
        S = L["statetable"]
        ins = S["inputs"] if isinstance(S["inputs"], str) else " ".join(S["inputs"])
        w.open(f'statetable ("{ins}", "{S["internal"]}")')
        rows = list(S["table"])
        w.a('table : "' + rows[0] + (" ,\\" if len(rows) > 1 else '";'))
        for k, r in enumerate(rows[1:]):
            w.a("         " + r + (" ,\\" if k < len(rows) - 2 else '";'))
        w.close()
        w.open(f'pin ({S["internal"]})')
        w.a('direction : "internal";')
        w.a(f'internal_node : "{S["internal"]}";')
        w.close()
    funcs = L.get("functions", {})
    sfuncs = L.get("state_function", {})
    for o in spec.outputs:
        w.open(f"pin ({o})")
        if L.get("clock_gating_integrated_cell"):
            w.a("clock_gate_out_pin : true;")
        w.a('direction : "output";')
        if o in funcs:
            w.a(f'function : "{funcs[o]}";')
        if o in sfuncs:
            w.a(f'state_function : "{sfuncs[o]}";')
        w.a(f"min_capacitance : {_f(MIN_LOAD)};")
        w.a(f"max_capacitance : {_f(spec.max_cap)};")
        arcs = [a for a in res["arcs"] if a["output"] == o]
        for a in arcs:
            t = a["tables"]
            w.open("timing ()")
            w.a(f'related_pin : "{a["related"]}";')
            w.a(f"timing_sense : {a['sense']};")
            w.a(f"timing_type : {a['type']};")
            for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if n in t:
                    w.table(n, delay_t, t[n], g.slew, g.load)
            w.close()
        for a in arcs:
            t = a["tables"]
            w.open("internal_power ()")
            w.a(f'related_pin : "{a["related"]}";')
            for n in ("rise_power", "fall_power"):
                if n in t:
                    w.table(n, power_t, t[n], g.slew, g.load)
            w.close()
        w.close()
    clocks = set()
    for c in res["constraints"] + res["mpw"]:
        clocks.add(c.get("related", c["pin"]))
    if L.get("clock_pin"):
        clocks.add(L["clock_pin"])
    for p in spec.inputs:
        pc = res["pins"][p]
        w.open(f"pin ({p})")
        if p in clocks:
            w.a("clock : true;")
        if L.get("clock_gating_integrated_cell"):
            if p == L.get("clock_pin"):
                w.a("clock_gate_clock_pin : true;")
            if p == L.get("enable_pin"):
                w.a("clock_gate_enable_pin : true;")
        w.a('direction : "input";')
        if p in L.get("nextstate_type", {}):
            w.a(f"nextstate_type : {L['nextstate_type'][p]};")
        w.a(f"max_transition : {_f(SLEW_INDEX[-1])};")
        rc, fc = pc["rise_capacitance"], pc["fall_capacitance"]
        w.a(f"capacitance : {_f((rc + fc) / 2)};")
        w.a(f"rise_capacitance : {_f(rc)};")
        w.a(f"rise_capacitance_range ({_f(pc['rise_capacitance_range'][0])}, {_f(pc['rise_capacitance_range'][1])});")
        w.a(f"fall_capacitance : {_f(fc)};")
        w.a(f"fall_capacitance_range ({_f(pc['fall_capacitance_range'][0])}, {_f(pc['fall_capacitance_range'][1])});")
        for c in res["constraints"]:
            if c["pin"] != p:
                continue
            w.open("timing ()")
            w.a(f'related_pin : "{c["related"]}";')
            w.a(f"timing_type : {c['type']};")
            for n in ("rise_constraint", "fall_constraint"):
                if n in c["tables"]:
                    w.table(n, cons_t, c["tables"][n], g.cons, g.cons)
            w.close()
        for c in res["mpw"]:
            if c["pin"] != p:
                continue
            w.open("timing ()")
            w.a(f'related_pin : "{p}";')
            w.a("timing_type : min_pulse_width;")
            for n in ("rise_constraint", "fall_constraint"):
                if n in c["tables"]:
                    w.table(n, mpw_t, c["tables"][n], g.cons)
            w.close()
        w.close()
    if L.get("test_cell"):
        _test_cell(w, spec)
    w.close()


def _state_groups(w: W, ff: dict | None, latch: dict | None):
    """The ff group and a latch group (the PFF's ERROR: a state of its own beside the flip-flop)."""
    if ff:
        w.open("ff (IQ,IQN)")
        for k in ("clear", "preset", "clocked_on", "next_state"):
            if ff.get(k):
                w.a(f'{k} : "{ff[k]}";')
        w.close()
    if latch:
        q = latch.get("state", "IQ")
        w.open(f"latch ({q},{q}N)")
        for k in ("clear", "preset", "data_in", "enable"):
            if latch.get(k):
                w.a(f'{k} : "{latch[k]}";')
        w.close()


def _test_cell(w: W, spec: CellSpec):
    """A scan flip-flop's test_cell, as the kit's sg13g2_sdfbbp_1 has it: the cell's pins, the scan
    chain's marked by signal_type, and its state groups as they work with scan disabled
    ([liberty] test_cell: next_state of the ff, data_in of the latch, signal_type per pin)."""
    L, tc = spec.liberty, spec.liberty["test_cell"]
    sig = tc.get("signal_type", {})
    w.open("test_cell ()")
    for p in list(spec.outputs) + list(spec.inputs):
        w.open(f"pin ({p})")
        w.a(f'direction : "{"output" if p in spec.outputs else "input"}";')
        if p in L.get("functions", {}):
            w.a(f'function : "{L["functions"][p]}";')
        if p in sig:
            w.a(f"signal_type : {sig[p]};")
        w.close()
    ff = dict(L["ff"], next_state=tc["next_state"]) if spec.kind == "ff" else None
    latch = dict(L["latch"], data_in=tc["data_in"]) if L.get("latch") else None
    _state_groups(w, ff, latch)
    w.close()


def table_grids(specs: list[CellSpec]) -> list[Grid]:
    """One grid per set of table templates the cells use, the default first.  Grids that differ
    only in how they are simulated (preamble step, states per arc) share their templates; two
    grids whose templates would have one name but other indices are an error."""
    by_name = {_names(DEFAULT_GRID): DEFAULT_GRID}
    for s in sorted(specs, key=lambda s: s.name):
        g, n = s.grid, _names(s.grid)
        if n not in by_name:
            by_name[n] = g
        elif (by_name[n].slew, by_name[n].load, by_name[n].cons) != (g.slew, g.load, g.cons):
            raise LibertyError(f"{s.name}: its [char] grid's tables would be named {n[0]}, as another "
                               f"grid's with other indices")
    return [DEFAULT_GRID] + sorted((g for n, g in by_name.items() if g is not DEFAULT_GRID), key=_names)


def write_library(corner: Corner, cells: list[tuple[CellSpec, dict, float]]) -> str:
    w = W()
    header(w, corner, corner.liberty_name, table_grids([c[0] for c in cells]))
    for spec, res, area in sorted(cells, key=lambda c: c[0].name):
        write_cell(w, spec, res, area)
    w.close()
    return "\n".join(w.lines) + "\n"


def write_lib_files(cells: list[str], corners=("typ", "slow", "fast"), jobs: int | None = None,
                    out_dir: Path | None = None) -> list[Path]:
    """Characterize (or take from build/char) and write lib/secells_<corner>.lib files."""
    if jobs:
        deck.set_jobs(jobs)
    specs = {c: load_cell(c) for c in cells}
    # a cell whose cell.toml leaves a corner out (`[views] liberty_corners`) is not in that file
    work = [(c, k) for k in corners for c in cells if is_kit(c) or k in liberty_corners(c)]
    with ThreadPoolExecutor(max(1, len(work))) as ex:
        results = dict(zip(work, ex.map(lambda ck: characterize(specs[ck[0]], ck[1]), work)))
    paths = []
    for k in corners:
        text = write_library(CORNERS[k], [(specs[c], results[(c, k)], cell_area(c)) for c in cells
                                          if (c, k) in results])
        p = lib_path(k, out_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        paths.append(p)
    return paths


def main(argv=None):
    """python3 -m secells.views.liberty --cells sec_a sec_b --corners typ slow fast [--jobs N]"""
    ap = argparse.ArgumentParser(description="Characterize cells and write the Liberty files")
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--corners", nargs="*", default=["typ", "slow", "fast"])
    ap.add_argument("--jobs", type=int, default=deck.JOBS)
    a = ap.parse_args(argv)
    t0 = time.time()
    cells = a.cells or default_cells()
    for p in write_lib_files(cells, a.corners, a.jobs):
        print(p)
    print(f"characterized {len(cells)} cells x {len(a.corners)} corners in {time.time() - t0:.0f} s "
          f"with {a.jobs} parallel ngspice jobs", file=sys.stderr)


if __name__ == "__main__":
    main()
