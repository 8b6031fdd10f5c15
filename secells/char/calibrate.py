"""Calibrate the characterizer against the kit: same method on kit cells, every table compared.

    python3 -m secells.char.calibrate [--corners typ slow] [--cells ...] [--jobs N]

Runs secells.char.characterize on the kit's own sg13g2_inv_1, sg13g2_dlhq_1 and
sg13g2_dfrbp_1 (their schematic spice netlists from the kit) and compares each table
with the kit's Liberty; writes reports/calibration.md.  Delays, transitions, power,
capacitance and leakage are compared as relative differences (ours/kit - 1); setup,
hold and pulse width as absolute differences in ps (they cross zero).
"""
from __future__ import annotations

import argparse
import dataclasses
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from secells.paths import BUILD, REPORTS
from secells.tech import pdk
from secells.char import deck
from secells.char.characterize import characterize
from secells.char.settings import DEFAULT_METHOD, CONSTRAINT_INDEX, KIT_CONSTRAINT_INDEX, LOAD_INDEX, SLEW_INDEX
from secells.char.spec import load_cell
from secells.tech import libread as lb
from secells.tech.corners import CORNERS

CAL_CELLS = ["sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1"]
# kit cells whose Liberty books the other output's load charge on each arc (see compare)
KIT_BOTH_OUTPUTS = {"sg13g2_dfrbp_1"}
CAL_CORNERS = ["typ", "slow"]
DELAY_LIMIT = 0.05

# Measured while closing issue 11 (typ, the kit's schematic netlists); the tables above follow them.
NOTES = [
    "- Internal power of the kit's flip-flop: with both Q and Q_N loaded by the table load "
    "(this characterizer's arcs otherwise load only the arc's own output), CLK->Q power moves from "
    "-65 % to -4 % and CLK->Q_N from -65 % to -5 %: every clock event charges one output's load from "
    "VDD, and the kit books half of that on each arc. Ours (other outputs at 1 fF, own load's "
    "C*VDD^2 removed) is compared after adding 0.5*C*VDD^2. Delays fit better with the other output "
    "at 1 fF (CLK->Q cell_rise -0.6 % against -2.1 % with both loaded), so the kit's timing runs "
    "did not load it.",
    "- Minimum pulse width: the kit's tables are 1.650 x slew exactly from 0.516 ns up, for "
    "sg13g2_dlhq_1 GATE, sg13g2_dfrbp_1 CLK and RESET_B alike, at typ and slow: a full-swing pulse "
    "(the 50 %-50 % width of a pulse reaching 99 % of VDD with 20-80 % edges of that slew), not "
    "what the circuit needs (the same for every cell and corner). Only the 0.0186 ns column is a "
    "circuit measurement. Our tables now report at least 0.99/0.6 x slew as well; the circuit's "
    "own limit is what the search finds below that.",
    "- Pin capacitance: the kit's range on sg13g2_inv_1 (one state) is 2.58-3.27 fF: a range over "
    "input slew, not state; ours over slews 0.0186-0.174 ns is 2.72-3.24. On the latch and flip-flop "
    "no single measurement of the schematic gives the kit's numbers: integrated to 98 % of the input "
    "swing at 0.0966 ns, dlhq_1 GATE is 3.15-3.18 fF in every state against the kit's 1.69 (fall) and "
    "2.58 (rise); to 80 % of the swing 2.15/2.32; dfrbp_1 CLK 3.65-3.70 against 2.54/2.97 and RESET_B "
    "3.7-4.7 against 5.07/5.21 (ours below the kit there, above it for the clocks); dfrbp_1 D "
    "depends on the state (0.97-1.70 fF rise) and the kit's 1.42 lies inside that. Our library's "
    "nominal is the largest state; the table compares the kit's nominal with our median state, "
    "and the ranges end to end.",
    "- reports/kit_conventions.md (issue 11 part 3) measures each of these: the kit's leakage is VDD's "
    "power plus the input sources' (gate leakage through the pins held high), its typical run at 27 C "
    "(Method.kit_leakage); its inv_1 pin capacitance is a linear ramp's charge to 50 % over VDD/2 "
    "(Method.kit_pincap), and no definition gives its latch and flip-flop pins (dlhq_1 GATE's fall "
    "value is 27 % below the gate charge of the transistors it drives); the clock's Q-less edges are "
    "not in its CLK->Q power; both options are off by default (calibrate --kit-conventions).",
]


