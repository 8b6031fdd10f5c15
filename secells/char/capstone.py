"""reports/capstone.md: the capstone flip-flops beside sg13g2_dfrbp_1, at typ and slow.

Clock-to-Q, setup and hold from the Liberty files (ours from our ngspice runs on the extracted
cells, the kit's as shipped) at the datasheet point; area from the LEF; internal energy and leakage
from the Liberty; and the paper's power figure: the average supply power over 3.5 cycles of a
4.0 ns clock with the data toggling every cycle (Ruan, Namba, Ito 2009, Sec. 4.4), simulated on our
extracted cells and on the kit's schematic netlist.

    python3 -m secells.char.capstone
"""
from __future__ import annotations

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from secells.char.settings import CONSTRAINT_INDEX, DATASHEET_LOAD_I, DATASHEET_SLEW_I
from secells.char.spec import cell_area
from secells.draw import cells
from secells.netlist import pex, spice
from secells.paths import BUILD, REPORTS
from secells.tech import libread, pdk
from secells.tech.corners import CORNERS, lib_path

KIT = "sg13g2_dfrbp_1"
REPORT = REPORTS / "capstone.md"
PERIOD = 4.0            # ns, the paper's clock
CYCLES = 3.5
EDGE = 0.05
LOAD_F = 5e-15
CORNER_NAMES = ("typ", "slow")


def capstone_cells() -> list[str]:
    return [c for c in cells.names() if cells.info(c).meta.get("lab") == 6]


def _point(tab) -> float | None:
    return None if tab is None else float(np.array(tab)[DATASHEET_SLEW_I, DATASHEET_LOAD_I])


def _constraint(lib, cell: str, pin: str, ttype: str) -> float | None:
    """The worst (largest) of the rise/fall constraint at the middle slews, ns."""
    vals = []
    for t in ("rise_constraint", "fall_constraint"):
        tab = libread.timing_table(lib, cell, pin, "CLK", t, ttype)
        if tab is not None:
            a = np.array(tab)
            vals.append(float(a[min(1, a.shape[0] - 1), min(1, a.shape[1] - 1)]))
    return max(vals) if vals else None


def liberty_row(cell: str, corner: str) -> dict:
    lib = libread.read(pdk.KIT_LIB[corner] if cell == KIT else lib_path(corner))
    data = "D" if "D" in cells_pins(cell) else "D1"
    clk_q = {t: _point(libread.timing_table(lib, cell, "Q", "CLK", t, "rising_edge"))
             for t in ("cell_rise", "cell_fall")}
    energy = [_point(libread.power_table(lib, cell, "Q", "CLK", t)) for t in ("rise_power", "fall_power")]
    c = lib.get_group("cell", cell)
    return {"clk_q_rise": clk_q["cell_rise"], "clk_q_fall": clk_q["cell_fall"],
            "setup": _constraint(lib, cell, data, "setup_rising"),
            "hold": _constraint(lib, cell, data, "hold_rising"),
            "energy": float(np.mean([e for e in energy if e is not None])) if any(e is not None for e in energy) else None,
            "leakage": float(c["cell_leakage_power"]), "area": cell_area(cell)}


def cells_pins(cell: str) -> dict:
    if cell == KIT:
        return {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "RESET_B": "input"}
    return cells.info(cell).pins


def average_power(cell: str, corner: str) -> float:
    """W: supply power averaged over CYCLES clock cycles, data toggling every cycle."""
    c = CORNERS[corner]
    vdd = c.vdd
    net = pdk.KIT_SPICE if cell == KIT else pex.extract(cell)
    ports = spice.subckt_ports(net, cell)
    t0 = 2 * PERIOD                       # two settling cycles first
    clk = f"PULSE(0 {vdd:g} {PERIOD / 2 - EDGE / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)"
    # data changes a quarter period after each clock fall: 0, 1, 0, 1, ...
    pts, level, t = ["0 0"], 0, PERIOD / 4
    while t < t0 + (CYCLES + 1) * PERIOD:
        pts += [f"{t:.4f}n {level:g}", f"{t + EDGE:.4f}n {vdd - level:g}"]
        level = vdd - level
        t += PERIOD
    nodes = {"CLK": "clk", "D": "d", "D1": "d", "D2": "d", "RESET_B": "vdd"}
    conn = []
    for p in ports:
        u = p.upper()
        conn.append("vdd" if u == "VDD" else "0" if u == "VSS" else nodes.get(p, f"o_{p}"))
    deck = [f"* average power {cell} {corner}", spice.corner_header(c).rstrip(), f".include {net}",
            f"Vdd vdd 0 {vdd:g}", f"Vclk clk 0 {clk}", f"Vd d 0 PWL({' '.join(pts)})",
            f"X0 {' '.join(conn)} {cell}"]
    deck += [f"C_{p} o_{p} 0 {LOAD_F:g}" for p in ports if f"o_{p}" in conn]
    t1 = t0 + CYCLES * PERIOD
    deck += [f".meas tran iavg AVG i(Vdd) FROM={t0:g}n TO={t1:g}n", f".tran 10p {t1 + 0.1:g}n 0 50p", ".end"]
    work = BUILD / "capstone" / cell
    work.mkdir(parents=True, exist_ok=True)
    res = spice.run("\n".join(deck) + "\n", Path(tempfile.mkdtemp(prefix=f"{corner}_", dir=work)), "power")
    return abs(res.measures["iavg"]) * vdd


