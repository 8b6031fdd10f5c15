"""Re-simulate one timing arc of a cell at one table point and compare with a Liberty file.

    python3 -m secells.char.resim CELL [--corner typ] [--lib lib/secells_typ_1p20V_25C.lib]
                                  [--table cell_rise] [--slew-index 3] [--load-index 3]

The arc is rebuilt from the cell's behaviour exactly as the characterizer does (same
driver, same sensitizing vector), but simulated alone, in a fresh ngspice run, and
the delay or transition is compared with the value the Liberty file holds at that
table point.  The test suite requires agreement within 10 %.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from secells.char import arcs as arcs_of
from secells.char.bench import Bench
from secells.char.deck import run_insts, write_atomic
from secells.char.settings import CHAR_DIR, RESIM
from secells.char.spec import is_kit, load_cell
from secells.tech import libread as lb
from secells.tech import pdk
from secells.tech.corners import CORNERS, lib_path


@dataclass
class Check:
    cell: str
    corner: str
    arc: str
    table: str
    slew: float
    load: float
    simulated: float
    liberty: float

    @property
    def error(self) -> float:
        return self.simulated / self.liberty - 1

    def ok(self, tol: float = 0.10) -> bool:
        return bool(np.isfinite(self.error)) and abs(self.error) <= tol

    def __str__(self):
        return (f"{self.cell} {self.corner} {self.arc} {self.table}[slew {self.slew:g} ns, load {self.load:g} pF]: "
                f"simulated {self.simulated:.5g} ns, Liberty {self.liberty:.5g} ns, "
                f"error {self.error * 100:+.1f} %")


def check(cell: str, corner: str = "typ", lib: Path | None = None, table: str = "cell_rise",
          slew_index: int | None = None, load_index: int | None = None, netlist: Path | None = None,
          related: str | None = None, output: str | None = None) -> Check:
    lib = Path(lib or (pdk_lib(cell, corner)))
    spec = load_cell(cell, netlist)
    # Nothing is read from the Liberty under test but the table checked.  The input is the kit
    # driver's waveform replayed as a PWL source (bench.shapes) into the cell's netlist, so the
    # input capacitance the arc sees is the netlist's own (its extracted gates); the Liberty's
    # rise/fall_capacitance, read here before, never reached the bench.
    s = simulate(spec, corner, table, slew_index, load_index, related, output)
    ref = lb.timing_table(lb.read(lib), cell, s["output"], s["related"], table, s["type"])
    if ref is None:
        raise ValueError(f"{lib}: {cell} has no {table} for {s['related']}->{s['output']}")
    return Check(cell, corner, f"{s['related']}->{s['output']} {s['type']}", table, s["slew"], s["load"],
                 s["simulated"], float(ref[s["slew_index"], s["load_index"]]))


def simulate(spec, corner: str, table: str, slew_index: int | None, load_index: int | None,
             related: str | None, output: str | None) -> dict:
    """The arc's delay or transition at one table point, simulated alone.  Kept in build/char/resim
    under the netlist, the settings and the point: the damage suite checks the same arc against a
    good and a damaged Liberty, which differ in the number read, not in the simulation."""
    from secells.char.characterize import cache_key
    key = hashlib.sha1(json.dumps([cache_key(spec, CORNERS[corner], RESIM), table, slew_index, load_index,
                                   related, output]).encode()).hexdigest()[:16]
    path = CHAR_DIR / "resim" / spec.name / f"{corner}_{key}.json"
    if path.exists():
        return json.loads(path.read_text())
    k = Bench(spec, CORNERS[corner], RESIM)     # a whole preamble, one process per point
    oe_name = "rise" if "rise" in table else "fall"
    arcs = [a for a in arcs_of.find(k) if a[oe_name]
            and (related is None or a["related"] == related) and (output is None or a["output"] == output)]
    if not arcs:
        raise ValueError(f"{spec.name}: no arc with a {oe_name} output edge")
    arc = arcs[0]
    # time windows sized as the characterizer sizes them, on this arc's own delay (the
    # characterizer's longest arc may be another: a window only has to hold the edge measured)
    arcs_of.probe_delay(k, [arc])
    g = k.cell.grid          # default: the middle of the cell's table (index 3 of the kit's seven)
    slew_index = len(g.slew) // 2 if slew_index is None else slew_index
    load_index = len(g.load) // 2 if load_index is None else load_index
    slew, load = g.slew[slew_index], g.load[load_index]
    insts = []
    for ci, (ins, st, path_, rel_edge) in enumerate(arc[oe_name]):
        inst, ts, tend = arcs_of.arc_inst(k, arc["related"], arc["output"], oe_name, ins, st, path_, rel_edge,
                                         slew, load, ci)
        insts.append(inst)
    m = run_insts(spec, CORNERS[corner], insts, f"resim_{table}_{slew_index}_{load_index}")
    v = "d" if table.startswith("cell_") else "s"
    vals = [m.get(f"{v}{ci}", np.nan) * 1e9 for ci in range(len(insts))]
    out = {"related": arc["related"], "output": arc["output"], "type": arc["type"], "slew": slew, "load": load,
           "slew_index": slew_index, "load_index": load_index, "simulated": float(np.nanmax(vals))}
    if np.isfinite(out["simulated"]):
        write_atomic(path, json.dumps(out))
    return out


def pdk_lib(cell: str, corner: str) -> Path:
    return pdk.KIT_LIB[corner] if is_kit(cell) else lib_path(corner)


def main(argv=None):
    ap = argparse.ArgumentParser(description="re-simulate one arc and compare with Liberty")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--lib", default=None)
    ap.add_argument("--table", default="cell_rise")
    ap.add_argument("--slew-index", type=int, default=None, help="default: the table's middle")
    ap.add_argument("--load-index", type=int, default=None, help="default: the table's middle")
    a = ap.parse_args(argv)
    c = check(a.cell, a.corner, a.lib, a.table, a.slew_index, a.load_index)
    print(c)
    sys.exit(0 if c.ok() else 1)


if __name__ == "__main__":
    main()
