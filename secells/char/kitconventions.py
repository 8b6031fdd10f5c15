"""Which definitions reproduce the kit's pin capacitance, internal power, leakage and pulse width.

    python3 -m secells.char.kitconventions [--corners typ slow]

Reads the raw measurements of secells.char.kitpincap and secells.char.kitpower (run those first)
and the kit's Liberty, and writes reports/kit_conventions.md: per quantity and corner, the
candidate definitions, how far each lands from the kit's numbers, the one that fits (or the
measurement that shows none can).  No ngspice runs here.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re

import numpy as np

from secells.char import kitpincap
from secells.char.kitenergy import leakage_section, mpw_section, power_section
from secells.char.settings import SLEW_INDEX
from secells.tech import libread as lb, pdk

PINS = {"sg13g2_inv_1": ["A"], "sg13g2_dlhq_1": ["D", "GATE"], "sg13g2_dfrbp_1": ["CLK", "D", "RESET_B"]}
EDGES = {1: "rise", 0: "fall"}
# integration windows as fractions of the input's swing ("set": 2 ns after the edge's end)
WINDOWS = [(0, 1.0), (0, 0.99), (0, 0.98), (0, 0.9), (0, 0.8), (0, 0.5), (0.1, 0.9), (0.2, 0.8),
           (0.4, 0.6), (0.5, 1.0), (0, "set")]
RULES = ("max", "min", "median", "mean")


def kit_pins(corner: str) -> dict:
    """(cell, pin, edge) -> (nominal, (range lo, hi)) in fF."""
    lib = lb.read(pdk.KIT_LIB[corner])
    out = {}
    for cell, pins in PINS.items():
        for p in pins:
            g = lib.get_group("cell", cell).get_group("pin", p)
            for e, nm in EDGES.items():
                r = [float(x) * 1e3 for x in re.findall(r"[-\d.eE]+", str(g[f"{nm}_capacitance_range"]))][-2:]
                out[(cell, p, e)] = (float(g[f"{nm}_capacitance"]) * 1e3, tuple(r))
    return out


def _charge(rec, level):
    if level == "set":
        return rec["q_settled"]
    if level == 0:
        return 0.0
    k = min(range(len(rec["levels"])), key=lambda j: abs(rec["levels"][j] - level))
    return rec["q"][k] if abs(rec["levels"][k] - level) < 1e-9 else None


def cap(rec, win, vdd):
    """fF under window win = (a, b): the charge between the input's levels a and b over (b - a) VDD."""
    a, b = win
    qa, qb = _charge(rec, a), _charge(rec, b)
    if qa is None or qb is None:
        return None
    return (qb - qa) / (((1.0 if b == "set" else b) - a) * vdd)


def pincap_table(corner: str, extracted: bool = False) -> dict:
    """(cell, pin, edge, wave, load, window) -> [fF per state]."""
    d = json.loads(kitpincap.path_of(corner, extracted).read_text())
    vdd, out = d["vdd"], {}
    for cell, recs in d["cells"].items():
        for r in recs:
            for w in WINDOWS:
                c = cap(r, w, vdd)
                if c is not None:
                    out.setdefault((cell, r["pin"], r["edge"], r["wave"], r["load"], w), []).append(c)
    return out


def _rule(vals, rule):
    return float({"max": np.max, "min": np.min, "median": np.median, "mean": np.mean}[rule](vals))


def search(corner: str, tab: dict, kit: dict):
    """Every definition (waveform kind, slew, load, window, state rule) scored on every kit pin:
    [(median |err|, worst |err|, definition, {pin edge: err})], best first."""
    loads = sorted({k[4] for k in tab})
    scores = []
    for kind, s, load, w, rule in itertools.product(("drv", "lin"), SLEW_INDEX, loads, WINDOWS, RULES):
        errs = {}
        for (cell, p, e), (nom, _) in kit.items():
            v = tab.get((cell, p, e, f"{kind}:{s:g}", load, w))
            if v:
                errs[(cell, p, e)] = _rule(v, rule) / nom - 1
        if len(errs) == len(kit):
            a = np.abs(list(errs.values()))
            scores.append((float(np.median(a)), float(a.max()), (kind, s, load, w, rule), errs))
    scores.sort(key=lambda x: (x[0], x[1]))
    return scores


