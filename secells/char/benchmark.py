"""Characterization benchmark: the legacy and the fast method side by side on a fixed set.

    python3 -m secells.char.benchmark [--corner typ] [--cells ...] [--jobs 4]   (make bench)

Characterizes the six cells and the kit's sg13g2_dfrbp_1 (the flip-flop stand-in) at one
corner with both methods (secells.char.settings.LEGACY and FAST) in one run, never from the
cache, and the six cells also with REFERENCE (fixed steps a fifth of the legacy ones: 1 ps for
the fastest edges) to say which of the two is the more accurate; writes reports/bench.md: ngspice CPU seconds per cell-corner (the kernel's count
for each ngspice child, summed: independent of how many jobs run at once), the ratio, ngspice
processes and transients per table, and the largest difference between the two methods' tables
(relative for delay, transition, power, pin capacitance and leakage; ps for setup, hold and
pulse width).  The driver tuning is shared by both methods (cached per corner) and reported
once.  CPU seconds on a shared machine drift with its load: read the ratio.
"""
from __future__ import annotations

import argparse
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from secells.char import deck
from secells.char.characterize import characterize
from secells.char.drivers import driver_shapes
from secells.char.settings import FAST, LEGACY, REFERENCE
from secells.char.spec import load_cell
from secells.netlist.spice import USAGE
from secells.paths import REPORTS
from secells.tech.corners import CORNERS

# the fixed set issue 11 names: the six cells of Labs 1-4 and the kit's flip-flop as the stand-in for
# ours (the library's cell list grows; the benchmark's set must not, or its ratio moves with it)
BENCH_CELLS = ["sec_celem_1", "sec_dly10_1", "sec_dly6_1", "sec_dly8_1", "sec_tglat_1", "sec_xor2c_1",
               "sg13g2_dfrbp_1"]
NO_REFERENCE = {"sg13g2_dfrbp_1"}     # the reference costs ~5x legacy: the small cells only
REL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def n_tables(res: dict) -> int:
    n = sum(1 for a in res["arcs"] for t in a["tables"] if t in REL)
    n += sum(len(c["tables"]) for c in res["constraints"] + res["mpw"])
    return n + 1          # pin capacitance and leakage: one run set, counted as one table


def compare(old: dict, new: dict) -> dict:
    """Largest difference per quantity: (value, where); relative, or ps for constraints."""
    out = {}

    def put(q, v, where):
        if np.isfinite(v) and (q not in out or v > out[q][0]):
            out[q] = (float(v), where)
    arcs = {(a["related"], a["output"], a["type"]): a["tables"] for a in new["arcs"]}
    for a in old["arcs"]:
        k = (a["related"], a["output"], a["type"])
        for t in REL:
            if t in a["tables"]:
                x, y = np.array(a["tables"][t], float), np.array(arcs[k][t], float)
                r = np.abs(y / x - 1)
                i = np.unravel_index(np.nanargmax(r), r.shape)
                q = "delay" if t.startswith("cell") else t.split("_")[1]
                put(q, r[i], f"{k[0]}->{k[1]} {t}[{i[0]},{i[1]}]")
    cons = {(c["pin"], c["related"], c["type"]): c["tables"] for c in new["constraints"]}
    for c in old["constraints"]:
        k = (c["pin"], c["related"], c["type"])
        for t, tab in c["tables"].items():
            d = np.abs(np.array(cons[k][t], float) - np.array(tab, float)) * 1000
            put("setup/hold (ps)", np.nanmax(d), f"{k[0]} {k[2]} {t}")
    for c, c2 in zip(old["mpw"], new["mpw"]):
        for t, tab in c["tables"].items():
            d = np.abs(np.array(c2["tables"][t], float) - np.array(tab, float)) * 1000
            put("pulse width (ps)", np.nanmax(d), f"{c['pin']} {t}")
    for p, pc in old["pins"].items():
        for a in ("rise_capacitance", "fall_capacitance"):
            put("pin capacitance", abs(new["pins"][p][a] / pc[a] - 1), f"{p} {a}")
    for e, e2 in zip(old["leakage"], new["leakage"]):
        put("leakage", abs(e2["value"] / e["value"] - 1), str(e["inputs"]))
    return out


