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

from secells.char import kitpincap, kitpower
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
    """For every definition: CLK of dfrbp_1 over A of inv_1, rise and fall (the same transistors:
    the kit's ratios are 1.017 and 0.901).  -> (kit ratios, [(def, rise ratio, fall ratio)])."""
    kr = tuple(kit[("sg13g2_dfrbp_1", "CLK", e)][0] / kit[("sg13g2_inv_1", "A", e)][0] for e in (1, 0))
    out = []
    waves = sorted({k[3] for k in tab if k[0] == "sg13g2_inv_1"})
    loads = sorted({k[4] for k in tab})
    for wv, load, w in itertools.product(waves, loads, WINDOWS):
        r = []
        for e in (1, 0):
            a = tab.get(("sg13g2_inv_1", "A", e, wv, load, w))
            c = tab.get(("sg13g2_dfrbp_1", "CLK", e, wv, 0.0, w))
            r.append(None if not a or not c else max(c) / max(a))
        # CLK's own output load does not matter (its inverter drives internal nodes only): inv_1
        # at every load against CLK at one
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
         "charge to 98 % of the swing; the median state as calibrate.py compares). *K*: the definition that "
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
    L += ["", "Definitions within 5 % of the kit, per pin and edge: " +
          ", ".join(f"{c.split('_')[1]} {p} {EDGES[e]} {n}" for (c, p, e), n in hits.items()) +
          f"; on every pin at once: {len(common)}.", "",
          f"The {len(inv)} definitions that reproduce inv_1 A within 3 % on both edges give, per pin (ours/kit - 1): " +
          ", ".join(f"{c.split('_')[1]} {p} {EDGES[e]} {min(sc[3][(c, p, e)] for sc in inv) * 100:+.0f}.."
                    f"{max(sc[3][(c, p, e)] for sc in inv) * 100:+.0f} %" for (c, p, e) in kit if c != "sg13g2_inv_1") + ".", ""]
    return L


# ---------------------------------------------------------------- internal power

def _kit_power(lib, cell, output, related, table):
    return lb.power_table(lib, cell, output, related, table)


def _arc_e(E, related, output, edge, both, slew, load, keep_other):
    """Mean over the arc's states of the edge's internal energy: supply minus its own load's charge,
    minus the other outputs' load charge unless keep_other."""
    v = [k["supply"] - k["own_load"] - (0.0 if keep_other else k["other_load"]) for k in E
         if k["kind"] == "arc" and k["related"] == related and k["output"] == output and k["edge"] == edge
         and k["both"] == both and k["slew"] == slew and k["load"] == load and k["supply"] is not None]
    return float(np.mean(v)) if v else None


# candidate conventions: name -> (both outputs loaded, keep the other outputs' charge, average the
# two edges, subtract the related pin's passive energy, add clock passive energy)
CONVENTIONS = {
    "ours today (1 fF on other outputs, rise/fall averaged; calibrate adds 0.5 C VDD^2 on dfrbp_1)":
        dict(both=False, keep=False, avg=True, half_cv2=True),
    "per edge, not averaged": dict(both=False, keep=False, avg=False),
    "rise/fall averaged, nothing added": dict(both=False, keep=False, avg=True),
    "all outputs loaded, their charge kept, averaged": dict(both=True, keep=True, avg=True),
    "all outputs loaded, their charge kept, per edge": dict(both=True, keep=True, avg=False),
    "averaged, minus the related pin's passive energy (same edge, slew)": dict(both=False, keep=False, avg=True, sub=True),
    "per edge, minus the related pin's passive energy": dict(both=False, keep=False, avg=False, sub=True),
    "all outputs loaded, kept, averaged, minus passive": dict(both=True, keep=True, avg=True, sub=True),
    "ours today + the opposite clock edge's passive energy (issue's hypothesis)": dict(both=False, keep=False, avg=True, half_cv2=True, add="other"),
    "ours today + half the cycle's clock passive energy": dict(both=False, keep=False, avg=True, half_cv2=True, add="half"),
    "ours today + the falling clock edge's passive energy": dict(both=False, keep=False, avg=True, half_cv2=True, add="fall"),
}


def convention_value(E, cv, related, output, edge, rel_edges, slew, load, vdd, two_outputs):
    ee = {}
    for oe in ("rise", "fall"):
        x = _arc_e(E, related, output, oe, cv.get("both") and two_outputs, slew, load, cv.get("keep"))
        if x is not None and cv.get("sub"):
            x -= _passive_any(E, related, rel_edges.get(oe, 1), slew)
        ee[oe] = x
    if cv.get("avg"):
        have = [x for x in ee.values() if x is not None]
        v = float(np.mean(have)) if have else None
    else:
        v = ee.get(edge)
    if v is None:
        return None
    if cv.get("half_cv2") and two_outputs:
        v += 0.5 * load * vdd * vdd
    add = cv.get("add")
    if add:
        r, f = _passive_any(E, related, 1, slew), _passive_any(E, related, 0, slew)
        v += {"other": f if rel_edges.get(edge, 1) == 1 else r, "half": 0.5 * (r + f), "fall": f}[add]
    return v