def per_pin_hits(scores, kit, tol=0.05):
    """(cell, pin, edge) -> how many definitions land within tol of the kit's nominal."""
    return {k: sum(1 for sc in scores if abs(sc[3][k]) <= tol) for k in kit}


def held_bounds(tab: dict, kit: dict) -> dict:
    """(cell, pin, edge) -> (the smallest held (1 ps step) charge over states / VDD for windows from
    0: full swing, 0-50 %; the smallest value any measured definition from 0 gives)."""
    out = {}
    for (cell, p, e) in kit:
        step = {w: min(tab.get((cell, p, e, "step", 0.0, w), [np.nan])) for w in [(0, 1.0), (0, 0.5)]}
        anyd = min((min(v) for k, v in tab.items() if k[:3] == (cell, p, e) and k[3] != "step"
                    and k[5][0] == 0 and k[5][1] != 0.5), default=np.nan)
        out[(cell, p, e)] = (step[(0, 1.0)], step[(0, 0.5)], anyd)
    return out


def clk_vs_inv(tab: dict, kit: dict):
    """CLK of dfrbp_1 over A of inv_1 under the same definition (waveform, slew, output load, window;
    largest state), rise and fall: the same transistors, so only the drain's path differs.
    -> (kit's ratios, [(definition, rise ratio, fall ratio)])."""
    kr = tuple(kit[("sg13g2_dfrbp_1", "CLK", e)][0] / kit[("sg13g2_inv_1", "A", e)][0] for e in (1, 0))
    out = []
    waves = sorted({k[3] for k in tab if k[0] == "sg13g2_inv_1" and k[3] != "step"})
    for wv, load, w in itertools.product(waves, sorted({k[4] for k in tab}), WINDOWS):
        r = []
        for e in (1, 0):
            a = tab.get(("sg13g2_inv_1", "A", e, wv, load, w))
            c = tab.get(("sg13g2_dfrbp_1", "CLK", e, wv, load, w))
            r.append(None if not a or not c else max(c) / max(a))
        if None not in r:
            out.append(((wv, load, w), r[0], r[1]))
    return kr, out


def _f(x, d=3):
    return "-" if x is None or x != x else f"{x:.{d}f}"


# The definition that reproduces sg13g2_inv_1's nominal and range: a linear ramp, every output at
# 1 fF, the pin's charge from the edge's start until the input crosses 50 % over VDD/2; the range
# over the seven table slews, the nominal at the middle one (0.3294 ns).
KIT_DEF = ("lin", 0.001, (0, 0.5))
KIT_NOMINAL_SLEW = 0.3294


def kit_def(tab, key, rule="max", slew=KIT_NOMINAL_SLEW):
    v = tab.get((*key, f"{KIT_DEF[0]}:{slew:g}", KIT_DEF[1], KIT_DEF[2]))
    return None if not v else _rule(v, rule)


