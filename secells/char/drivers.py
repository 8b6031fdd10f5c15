"""Input drivers: kit inverters loaded to reach each table slew, and the waveforms they give.

Every measured input edge replays the waveform of a kit inverter (sg13g2_inv_1..8) loaded by a
capacitor tuned per corner and edge to the index slew (a linear ramp is 5-19 % off)."""
from __future__ import annotations

import hashlib
import json
import threading

import numpy as np

from secells.char.deck import run_dir, write_atomic
from secells.char.settings import CHAR_DIR, CONSTRAINT_INDEX, DRIVERS, SETTINGS, SLEW_INDEX
from secells.netlist import spice
from secells.tech import pdk
from secells.tech.corners import Corner


def tune_drivers(corner: Corner) -> dict:
    """Slew and delay of kit inverters driving a lumped C, swept; cached per corner."""
    key = hashlib.sha1(json.dumps([SETTINGS, corner.__dict__], sort_keys=True).encode()).hexdigest()[:12]
    path = CHAR_DIR / f"tune_{corner.name}_{key}.json"
    if path.exists():
        return json.loads(path.read_text())
    caps = list(np.geomspace(0.0005, 2.0, 36))
    vdd = corner.vdd
    L = [f"* driver tuning {corner.name}", spice.corner_header(corner).rstrip(),
         f".include {pdk.KIT_SPICE}", f"Vdd vdd 0 {vdd:g}",
         f"Vr r 0 PWL(0 0 1n 0 1.02n {vdd:g})", f"Vf f 0 PWL(0 {vdd:g} 1n {vdd:g} 1.02n 0)"]
    names = []
    for k in DRIVERS:
        for j, c in enumerate(caps):
            for edge, src in ((1, "f"), (0, "r")):   # pin edge 1 = rising = driver input falls
                nd = f"o{k}_{j}_{edge}"
                L.append(f"X{nd} {nd} {src} vdd 0 sg13g2_inv_{k}")
                L.append(f"C{nd} {nd} 0 {c:.6g}p")
                d = "RISE" if edge else "FALL"
                a, b = (0.2, 0.8) if edge else (0.8, 0.2)
                L.append(f".meas tran s{nd} TRIG v({nd}) VAL={a * vdd:g} {d}=1 TARG v({nd}) VAL={b * vdd:g} {d}=1")
                L.append(f".meas tran d{nd} TRIG v({src}) VAL={vdd / 2:g} CROSS=1 TARG v({nd}) VAL={vdd / 2:g} {d}=1")
                names.append((k, j, edge, nd))
    L += [".tran 5p 16n", ".end"]
    res = spice.run("\n".join(L) + "\n", run_dir("tune", corner.name, "tune"), name="tune")
    m = res.measures
    out = {}
    for k in DRIVERS:
        for edge in (0, 1):
            s = [m.get(f"so{k}_{j}_{edge}", float("nan")) for j in range(len(caps))]
            d = [m.get(f"do{k}_{j}_{edge}", float("nan")) for j in range(len(caps))]
            out[f"{k}_{edge}"] = {"c": caps, "slew": [x * 1e9 for x in s], "delay": [x * 1e9 for x in d]}
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(out))
    return out


SHAPE_LEVELS = [0.001, 0.003, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8,
                0.85, 0.9, 0.93, 0.96, 0.98, 0.99, 0.997, 0.999]
NOMINAL_PIN_CAP = 0.002   # pF, lumped with the tuned cap while recording the waveforms


_TUNE_LOCK = threading.Lock()


def driver_shapes(corner: Corner) -> dict:
    with _TUNE_LOCK:      # one tuning run per corner, however many cells ask at once
        return _driver_shapes(corner)


def _driver_shapes(corner: Corner) -> dict:
    """Waveforms of a kit inverter + tuned cap reaching each index slew at the pin.

    Returns {slew: {edge: [(t - t50 ns, fraction of VDD), ...]}} for every slew in the
    delay and constraint indices; cached per corner.  The inputs of the cell under test
    are ideal PWL sources replaying these waveforms (the 'driver waveform' method), so
    preamble edges that only set a state can be fast and need no driver."""
    key = hashlib.sha1(json.dumps([SETTINGS, corner.__dict__, SHAPE_LEVELS, NOMINAL_PIN_CAP],
                                  sort_keys=True).encode()).hexdigest()[:12]
    path = CHAR_DIR / f"shapes_{corner.name}_{key}.json"
    if path.exists():
        d = json.loads(path.read_text())
        return {float(k): {int(e): v for e, v in x.items()} for k, x in d.items()}
    tune = tune_drivers(corner)
    slews = sorted(set(SLEW_INDEX) | set(CONSTRAINT_INDEX))
    vdd = corner.vdd
    L = [f"* driver waveforms {corner.name}", spice.corner_header(corner).rstrip(),
         f".include {pdk.KIT_SPICE}", f"Vdd vdd 0 {vdd:g}",
         f"Vr r 0 PWL(0 0 1n 0 1.02n {vdd:g})", f"Vf f 0 PWL(0 {vdd:g} 1n {vdd:g} 1.02n 0)"]
    for si, sl in enumerate(slews):
        for edge, src in ((1, "f"), (0, "r")):
            drv = driver_for(tune, sl, edge, NOMINAL_PIN_CAP)
            nd = f"w{si}_{edge}"
            L.append(f"X{nd} {nd} {src} vdd 0 sg13g2_inv_{drv['k']}")
            L.append(f"C{nd} {nd} 0 {drv['cm'] + NOMINAL_PIN_CAP:.6g}p")
            d = "RISE" if edge else "FALL"
            for li, lv in enumerate(SHAPE_LEVELS):
                val = lv if edge else 1 - lv
                L.append(f".meas tran {nd}_{li} WHEN v({nd})={val * vdd:.6g} {d}=1")
    L += [".tran 2p 24n", ".end"]
    m = spice.run("\n".join(L) + "\n", run_dir("shapes", corner.name, "shapes"), name="shapes").measures
    out = {}
    for si, sl in enumerate(slews):
        out[sl] = {}
        for edge in (0, 1):
            ts = [m.get(f"w{si}_{edge}_{li}") for li in range(len(SHAPE_LEVELS))]
            pts = [(t * 1e9, lv) for t, lv in zip(ts, SHAPE_LEVELS) if t is not None]
            t50 = dict((lv, t) for t, lv in pts)[0.5]
            t20, t80 = dict((lv, t) for t, lv in pts)[0.2], dict((lv, t) for t, lv in pts)[0.8]
            # stretch to the exact index slew (tuning leaves < few % error)
            k = sl / (t80 - t20)
            shape = [(round((t - t50) * k, 6), lv) for t, lv in pts]
            shape = [(shape[0][0] - 0.02, 0.0)] + shape + [(shape[-1][0] + 0.5 * sl + 0.02, 1.0)]
            out[sl][edge] = shape
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(out))
    return out


def driver_for(tune: dict, slew: float, edge: int, cpin: float) -> dict:
    """Smallest kit inverter that reaches `slew` with >= 1 fF of added cap (else the strongest)."""
    best = None
    for k in DRIVERS:
        t = tune[f"{k}_{edge}"]
        s, c, d = np.array(t["slew"]), np.array(t["c"]), np.array(t["delay"])
        ok = np.isfinite(s)
        s, c, d = s[ok], c[ok], d[ok]
        ctot = float(np.interp(slew, s, c))
        dly = float(np.interp(ctot, c, d))
        cand = {"k": k, "cm": max(ctot - cpin, 0.0), "d": dly}
        if ctot - cpin >= 0.001:
            return cand
        best = cand
    return best