def _passive_any(E, pin, rel_edge, slew):
    v = [k["supply"] for k in E if k["kind"] == "passive" and k["pin"] == pin and k["rel_edge"] == rel_edge
         and k["slew"] == slew and k["supply"] is not None]
    return float(np.mean(v)) if v else 0.0


def power_rows(corner: str):
    """[(cell, arc table, convention, median err, worst err, n)] over the measured (slew, load) points."""
    d = json.loads(kitpower.path_of(corner).read_text())
    vdd = d["vdd"]
    lib = lb.read(pdk.KIT_LIB[corner])
    rows = []
    for cell, res in d["cells"].items():
        E = res["energy"]
        arcs = sorted({(k["related"], k["output"]) for k in E if k["kind"] == "arc"})
        two = len({k["output"] for k in E if k["kind"] == "arc"}) > 1
        for rel, out in arcs:
            rel_edges = {k["edge"]: k["rel_edge"] for k in E if k["kind"] == "arc" and k["related"] == rel
                         and k["output"] == out}
            for edge in ("rise", "fall"):
                if edge not in rel_edges:
                    continue
                kt = _kit_power(lib, cell, out, rel, f"{edge}_power")
                if kt is None or kt.ndim != 2:
                    continue
                for name, cv in CONVENTIONS.items():
                    errs = []
                    for si, s in enumerate(SLEW_INDEX):
                        for load in kitpower.LOADS:
                            li = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3].index(load)
                            v = convention_value(E, cv, rel, out, edge, rel_edges, s, load, vdd, two)
                            if v is not None:
                                errs.append(v / kt[si, li] - 1)
                    if errs:
                        a = np.array(errs)
                        rows.append((cell, f"{rel}->{out} {edge}_power", name, float(np.median(a)),
                                     float(a[np.argmax(np.abs(a))]), len(a)))
    return rows


def passive_rows(corner: str):
    """Our passive energies against the kit's pin internal_power (unconditional group), per slew."""
    d = json.loads(kitpower.path_of(corner).read_text())
    lib = lb.read(pdk.KIT_LIB[corner])
    out = []
    for cell, res in d["cells"].items():
        E = res["energy"]
        for pin in sorted({k["pin"] for k in E if k["kind"] == "passive"}):
            g = lib.get_group("cell", cell).get_group("pin", pin)
            for ip in g.get_groups("internal_power"):
                when = ip["when"]
                for e, nm in ((1, "rise_power"), (0, "fall_power")):
                    t = ip.get_groups(nm)
                    if not t:
                        continue
                    kv = np.array(t[0].get_array("values"), dtype=float).ravel()
                    if kv.size != len(SLEW_INDEX):
                        continue
                    ours = []
                    for s in SLEW_INDEX:
                        v = [k["supply"] for k in E if k["kind"] == "passive" and k["pin"] == pin
                             and k["rel_edge"] == e and k["slew"] == s and _when_ok(when, k["state"])]
                        ours.append(float(np.mean(v)) if v else np.nan)
                    out.append((cell, pin, "-" if when is None else str(when).strip('"'), nm, kv, np.array(ours)))
    return out


def _when_ok(when, state):
    if when is None:
        return True
    for lit in str(when).strip('"()').replace("*", "&").split("&"):
        lit = lit.strip().strip("()")
        neg = lit.startswith("!")
        name = lit.lstrip("!")
        v = state.get(name, state.get("IQ") if name == "Q" else (1 - state["IQ"] if name == "Q_N" and "IQ" in state else None))
        if v is None or v != (0 if neg else 1):
            return False
    return True