def _f(v, scale=1000.0, nd=0):
    return "-" if v is None else f"{v * scale:.{nd}f}"


def report() -> str:
    names = capstone_cells() + [KIT]
    work = [(n, k) for k in CORNER_NAMES for n in names]
    with ThreadPoolExecutor(4) as ex:
        power = dict(zip(work, ex.map(lambda a: average_power(*a), work)))
    L = ["# The capstone flip-flops beside sg13g2_dfrbp_1", "",
         "Generated by `python3 -m secells.char.capstone` (secells/char/capstone.py); do not edit.", "",
         f"Clock-to-Q at input slew {0.174} ns and load 39 fF, setup and hold (the worst of rise and fall) at "
         f"data and clock slews {CONSTRAINT_INDEX[1]} ns, internal energy of the CLK->Q arc (mean of rise and "
         "fall) and leakage from the Liberty files (ours from our ngspice runs on the Magic RC-extracted "
         "cells, the kit's as shipped). Average power: ngspice over 3.5 cycles of a 4.0 ns clock with the "
         "data (both copies) toggling every cycle and 5 fF on each output, as the paper measures it (ours "
         "extracted, the kit's schematic netlist). Setup and hold are the data pin's (D1 for the PFF; D2 is "
         "the same circuit).", ""]
    for k in CORNER_NAMES:
        kit = liberty_row(KIT, k)
        L += [f"## {k} ({CORNERS[k].mos}, {CORNERS[k].vdd:g} V, {CORNERS[k].temp:g} C)", "",
              "| cell | area (um2) | area ratio | clk->Q rise (ps) | clk->Q fall (ps) | setup (ps) | hold (ps) "
              "| CLK->Q energy (fJ) | leakage (pW) | average power (uW) | power ratio |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for n in names:
            r = kit if n == KIT else liberty_row(n, k)
            p = power[(n, k)]
            L.append(f"| {n} | {r['area']:.2f} | {r['area'] / kit['area']:.2f} | {_f(r['clk_q_rise'])} | "
                     f"{_f(r['clk_q_fall'])} | {_f(r['setup'])} | {_f(r['hold'])} | {_f(r['energy'], 1e3, 1)} | "
                     f"{r['leakage']:.0f} | {p * 1e6:.2f} | {p / power[(KIT, k)]:.2f} |")
        L.append("")
    L += ["## The paper's numbers (0.18 um, 1.8 V, 4.0 ns clock): context, not targets", "",
          "Table 3 (ns; clock-to-Q rising / falling, setup, hold): Dual FF 0.275 / 0.243, 0.069, -0.067; "
          "TFF_I6/8/10 0.275 / 0.243, setup 0.352 / 0.436 / 0.520, hold -0.349 / -0.433 / -0.517; "
          "PFF_I6/8/10 0.240 / 0.205, setup 0.352 / 0.435 / 0.519, hold -0.349 / -0.433 / -0.516. "
          "Table 4 (area ratio to the Dual FF, average power over 0-14 ns in mW): Dual FF 1.000, 0.229; "
          "TFF_I6/8/10 1.281 / 1.375 / 1.469, 0.277 / 0.292 / 0.306; PFF_I6/8/10 2.218 / 2.406 / 2.593, "
          "0.476 / 0.507 / 0.538.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    REPORT.write_text(report())
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