def pincap_section(corner: str) -> list[str]:
    tab = pincap_table(corner)
    kit = kit_pins(corner)
    pex = pincap_table(corner, extracted=True) if kitpincap.path_of(corner, True).exists() else {}
    held = {(r["cell"], r["pin"], r["edge"]): r for r in json.loads(kitpincap.path_of(corner).read_text()).get("held", [])}
    vdd = json.loads(kitpincap.path_of(corner).read_text())["vdd"]
    scores = search(corner, tab, kit)
    L = [f"### Pin capacitance, {corner}", "",
         "fF. *default*: our characterizer's definition (driver edge of 0.0966 ns, 64.8 fF on every output, "
         "charge to 98 % of the swing; the median state as calibrate.py compares; this probe's runs start from the "
         "preamble's saved state, calibrate.py's simulate the whole preamble: up to 3 % apart). *K*: the definition that "
         "reproduces inv_1 (linear ramp, 1 fF on the outputs, charge to 50 % of the swing over VDD/2, largest "
         "state), nominal at 0.3294 ns and range over the 7 slews, on the kit's schematic and on its layout "
         "extracted by Magic (*K pex*). *held*: the gate charge of the transistors the pin drives with their "
         "drains held at the rail they start from (no Miller charge at all; pins that drive one inverter). "
         "*all defs*: the smallest and largest value of every measured definition (2 waveforms x 7 slews x 4 "
         "loads x 11 windows x every state).", "",
         "| pin | edge | kit nominal | kit range | default | K | K range | K pex | K pex range | held 0-100 % | held, least window | all defs |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    errs = {"default": [], "K": [], "K pex": []}
    for key, (nom, rng) in kit.items():
        c, p, e = key
        dflt = _rule(tab[(c, p, e, "drv:0.0966", 0.0648, (0, 0.98))], "median")
        k = kit_def(tab, key)
        kr = [kit_def(tab, key, slew=s) for s in SLEW_INDEX]
        kp = kit_def(pex, key) if pex else None
        kpr = [kit_def(pex, key, slew=s) for s in SLEW_INDEX] if pex else [None]
        h = held.get(key)
        hv = hw = None
        if h:
            q = dict(zip(h["levels"], h["q"]))
            hv = q[1.0] / vdd
            hw = min(cap({"levels": h["levels"], "q": h["q"], "q_settled": None}, w, vdd) or 1e9
                     for w in WINDOWS if w[1] != "set")
        allv = [x for kk, v in tab.items() if kk[:3] == key and kk[3] != "step" for x in v]
        errs["default"].append(dflt / nom - 1)
        errs["K"].append(k / nom - 1)
        if kp:
            errs["K pex"].append(kp / nom - 1)
        L.append(f"| {c} {p} | {EDGES[e]} | {nom:.3f} | {rng[0]:.3f}-{rng[1]:.3f} | {dflt:.3f} | {k:.3f} | "
                 f"{min(kr):.3f}-{max(kr):.3f} | {_f(kp)} | "
                 + (f"{min(kpr):.3f}-{max(kpr):.3f}" if pex else "-") + f" | {_f(hv)} | {_f(hw)} | "
                 f"{min(allv):.3f}-{max(allv):.3f} |")
    L += ["", "Median of ours/kit - 1 over the 12 nominal values: " +
          ", ".join(f"{k} {np.median(v) * 100:+.1f} % ({min(v) * 100:+.0f}..{max(v) * 100:+.0f} %)" for k, v in errs.items() if v)
          + ".", ""]
    L += [f"The definitions scored against the 12 nominal values ({len(scores)}: waveform drv|lin x 7 slews x "
          f"{len({k[4] for k in tab})} loads x {len(WINDOWS)} windows x state rule max|min|median|mean), best first "
          "(per pin: ours/kit - 1 in %):", "",
          "| definition (wave, slew ns, load pF, window, state rule) | median abs | worst | " +
          " | ".join(f"{c.split('_')[1]} {p} {EDGES[e][0]}" for c, p, e in kit) + " |",
          "|---|---|---|" + "---|" * len(kit)]
    for med, worst, d, er in scores[:5]:
        L.append(f"| {d[0]} {d[1]:g} {d[2]:g} {d[3][0]}-{d[3][1]} {d[4]} | {med * 100:.1f} % | {worst * 100:+.0f} % | "
                 + " | ".join(f"{er[k] * 100:+.0f}" for k in kit) + " |")
    hits = per_pin_hits(scores, kit)
    common = [sc for sc in scores if max(abs(x) for x in sc[3].values()) <= 0.05]
    inv = [sc for sc in scores if all(abs(sc[3][("sg13g2_inv_1", "A", e)]) <= 0.03 for e in (1, 0))]
    kr, rat = clk_vs_inv(tab, kit)
    both = [x for x in rat if abs(x[1] / kr[0] - 1) <= 0.03 and abs(x[2] / kr[1] - 1) <= 0.03]
    L += ["", f"CLK of sg13g2_dfrbp_1 drives exactly the transistors of inv_1's A (0.74/1.12 um; the held charge "
          f"is the same), so under one definition only the path of the inverter's output differs. The kit's "
          f"CLK/A ratio is {kr[0]:.3f} rising and {kr[1]:.3f} falling; over the {len(rat)} definitions "
          f"(waveform x slew x load x window, both cells alike) ours is {min(x[1] for x in rat):.2f}-"
          f"{max(x[1] for x in rat):.2f} and {min(x[2] for x in rat):.2f}-{max(x[2] for x in rat):.2f}, and "
          f"{len(both)} definitions give both within 3 %."]
    L += ["", "Definitions within 5 % of the kit, per pin and edge: " +
          ", ".join(f"{c.split('_')[1]} {p} {EDGES[e]} {n}" for (c, p, e), n in hits.items()) +
          f"; on every pin at once: {len(common)}.", "",
          f"The {len(inv)} definitions that reproduce inv_1 A within 3 % on both edges give, per pin (ours/kit - 1): " +
          ", ".join(f"{c.split('_')[1]} {p} {EDGES[e]} {min(sc[3][(c, p, e)] for sc in inv) * 100:+.0f}.."
                    f"{max(sc[3][(c, p, e)] for sc in inv) * 100:+.0f} %" for (c, p, e) in kit if c != "sg13g2_inv_1") + ".", ""]
    return L


HEADER = """# The kit's conventions: pin capacitance, internal power, leakage, pulse width (issue 11, part 3)

Generated by `python3 -m secells.char.kitconventions` from the measurements of
`python3 -m secells.char.kitpincap [--extracted]` and `python3 -m secells.char.kitpower [--extracted]`
(ngspice 45 on the kit's own schematic netlists of sg13g2_inv_1, sg13g2_dlhq_1 and sg13g2_dfrbp_1;
*pex*: their layouts from the kit's GDS extracted by Magic as our cells are). The kit's Liberty is
`sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C}.lib`. The kit's release notes
(`libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt`) say its cells were characterized with a QRC
(layout-extracted) tech file and a `buf_1` active driver on every input, with a characterizer and
simulator newer than the previous release's; neither its netlists nor its tool settings are in the kit.
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description="the kit's conventions: report from kitpincap/kitpower data")
    ap.add_argument("--corners", nargs="*", default=["typ", "slow"])
    ap.add_argument("--sections", nargs="*", default=["pincap", "power", "leakage", "mpw"])
    ap.add_argument("--print", action="store_true", help="print, do not write reports/kit_conventions.md")
    a = ap.parse_args(argv)
    fn = {"pincap": pincap_section, "power": power_section, "leakage": leakage_section, "mpw": mpw_section}
    out = []
    for s in a.sections:
        out += [f"## {TITLES[s]}", ""]
        for corner in a.corners:
            out += fn[s](corner)
    text = "\n".join(out) + "\n"
    if a.print:
        print(text)
        return
    from secells.paths import REPORTS
    head = (REPORTS / "kit_conventions.md").read_text().split(MARK)[0] if (REPORTS / "kit_conventions.md").exists() \
        else HEADER + "\n"
    (REPORTS / "kit_conventions.md").write_text(head + MARK + "\n\n" + text)


# everything above this line in the report is written by hand (the findings); below it, generated
MARK = "<!-- generated by python3 -m secells.char.kitconventions: the tables below -->"
TITLES = {"pincap": "Pin capacitance: the measurements", "power": "Internal power: the measurements",
          "leakage": "Leakage: the measurements", "mpw": "Minimum pulse width: the measurements"}


if __name__ == "__main__":
    main()