def compare(cell: str, corner: str, res: dict) -> list[dict]:
    """Rows: quantity, cell, table, n, median, worst (relative or ps)."""
    kit = lb.read(pdk.KIT_LIB[corner])
    rows = []

    def rel(q, name, ours, ref):
        if ref is None:
            rows.append(dict(q=q, cell=cell, table=name, n=0, med=None, worst=None, unit="", note="not in kit"))
            return
        o, r = np.array(ours, dtype=float), np.array(ref, dtype=float)
        d = (o / r - 1).ravel()
        d = d[np.isfinite(d)]
        if not len(d):
            rows.append(dict(q=q, cell=cell, table=name, n=0, med=None, worst=None, unit="%", note="no valid point"))
            return
        rows.append(dict(q=q, cell=cell, table=name, n=len(d), med=float(np.median(d)),
                         worst=float(d[np.argmax(abs(d))]), unit="%", note=""))

    def absd(q, name, ours, ref):
        if ref is None:
            rows.append(dict(q=q, cell=cell, table=name, n=0, med=None, worst=None, unit="", note="not in kit"))
            return
        o, r = np.array(ours, dtype=float), np.array(ref, dtype=float)
        if o.shape != r.shape:
            # our constraint tables use a subset of the kit's 4-point index
            sel = [KIT_CONSTRAINT_INDEX.index(x) for x in CONSTRAINT_INDEX]
            r = r[np.ix_(sel, sel)] if r.ndim == 2 else r[sel]
        d = ((o - r) * 1000).ravel()
        d = d[np.isfinite(d)]
        rows.append(dict(q=q, cell=cell, table=name, n=len(d), med=float(np.median(d)) if len(d) else None,
                         worst=float(d[np.argmax(abs(d))]) if len(d) else None, unit="ps", note=""))

    for a in res["arcs"]:
        nm = f"{a['related']}->{a['output']} {a['type']}"
        for t in ("cell_rise", "cell_fall"):
            if t in a["tables"]:
                rel("delay", f"{nm} {t}", a["tables"][t],
                    lb.timing_table(kit, cell, a["output"], a["related"], t, a["type"]))
        for t in ("rise_transition", "fall_transition"):
            if t in a["tables"]:
                rel("transition", f"{nm} {t}", a["tables"][t],
                    lb.timing_table(kit, cell, a["output"], a["related"], t, a["type"]))
        for t in ("rise_power", "fall_power"):
            if t in a["tables"]:
                ours = np.array(a["tables"][t], dtype=float)
                if cell in KIT_BOTH_OUTPUTS:
                    # the kit's flip-flops book the complementary output's load on each arc:
                    # every event charges one output's load from VDD, half of it is booked
                    # (measured: both outputs loaded, CLK->Q -65 % becomes -4 %)
                    ours = ours + 0.5 * np.array(LOAD_INDEX)[None, :] * CORNERS[corner].vdd ** 2
                rel("internal power", f"{nm} {t}", ours,
                    lb.power_table(kit, cell, a["output"], a["related"], t))
        for t in ("input_slew_rise", "input_slew_fall"):
            if t in a["tables"]:
                target = np.array(SLEW_INDEX)[:, None] * np.ones((1, len(LOAD_INDEX)))
                rel("input slew achieved", f"{nm} {t}", a["tables"][t], target)
    for c in res["constraints"]:
        for t, tab in c["tables"].items():
            q = c["type"].split("_")[0]
            absd(q, f"{c['pin']} vs {c['related']} {c['type']} {t}", tab,
                 lb.timing_table(kit, cell, c["pin"], c["related"], t, c["type"]))
    for c in res["mpw"]:
        for t, tab in c["tables"].items():
            ref = lb.timing_table(kit, cell, c["pin"], c["pin"], t, "min_pulse_width")
            absd("min pulse width", f"{c['pin']} {t}", tab, None if ref is None else np.ravel(ref))
    for p, pc in res["pins"].items():
        for a in ("rise_capacitance", "fall_capacitance"):
            # our library books the largest state; the kit's nominal is one state's: compared
            # with the median over our states, and the two ranges end to end
            st = [c for _, c in pc.get(a.split("_")[0] + "_states", [])] or [pc[a]]
            rel("pin capacitance", f"{p} {a} (median state)", [float(np.median(st))],
                [lb.pin_attr(kit, cell, p, a)])
            kr = kit.get_group("cell", cell).get_group("pin", p)[a + "_range"]
            if kr is not None and pc.get(a + "_range"):
                kr = [float(x) for x in re.findall(r"[-\d.eE]+", str(kr))]
                rel("pin capacitance range", f"{p} {a}_range (min, max)", list(pc[a + "_range"]), kr[-2:])
    kl = lb.leakage(kit, cell)
    # match our states to the kit's `when` strings by the set of literals
    def lits(w):
        return frozenset(x.strip() for x in w.replace("*", "&").split("&"))
    kmap = {lits(w): v for w, v in kl.items()}
    ours, ref = [], []
    for e in res["leakage"]:
        d = dict(e["inputs"], **e["outputs"])
        for k, v in kmap.items():
            if all(((lit[1:] in d and d[lit[1:]] == 0) if lit.startswith("!") else (d.get(lit) == 1))
                   for lit in k):
                ours.append(e["value"])
                ref.append(v)
                break
    rel("leakage", "per state", ours, ref if ref else None)
    return rows