def run(cells=BENCH_CELLS, corner="typ", jobs=4, reference=True) -> str:
    deck.set_jobs(jobs)
    t0 = time.time()
    driver_shapes(CORNERS[corner])      # shared by both methods
    tune = USAGE.total("tune")[0] + USAGE.total("shapes")[0]
    work = [(c, m) for c in cells for m in (LEGACY, FAST)] + \
        [(c, REFERENCE) for c in cells if c not in NO_REFERENCE and reference]
    with ThreadPoolExecutor(len(work)) as ex:
        res = dict(zip(work, ex.map(lambda cm: characterize(load_cell(cm[0]), corner, use_cache=False,
                                                          method=cm[1]), work)))
    wall = time.time() - t0
    rows, tot, worst = [], {LEGACY.name: 0.0, FAST.name: 0.0}, {}
    acc = {LEGACY.name: {}, FAST.name: {}}       # quantity -> (largest difference vs reference, where)
    for c in cells:
        if (c, REFERENCE) not in res:
            continue
        for m in (LEGACY, FAST):
            for q, (v, where) in compare(res[(c, REFERENCE)], res[(c, m)]).items():
                if q not in acc[m.name] or v > acc[m.name][q][0]:
                    acc[m.name][q] = (v, f"{c} {where}")
    for c in cells:
        u = {m.name: USAGE.total(f"{c}/{corner}/{m.name}/") for m in (LEGACY, FAST)}
        nt = n_tables(res[(c, FAST)])
        diff = compare(res[(c, LEGACY)], res[(c, FAST)])
        for q, (v, where) in diff.items():
            if q not in worst or v > worst[q][0]:
                worst[q] = (v, f"{c} {where}")
        for m in u:
            tot[m] += u[m][0]
        lo, fa = u[LEGACY.name], u[FAST.name]
        rel = max((v for q, (v, _) in diff.items() if "ps" not in q), default=0.0)
        ps = max((v for q, (v, _) in diff.items() if "ps" in q), default=None)
        rows.append(f"| {c} | {nt} | {lo[0]:.0f} | {fa[0]:.0f} | {lo[0] / fa[0]:.2f} | "
                    f"{lo[1] / nt:.1f} / {lo[2] / nt:.1f} | {fa[1] / nt:.2f} / {fa[2] / nt:.1f} | "
                    f"{rel * 100:.3f} % | {'-' if ps is None else f'{ps:.2f} ps'} |")
    ratio = tot[LEGACY.name] / tot[FAST.name]
    L = ["# Characterization benchmark: legacy and fast method", "",
         f"Generated by `python3 -m secells.char.benchmark --corner {corner}` (`make bench`): "
         f"{len(cells)} cells at the {corner} corner, each characterized by both methods in one run "
         f"(never from the cache), up to {jobs} ngspice processes at a time on a {os.cpu_count()}-core "
         "machine shared with other work. CPU is the kernel's user+system time of every ngspice "
         "process, summed per cell-corner; the shared machine's load moves both columns, so read the "
         "ratio. Runs per table: ngspice processes / transient analyses per Liberty table (pin "
         "capacitance and leakage together count as one table).", "",
         "- legacy: " + _describe(LEGACY), "- fast: " + _describe(FAST), "",
         "| cell | tables | legacy CPU s | fast CPU s | ratio | legacy runs/table (proc/tran) | "
         "fast runs/table (proc/tran) | largest rel. difference | largest setup/hold/mpw difference |",
         "|---|---|---|---|---|---|---|---|---|", *rows,
         f"| **all** | | **{tot[LEGACY.name]:.0f}** | **{tot[FAST.name]:.0f}** | **{ratio:.2f}** | | | | |", "",
         f"Driver tuning for the corner (shared, cached, counted in neither column): {tune:.0f} CPU s. "
         f"Wall time of this run: {wall:.0f} s.", "",
         "Largest difference fast vs legacy per quantity (relative unless in ps):", "",
         "| quantity | largest difference | where |", "|---|---|---|"]
    phases = sorted({k.split("/")[-1] for k in USAGE.cpu if k.count("/") == 3})
    for q in sorted(worst):
        v, where = worst[q]
        L.append(f"| {q} | {v:.2f} ps | {where} |" if "ps" in q else f"| {q} | {v * 100:.3f} % | {where} |")
    if reference:
        L += ["", f"Against the reference ({REFERENCE.name}: the fast method's procedure at fixed steps a fifth of "
              f"the legacy ones, on {', '.join(c for c in cells if c not in NO_REFERENCE)}): the largest difference "
              "per quantity of each method (relative unless in ps); the smaller is the more accurate.", "",
              "| quantity | legacy | fast | fast: where |", "|---|---|---|---|"]
        for q in sorted(acc[FAST.name]):
            lv, fv = acc[LEGACY.name].get(q, (float("nan"), ""))[0], acc[FAST.name][q]
            fmt = (lambda v: f"{v:.2f} ps") if "ps" in q else (lambda v: f"{v * 100:.3f} %")
            L.append(f"| {q} | {fmt(lv)} | {fmt(fv[0])} | {fv[1]} |")
    else:
        L += ["", f"The reference ({REFERENCE.name}) was left out of this run (`--no-reference`)."]
    L += ["", "CPU s by step, all cells (legacy / fast):", "",
          "| step | legacy | fast | ratio |", "|---|---|---|---|"]
    for ph in phases:
        o = sum(USAGE.total(f"{c}/{corner}/{LEGACY.name}/{ph}")[0] for c in cells)
        f = sum(USAGE.total(f"{c}/{corner}/{FAST.name}/{ph}")[0] for c in cells)
        L.append(f"| {ph} | {o:.0f} | {f:.0f} | {o / f:.2f} |" if f else f"| {ph} | {o:.0f} | {f:.0f} | - |")
    L.append("")
    text = "\n".join(L)
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / "bench.md").write_text(text)
    return text


def _describe(m) -> str:
    step = (f"ngspice's error control up to {m.max_step * 1000:g} ps steps ({m.step_control}"
            + (f"; {m.step_control_loaded} into 0.01 pF and more" if m.step_control_loaded else "")
            + "), constraint runs at fixed steps" if m.max_step else "fixed steps of 5-25 ps")
    return (f"loop={m.loop or 'off (one process per point)'}, dc_start={m.dc_start}, "
            f"reuse_preamble={m.reuse_preamble}, pincap_ic={m.pincap_ic}, fitted_windows={m.fitted_windows}, "
            f"fitted_tail={m.fitted_tail}, search={m.search}{' seeded' if m.seeded_search else ''}, "
            f"ngspice threads={m.threads or 'its default (2)'}, {step}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="legacy vs fast characterization, side by side")
    ap.add_argument("--cells", nargs="*", default=BENCH_CELLS)
    ap.add_argument("--corner", default="typ", choices=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--no-reference", action="store_true", help="leave out the reference runs (~1.2x legacy's CPU)")
    a = ap.parse_args(argv)
    print(run(a.cells, a.corner, a.jobs, not a.no_reference))


if __name__ == "__main__":
    main()