def power_section(corner: str) -> list[str]:
    rows = power_rows(corner)
    L = [f"### Internal power, {corner}", "",
         "Our per-edge energies on the kit's netlists at 7 slews x 3 loads (1, 64.8, 300 fF) against the "
         "kit's tables at the same points (ours/kit - 1), under each candidate convention; the median over "
         "all arc tables is in the first table.", "",
         "| convention | points | median | tables' medians |", "|---|---|---|---|"]
    for name in CONVENTIONS:
        rs = [r for r in rows if r[2] == name]
        allv = np.repeat([r[3] for r in rs], [r[5] for r in rs])
        L.append(f"| {name} | {sum(r[5] for r in rs)} | {np.median(allv) * 100:+.1f} % | "
                 + ", ".join(f"{r[0].split('_')[1]} {r[1].split()[0]} {r[1].split()[1][0]} {r[3] * 100:+.0f}" for r in rs) + " |")
    L += ["", "Passive (input-only) energy, ours against the kit's input-pin internal_power (pJ at the 7 slews):", "",
          "| cell | pin | when | table | kit | ours | median ours/kit - 1 |", "|---|---|---|---|---|---|---|"]
    for cell, pin, when, nm, kv, ov in passive_rows(corner):
        ok = np.isfinite(ov)
        med = np.median(ov[ok] / kv[ok] - 1) * 100 if ok.any() else float("nan")
        L.append(f"| {cell} | {pin} | {when} | {nm} | {' '.join(f'{x:.4f}' for x in kv)} | "
                 f"{' '.join(f'{x:.4f}' for x in ov)} | {med:+.1f} % |")
    return L + [""]


# ---------------------------------------------------------------- leakage

def leakage_section(corner: str) -> list[str]:
    d = json.loads(kitpower.path_of(corner).read_text())
    lib = lb.read(pdk.KIT_LIB[corner])
    L = [f"### Leakage, {corner}", "",
         "Per state (pW): the kit's value, ours from VDD at each temperature, and the input sources' power "
         "(gate leakage through the pins held high) at the corner's temperature.", ""]
    temps = sorted({x["temp"] for r in d["cells"].values() for x in r["leakage"]})
    L += ["| cell | state | kit | " + " | ".join(f"VDD {t:g} C" for t in temps) + " | inputs | " +
          " | ".join(f"{t:g} C/kit - 1" for t in temps) + " |", "|---|---|---|" + "---|" * (2 * len(temps) + 1)]
    errs = {t: [] for t in temps}
    errs_in = []
    for cell, res in d["cells"].items():
        kl = lb.leakage(lib, cell)
        for w, kv in kl.items():
            lits = [x.strip() for x in w.replace("*", "&").split("&")]
            def match(x):
                st = dict(x["inputs"], **x["outputs"])
                return all((st.get(l[1:]) == 0) if l.startswith("!") else st.get(l) == 1 for l in lits)
            ours = {t: next((x for x in res["leakage"] if x["temp"] == t and match(x)), None) for t in temps}
            if any(v is None for v in ours.values()):
                continue
            base = ours[temps[0] if corner != "typ" else 25.0]
            gin = sum(base["inputs_pw"].values())
            for t in temps:
                errs[t].append(ours[t]["vdd_pw"] / kv - 1)
            errs_in.append((base["vdd_pw"] + gin) / kv - 1)
            L.append(f"| {cell} | {w} | {kv:.1f} | " + " | ".join(f"{ours[t]['vdd_pw']:.1f}" for t in temps) +
                     f" | {gin:.2f} | " + " | ".join(f"{(ours[t]['vdd_pw'] / kv - 1) * 100:+.1f} %" for t in temps) + " |")
    L += ["", "Median over the kit's states: " + ", ".join(f"{t:g} C {np.median(v) * 100:+.1f} %" for t, v in errs.items())
          + f"; VDD + input sources at the corner temperature {np.median(errs_in) * 100:+.1f} %.", ""]
    return L


# ---------------------------------------------------------------- minimum pulse width

def mpw_section(corner: str) -> list[str]:
    from secells.char.characterize import characterize
    from secells.char.settings import MPW_SWING
    from secells.char.spec import load_cell
    lib = lb.read(pdk.KIT_LIB[corner])
    L = [f"### Minimum pulse width, {corner}", "",
         "| cell | pin | table | slew ns | kit ns | kit / slew | ours ns (default method) | ours - kit ps |",
         "|---|---|---|---|---|---|---|---|"]
    for cell in ("sg13g2_dlhq_1", "sg13g2_dfrbp_1"):
        res = characterize(load_cell(cell), corner)
        for c in res["mpw"]:
            for t, tab in c["tables"].items():
                ref = lb.timing_table(lib, cell, c["pin"], c["pin"], t, "min_pulse_width")
                if ref is None:
                    continue
                ref = np.ravel(ref)
                kidx = [0.0186, 0.51636, 1.263, 2.5074]
                for s, v in zip(res_cons(res), np.ravel(tab)):
                    kv = ref[kidx.index(s)]
                    L.append(f"| {cell} | {c['pin']} | {t} | {s:g} | {kv:.4f} | {kv / s:.4f} | {v:.4f} | {(v - kv) * 1e3:+.1f} |")
    L += ["", f"MPW_SWING = 0.99 / 0.6 = {MPW_SWING:.4f}.", ""]
    return L


def res_cons(res):
    from secells.char.settings import CONSTRAINT_INDEX
    return CONSTRAINT_INDEX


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