def run(cells=CAL_CELLS, corners=CAL_CORNERS, jobs=None, method=DEFAULT_METHOD, out_path=None) -> str:
    """The calibration report (reports/calibration.md, or out_path) with `method`."""
    if jobs:
        deck.set_jobs(jobs)
    t0 = time.time()
    work = [(c, k) for k in corners for c in cells]
    times = {}

    def one(ck):
        r = characterize(load_cell(ck[0]), ck[1], method=method)
        times[ck] = r.get("timings", {})
        return r
    with ThreadPoolExecutor(len(work)) as ex:
        results = dict(zip(work, ex.map(one, work)))
    wall = time.time() - t0
    out = ["# Calibration of secells.characterize against the kit's Liberty", "",
           "Generated by `python3 -m secells.char.calibrate`. The characterizer runs on the kit's own "
           "schematic netlists (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`) and every "
           "table it produces is compared with the kit's Liberty at the same corner. Relative "
           "differences are ours/kit - 1; setup, hold and pulse width (which cross zero) are "
           "absolute differences in ps. Inputs are driven through a kit inverter plus a tuned "
           "capacitor; the achieved input slew is listed against the table index.", ""]
    summary = {}
    for corner in corners:
        out += [f"## {corner} ({CORNERS[corner].mos}, {CORNERS[corner].vdd:g} V, "
                f"{CORNERS[corner].temp:g} C)", ""]
        allrows = []
        for cell in cells:
            allrows += compare(cell, corner, results[(cell, corner)])
        # per quantity
        out += ["| quantity | tables | points | median | worst |", "|---|---|---|---|---|"]
        for q in dict.fromkeys(r["q"] for r in allrows):
            rs = [r for r in allrows if r["q"] == q and r["n"]]
            if not rs:
                continue
            unit = rs[0]["unit"]
            meds = [r["med"] for r in rs]
            worst = max((r["worst"] for r in rs), key=abs)
            # the median over all points of the quantity: recompute from the tables' medians weighted
            med = float(np.median(np.repeat(meds, [r["n"] for r in rs])))
            summary[(corner, q)] = (med, worst, unit)
            out.append(f"| {q} | {len(rs)} | {sum(r['n'] for r in rs)} | {_fmt(med, unit)} | {_fmt(worst, unit)} |")
        out += ["", "| cell | table | points | median | worst | note |", "|---|---|---|---|---|---|"]
        for r in allrows:
            out.append(f"| {r['cell']} | {r['q']}: {r['table']} | {r['n']} | {_fmt(r['med'], r['unit'])} | "
                       f"{_fmt(r['worst'], r['unit'])} | {r['note']} |")
        out.append("")
    out += ["## Run time", "",
            f"Wall time of this run: {wall:.0f} s with up to {deck._SEM._value if hasattr(deck._SEM, '_value') else '?'} "
            f"parallel ngspice processes on a {os.cpu_count()}-core machine (cached results count 0).", "",
            "| cell | corner | pin cap s | leakage s | arcs s | constraints s | total s |", "|---|---|---|---|---|---|---|"]
    for (c, k), t in times.items():
        out.append(f"| {c} | {k} | {t.get('pincap', '')} | {t.get('leakage', '')} | {t.get('arcs', '')} | "
                   f"{t.get('constraints', '')} | {t.get('total', '')} |")
    out += ["", "## Conventions and what the kit's numbers are", "", *NOTES, ""]
    bad = [(k, v) for k, v in summary.items() if k[1] == "delay" and abs(v[0]) > DELAY_LIMIT]
    out += ["", "## Verdict", "",
            ("Median delay difference within 5 % at every corner." if not bad else
             "DEFECT: median delay difference above 5 %: " + ", ".join(f"{k[0]} {v[0]*100:.1f} %" for k, v in bad)),
            ""]
    text = "\n".join(out)
    path = out_path or REPORTS / "calibration.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def _fmt(v, unit):
    if v is None:
        return "-"
    return f"{v * 100:+.1f} %" if unit == "%" else f"{v:+.1f} ps"


def main(argv=None):
    ap = argparse.ArgumentParser(description="calibrate the characterizer against the kit")
    ap.add_argument("--cells", nargs="*", default=CAL_CELLS)
    ap.add_argument("--corners", nargs="*", default=CAL_CORNERS)
    ap.add_argument("--jobs", type=int, default=deck.JOBS)
    ap.add_argument("--kit-conventions", action="store_true",
                    help="with the kit's conventions where they were found (Method.kit_pincap, kit_leakage); the report goes "
                         "to build/calibration_kitconv.md, reports/calibration.md stays the default method's")
    a = ap.parse_args(argv)
    if a.kit_conventions:
        m = dataclasses.replace(DEFAULT_METHOD, name="kitconv", kit_pincap=True, kit_leakage=True)
        print(run(a.cells, a.corners, a.jobs, m, BUILD / "calibration_kitconv.md"))
        return
    print(run(a.cells, a.corners, a.jobs))


if __name__ == "__main__":
    main()
