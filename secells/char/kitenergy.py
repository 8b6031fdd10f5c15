"""The kit's internal power, leakage and pulse width against ours under candidate conventions.

The analysis half of secells.char.kitpower (whose raw measurements it reads); the report is
written by secells.char.kitconventions.  No ngspice runs here.
"""
from __future__ import annotations

import json

import numpy as np

from secells.char import kitpower
from secells.char.settings import CHAR_DIR, LOAD_INDEX, SLEW_INDEX
from secells.tech.corners import CORNERS

CORNER_T = {k: c.temp for k, c in CORNERS.items()}
from secells.tech import libread as lb, pdk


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
                if kt is None or kt.shape != (len(SLEW_INDEX), len(LOAD_INDEX)):
                    continue
                for name, cv in CONVENTIONS.items():
                    errs = []
                    for si, s in enumerate(SLEW_INDEX):
                        for load in kitpower.LOADS:
                            li = LOAD_INDEX.index(load)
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
    L += light_rows(corner)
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
         "Per state (pW): the kit's value; ours from VDD and from the input sources (the gate leakage "
         "through the pins held high: the power those sources deliver) at each temperature simulated; "
         "ours/kit - 1 for VDD alone and for VDD + inputs.", ""]
    temps = sorted({x["temp"] for r in d["cells"].values() for x in r["leakage"]})
    L += ["| cell | state | kit | " + " | ".join(f"VDD {t:g} C | inputs {t:g} C" for t in temps) + " | " +
          " | ".join(f"VDD {t:g} C | +inputs {t:g} C" for t in temps) + " |",
          "|---|---|---|" + "---|" * (4 * len(temps))]
    errs = {(t, k): [] for t in temps for k in ("vdd", "all")}
    for cell, res in d["cells"].items():
        for w, kv in lb.leakage(lib, cell).items():
            lits = [x.strip() for x in w.replace("*", "&").split("&")]

            def match(x):
                st = dict(x["inputs"], **x["outputs"])
                return all((st.get(lt[1:]) == 0) if lt.startswith("!") else st.get(lt) == 1 for lt in lits)
            ours = {t: next((x for x in res["leakage"] if x["temp"] == t and match(x)), None) for t in temps}
            if any(v is None for v in ours.values()):
                continue
            cells, rel = [], []
            for t in temps:
                vd, gi = ours[t]["vdd_pw"], sum(ours[t]["inputs_pw"].values())
                cells.append(f"{vd:.1f} | {gi:.1f}")
                errs[(t, "vdd")].append(vd / kv - 1)
                errs[(t, "all")].append((vd + gi) / kv - 1)
                rel.append(f"{(vd / kv - 1) * 100:+.1f} % | {((vd + gi) / kv - 1) * 100:+.1f} %")
            L.append(f"| {cell} | {w} | {kv:.1f} | " + " | ".join(cells) + " | " + " | ".join(rel) + " |")
    L.append("")
    sw = CHAR_DIR / f"kitleak_tsweep_{corner}.json"
    if sw.exists():
        raw = json.loads(sw.read_text())
        d2 = {a: {float(t): v for t, v in x.items()} for a, x in raw.items()}
        kl = lb.leakage(lib, "sg13g2_inv_1")
        gin = d2.get("in1", {})
        for a, w, dev in (("0", "!A&Y", "nMOS off"), ("1", "A&!Y", "pMOS off"), ("1+", "A&!Y", "pMOS off, VDD + input")):
            ts = sorted(d2[a[0]])
            vs = [d2[a[0]][t] + (gin.get(t, 0.0) if a == "1+" else 0.0) for t in ts]
            if a == "1+" and not gin:
                continue
            tm = float(np.interp(kl[w], vs, ts)) if vs[0] <= kl[w] <= vs[-1] else float("nan")
            L.append(f"- sg13g2_inv_1 {w} ({dev}): kit {kl[w]:.1f} pW; ours at {CORNER_T[corner]:g} C "
                     f"{np.interp(CORNER_T[corner], ts, vs):.1f} pW, equal to the kit's at {tm:.1f} C "
                     f"(DC operating point swept over {ts[0]:g}-{ts[-1]:g} C).")
    L += ["", "Median (range) over the kit's states: " + "; ".join(
        f"{t:g} C {'VDD alone' if k == 'vdd' else 'VDD + inputs'} {np.median(v) * 100:+.1f} % "
        f"({min(v) * 100:+.1f}..{max(v) * 100:+.1f} %)" for (t, k), v in errs.items()) + ".", ""]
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




def light_rows(corner: str, slew: float = 0.0966, load: float = 0.001) -> list[str]:
    """Per arc edge at one light table point: the kit's energy, ours per edge on the schematic and on
    the Magic-extracted layout, the related pin's passive energy (same edge, mean over its passive
    states) and ours minus it (pJ)."""
    lib = lb.read(pdk.KIT_LIB[corner])
    srcs = {"sch": kitpower.path_of(corner)}
    if kitpower.path_of(corner, True).exists():
        srcs["pex"] = kitpower.path_of(corner, True)
    data = {k: json.loads(p.read_text())["cells"] for k, p in srcs.items()}
    L = ["", f"Per output edge at {slew:g} ns and {load * 1e3:g} fF (pJ; the arc's states averaged; no other "
         "output's load booked): ours per edge on the schematic (*sch*) and on the Magic-extracted layout "
         "(*pex*), the related pin's passive energy of the same input edge, and ours minus it.", "",
         "| cell | arc | edge | kit | sch | sch - passive | pex | pex - passive |", "|---|---|---|---|---|---|---|---|"]
    si, li = SLEW_INDEX.index(slew), LOAD_INDEX.index(load)
    for cell, res in data["sch"].items():
        E = res["energy"]
        for rel, out in sorted({(k["related"], k["output"]) for k in E if k["kind"] == "arc"}):
            for edge in ("rise", "fall"):
                kt = lb.power_table(lib, cell, out, rel, f"{edge}_power")
                if kt is None or kt.shape != (len(SLEW_INDEX), len(LOAD_INDEX)):
                    continue
                row = [f"{kt[si, li]:.4f}"]
                for src in srcs:
                    if cell not in data[src]:
                        row += ["-", "-"]
                        continue
                    Es = data[src][cell]["energy"]
                    re_ = next((k["rel_edge"] for k in Es if k["kind"] == "arc" and k["related"] == rel
                                and k["output"] == out and k["edge"] == edge), None)
                    v = _arc_e(Es, rel, out, edge, False, slew, load, False)
                    if v is None:
                        row += ["-", "-"]
                        continue
                    row += [f"{v:.4f}", f"{v - _passive_any(Es, rel, re_, slew):.4f}"]
                L.append(f"| {cell} | {rel}->{out} | {edge} | " + " | ".join(row) + " |")
    return L
