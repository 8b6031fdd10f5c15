"""reports/capstone.md: the capstone flip-flops beside sg13g2_dfrbp_1, at typ and slow.

Clock-to-Q, the paper's power figure (the average supply power over 3.5 cycles of a 4.0 ns clock
with the data toggling every cycle, Ruan, Namba, Ito 2009, Sec. 4.3) and leakage, simulated with one
bench on our extracted cells and on the kit's schematic netlist; area from the LEF files.

    python3 -m secells.char.capstone
"""
from __future__ import annotations

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
DATA_AFTER = 0.5         # ns after the clock rises
CORNER_NAMES = ("typ", "slow")


def capstone_cells() -> list[str]:
    return [c for c in cells.names() if cells.info(c).meta.get("lab") == 6]


def _deck(cell: str, corner: str, sources: list[str], meas: list[str], tstop: float) -> dict:
    c = CORNERS[corner]
    net = pdk.KIT_SPICE if cell == KIT else pex.extract(cell)
    ports = spice.subckt_ports(net, cell)
    nodes = {"CLK": "clk", "D": "d", "D1": "d", "D2": "d", "RESET_B": "vdd"}
    conn = ["vdd" if p.upper() == "VDD" else "0" if p.upper() == "VSS" else nodes.get(p, f"o_{p}") for p in ports]
    deck = [f"* capstone bench {cell} {corner}", spice.corner_header(c).rstrip(), f".include {net}",
            f"Vdd vdd 0 {c.vdd:g}", *sources, f"X0 {' '.join(conn)} {cell}"]
    deck += [f"C_{p} o_{p} 0 {LOAD_F:g}" for p in ports if f"o_{p}" in conn]
    deck += meas + [f".tran 10p {tstop:g}n 0 50p", ".end"]
    work = BUILD / "capstone" / cell
    work.mkdir(parents=True, exist_ok=True)
    return spice.run("\n".join(deck) + "\n", Path(tempfile.mkdtemp(prefix=f"{corner}_", dir=work)), "bench").measures


def _clock(vdd: float) -> str:
    return f"Vclk clk 0 PULSE(0 {vdd:g} {PERIOD / 2 - EDGE / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)"


def _data(vdd: float, t_end: float) -> str:
    """Data (both copies) changing DATA_AFTER past each clock rise (the longest setup the period
    leaves, a delay element's tau included): 1, 0, 1, 0, ... from the first rise on."""
    pts, level, t = ["0 0"], 0, PERIOD / 2 + DATA_AFTER
    while t < t_end:
        pts += [f"{t:.4f}n {level:g}", f"{t + EDGE:.4f}n {vdd - level:g}"]
        level = vdd - level
        t += PERIOD
    return f"Vd d 0 PWL({' '.join(pts)})"


def bench(cell: str, corner: str) -> dict:
    """Clock-to-Q (rise, fall; ns), average power (W) over CYCLES clock cycles with the data toggling
    every cycle, and leakage (W) with the clock stopped low, on the extracted cell (the kit's:
    its schematic netlist)."""
    vdd = CORNERS[corner].vdd
    t0 = 2 * PERIOD                       # two settling cycles first (Q = 1 from the capture at 1.5 T)
    t1 = t0 + CYCLES * PERIOD
    half = vdd / 2
    m = _deck(cell, corner, [_clock(vdd), _data(vdd, t1 + PERIOD)], [
        f".meas tran iavg AVG i(Vdd) FROM={t0:g}n TO={t1:g}n",
        # after t0 the first capture takes a 0 (Q falls), the next a 1 (Q rises)
        f".meas tran cq_fall TRIG v(clk) VAL={half:g} RISE=1 TD={t0:g}n TARG v(o_Q) VAL={half:g} FALL=1 TD={t0:g}n",
        f".meas tran cq_rise TRIG v(clk) VAL={half:g} RISE=2 TD={t0:g}n TARG v(o_Q) VAL={half:g} RISE=1 TD={t0:g}n"],
        t1 + 0.1)
    lk = _deck(cell, corner, ["Vclk clk 0 0", "Vd d 0 0"], [".meas tran ileak AVG i(Vdd) FROM=800n TO=1000n"], 1000)
    return {"clk_q_rise": m["cq_rise"] * 1e9, "clk_q_fall": m["cq_fall"] * 1e9,
            "power": abs(m["iavg"]) * vdd, "leakage": abs(lk["ileak"]) * vdd}


def constraints(cell: str, corner: str) -> dict:
    """Setup and hold (ns) from the Liberty (ours, or the kit's for its cell) at the constraint
    tables' first point (18.6 ps data and clock slews), the larger of the rise and fall tables;
    the data pin D (a PFF: D1).  Missing when the cell has no Liberty yet."""
    lib = libread.read(pdk.KIT_LIB[corner] if cell == KIT else lib_path(corner))
    if lib.get_groups("cell", cell) == []:
        return {}
    d = "D" if cell == KIT or "D" in cells.info(cell).pins else "D1"
    out = {}
    for test in ("setup", "hold"):
        vals = [t[0][0] for t in (libread.timing_table(lib, cell, d, "CLK", f"{e}_constraint", f"{test}_rising")
                                  for e in ("rise", "fall")) if t is not None]
        if vals:
            out[test] = float(max(vals))
    return out


def report() -> str:
    names = capstone_cells() + [KIT]
    work = [(n, k) for k in CORNER_NAMES for n in names]
    with ThreadPoolExecutor(4) as ex:
        res = dict(zip(work, ex.map(lambda a: bench(*a), work)))
    for n, k in work:
        res[(n, k)].update(constraints(n, k))
    L = ["# The capstone flip-flops beside sg13g2_dfrbp_1", "",
         "Generated by `python3 -m secells.char.capstone` (secells/char/capstone.py); do not edit.", "",
         "ngspice on our Magic RC-extracted cells and on the kit's schematic netlist, the same bench for "
         f"both: a {PERIOD:g} ns clock with {EDGE * 1000:g} ps edges, the data (both copies of a PFF) "
         f"toggling every cycle {DATA_AFTER:g} ns after the clock rises, {LOAD_F * 1e15:g} fF on every "
         "output. Clock-to-Q: clock 50 % to Q 50 % at the captures of a 1 and of a 0. Average power: "
         f"over {CYCLES:g} cycles after two settling ones, as the paper measures it. Leakage: the "
         "clock stopped low, data low, averaged 0.8-1 us. Area from the LEF files. Setup and hold from "
         "the Liberty files (ours from our ngspice runs, the kit's own for dfrbp_1) at their first table "
         "point, 18.6 ps data and clock slews, the larger of the rising- and falling-data values "
         "(D; a PFF's D1, whose D2 is the same).", ""]
    for k in CORNER_NAMES:
        kit, ka = res[(KIT, k)], cell_area(KIT)
        L += [f"## {k} ({CORNERS[k].mos}, {CORNERS[k].vdd:g} V, {CORNERS[k].temp:g} C)", "",
              "| cell | area (um2) | area ratio | clk->Q rise (ps) | clk->Q fall (ps) | setup (ps) | hold (ps) "
              "| average power (uW) | power ratio | leakage (pW) |", "|---|---|---|---|---|---|---|---|---|---|"]
        for n in names:
            r, a = res[(n, k)], cell_area(n)
            L.append(f"| {n} | {a:.2f} | {a / ka:.2f} | {r['clk_q_rise'] * 1000:.0f} | {r['clk_q_fall'] * 1000:.0f} | "
                     f"{_ps(r.get('setup'))} | {_ps(r.get('hold'))} | "
                     f"{r['power'] * 1e6:.2f} | {r['power'] / kit['power']:.2f} | {r['leakage'] * 1e12:.0f} |")
        L.append("")
    L += ["## The paper's numbers (0.18 um, 1.8 V, 4.0 ns clock): context, not targets", "",
          "Table 3 (ns; clock-to-Q rising / falling, setup, hold): Dual FF 0.275 / 0.243, 0.069, -0.067; "
          "TFF_I6/8/10 0.275 / 0.243, setup 0.352 / 0.436 / 0.520, hold -0.349 / -0.433 / -0.517; "
          "PFF_I6/8/10 0.240 / 0.205, setup 0.352 / 0.435 / 0.519, hold -0.349 / -0.433 / -0.516. "
          "Table 4 (area ratio to the Dual FF, average power over 0-14 ns in mW): Dual FF 1.000, 0.229; "
          "TFF_I6/8/10 1.281 / 1.375 / 1.469, 0.277 / 0.292 / 0.306; PFF_I6/8/10 2.218 / 2.406 / 2.593, "
          "0.476 / 0.507 / 0.538.", ""]
    return "\n".join(L)


def _ps(x: float | None) -> str:
    return "no Liberty yet" if x is None else f"{x * 1000:.0f}"


def main(argv=None) -> int:
    REPORT.write_text(report())
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
