"""Keeper bench for sec_celem_1, on the Magic RC-extracted netlist.

    python3 cells/sec_celem_1/keeper_bench.py [--quick]

Three measurements, every one on build/pex/sec_celem_1/sec_celem_1_rcx.spice:

1. Static contention (loop broken by an ideal source on the YN pin, which holds the
   keeper's gate at the *old* state): with both inputs switched, the stack fights the
   fully-on keeper transistor.  V(Y) must end on the far side of the outside
   inverter's switching threshold VM (measured on the same netlist by forcing Y and
   sweeping it).  Margins: VM - V(Y) for the pull-down, V(Y) - VM for the pull-up.
2. Input threshold with the keeper closed (normal loop): A and B tied together and
   swept slowly up from the Y=1 state and down from the Y=0 state; the input level at
   which Y flips.  Without a keeper this is the stack's VM; a strong keeper would
   push it towards (or past) the rails.
3. Transient flip: from a held state, A and B switch (50 ps edges) with 5 fF on Y and
   YN; delay from the inputs (50 %) to Y and YN (50 %) and the final level of Y.
4. Hold at 125 C: Y set to 1 and to 0, then each mixed input state (A=1 B=0 and
   A=0 B=1) for HOLD_US; V(Y) and V(YN) at the end (deviation from the rail).

Corners: the kit's typ/slow/fast plus skewed nMOS/pMOS (sf, fs) at 1.08 V and
125 C / -40 C, where a ratioed fight is worst.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from secells.paths import BUILD  # noqa: E402
from secells.netlist import pex, spice  # noqa: E402
from secells.tech.corners import CORNERS, Corner  # noqa: E402

CELL = "sec_celem_1"
LOAD_FF = 5.0
HOLD_US = 100.0
RUN = BUILD / "keeper_bench" / CELL

BENCH_CORNERS = [
    CORNERS["typ"],
    CORNERS["slow"],
    CORNERS["fast"],
    Corner("sf_hot", "mos_sf", 1.08, 125.0, "-"),
    Corner("fs_hot", "mos_fs", 1.08, 125.0, "-"),
    Corner("sf_cold", "mos_sf", 1.08, -40.0, "-"),
    Corner("fs_cold", "mos_fs", 1.08, -40.0, "-"),
]
HOLD_CORNERS = [
    CORNERS["slow"],
    Corner("tt_hot", "mos_tt", 1.20, 125.0, "-"),
    Corner("ff_hot", "mos_ff", 1.32, 125.0, "-"),
    Corner("sf_hot", "mos_sf", 1.08, 125.0, "-"),
    Corner("fs_hot", "mos_fs", 1.08, 125.0, "-"),
]


def _dut(netlist: Path, name: str, conn: dict[str, str]) -> str:
    ports = spice.subckt_ports(netlist, CELL)
    return f"X{name} {' '.join(conn.get(p, p) for p in ports)} {CELL}"


def _head(c: Corner, netlist: Path, title: str) -> list[str]:
    return [f"* {CELL} keeper bench: {title} at {c.name}", spice.corner_header(c),
            f".include {netlist.resolve()}", f"Vdd VDD 0 {c.vdd}", "Vss VSS 0 0"]


def static(c: Corner, netlist: Path) -> dict:
    """Contention with YN forced to the old state, and VM of the outside inverter."""
    v = c.vdd
    lines = _head(c, netlist, "static contention")
    # pull-down fight: A=B=1, keeper pMOS on (YN=0 => old Y=1)
    lines.append(_dut(netlist, "dn", {"A": "VDD", "B": "VDD", "Y": "ydn", "YN": "yndn"}))
    lines.append("Vyndn yndn 0 0")
    # pull-up fight: A=B=0, keeper nMOS on (YN=1 => old Y=0)
    lines.append(_dut(netlist, "up", {"A": "VSS", "B": "VSS", "Y": "yup", "YN": "ynup"}))
    lines.append(f"Vynup ynup 0 {v}")
    # VM: Y forced and swept, inputs mixed
    lines.append(_dut(netlist, "vm", {"A": "VDD", "B": "VSS", "Y": "yvm", "YN": "ynvm"}))
    lines.append("Vyvm yvm 0 0")
    lines += [".control", "op", "let vydn = v(ydn)", "let vyup = v(yup)",
              "let idn = -i(vyndn)", "print vydn vyup",
              f"dc Vyvm 0 {v} 0.001", "meas dc vm when v(ynvm)=v(yvm)", ".endc", ".end"]
    r = spice.run("\n".join(lines) + "\n", RUN / c.name, "static")
    m = r.measures
    out = {"vm": m.get("vm"), "vy_dn": m.get("vydn"), "vy_up": m.get("vyup")}
    if None not in out.values():
        out["margin_dn"] = out["vm"] - out["vy_dn"]
        out["margin_up"] = out["vy_up"] - out["vm"]
    return out


def threshold(c: Corner, netlist: Path) -> dict:
    """Input level (A=B) at which the closed loop flips, in both directions (hysteresis)."""
    v = c.vdd
    ramp = 200e-9
    lines = _head(c, netlist, "input threshold")
    lines.append(_dut(netlist, "t", {"A": "in", "B": "in", "Y": "y", "YN": "yn"}))
    lines.append(f"Vin in 0 PWL(0 0 10n 0 {10e-9 + ramp:.4e} {v} {20e-9 + ramp:.4e} {v} "
                 f"{20e-9 + 2 * ramp:.4e} 0 {30e-9 + 2 * ramp:.4e} 0)")
    lines += [f"C1 y 0 {LOAD_FF}f", f"C2 yn 0 {LOAD_FF}f",
              f".tran 20p {30e-9 + 2 * ramp:.4e}",
              f".measure tran vin_dn FIND v(in) WHEN v(y)={v / 2} FALL=1",
              f".measure tran vin_up FIND v(in) WHEN v(y)={v / 2} RISE=1", ".end"]
    m = spice.run("\n".join(lines) + "\n", RUN / c.name, "threshold").measures
    return {"vin_flip_dn": m.get("vin_dn"), "vin_flip_up": m.get("vin_up")}


def flip(c: Corner, netlist: Path) -> dict:
    """Transient: hold 1 through a mixed state, flip to 0, hold through a mixed state, flip to 1."""
    v, e = c.vdd, 50e-12
    t1, t2, t3, t4 = 2e-9, 4e-9, 6e-9, 8e-9     # A up, B up (flip to 0), A down, B down (flip to 1)

    def pwl(ts):
        pts = ["0", "0"]
        level = 0
        for t in ts:
            pts += [f"{t:.4e}", f"{level * v}", f"{t + e:.4e}", f"{(1 - level) * v}"]
            level = 1 - level
        return " ".join(pts)
    lines = _head(c, netlist, "transient flip")
    lines.append(_dut(netlist, "f", {"A": "a", "B": "b", "Y": "y", "YN": "yn"}))
    lines += [f"Va a 0 PWL({pwl([t1, t3])})", f"Vb b 0 PWL({pwl([t2, t4])})",
              f"C1 y 0 {LOAD_FF}f", f"C2 yn 0 {LOAD_FF}f", ".tran 1p 10n",
              f".measure tran tphl TRIG v(b) VAL={v / 2} RISE=1 TARG v(y) VAL={v / 2} FALL=1",
              f".measure tran tplh TRIG v(b) VAL={v / 2} FALL=1 TARG v(y) VAL={v / 2} RISE=1",
              f".measure tran tyn_r TRIG v(b) VAL={v / 2} RISE=1 TARG v(yn) VAL={v / 2} RISE=1",
              f".measure tran tyn_f TRIG v(b) VAL={v / 2} FALL=1 TARG v(yn) VAL={v / 2} FALL=1",
              f".measure tran y_held1 FIND v(y) AT={t2 - 0.05e-9:.4e}",
              f".measure tran y_low FIND v(y) AT={t3 - 0.05e-9:.4e}",
              f".measure tran y_held0 FIND v(y) AT={t4 - 0.05e-9:.4e}",
              f".measure tran y_high FIND v(y) AT=9.95e-9", ".end"]
    m = spice.run("\n".join(lines) + "\n", RUN / c.name, "flip").measures
    ok = (m.get("y_low", v) < 0.1 * v and m.get("y_high", 0) > 0.9 * v
          and m.get("y_held1", 0) > 0.9 * v and m.get("y_held0", v) < 0.1 * v)
    return {"tphl": m.get("tphl"), "tplh": m.get("tplh"), "tyn_r": m.get("tyn_r"),
            "tyn_f": m.get("tyn_f"), "ok": ok}


def hold(c: Corner, netlist: Path, hold_us: float) -> dict:
    """Y set to 1 and 0, then each mixed state for hold_us; four copies in one deck."""
    v, e = c.vdd, 50e-12
    ts = 2e-9          # set phase (A=B=init) until ts, then the mixed state
    tend = ts + hold_us * 1e-6
    lines = _head(c, netlist, "hold")
    cases = {"h1_a1b0": (0, 1, 0), "h1_a0b1": (0, 0, 1), "h0_a1b0": (1, 1, 0), "h0_a0b1": (1, 0, 1)}
    for k, (init, a, b) in cases.items():
        lines.append(_dut(netlist, k, {"A": f"a_{k}", "B": f"b_{k}", "Y": f"y_{k}", "YN": f"yn_{k}"}))
        for pin, lvl in (("a", a), ("b", b)):
            lines.append(f"V{pin}_{k} {pin}_{k} 0 PWL(0 {init * v} {ts:.4e} {init * v} "
                         f"{ts + e:.4e} {lvl * v})")
        lines += [f"C1_{k} y_{k} 0 {LOAD_FF}f", f"C2_{k} yn_{k} 0 {LOAD_FF}f"]
        lines += [f".measure tran {k}_y FIND v(y_{k}) AT={tend * 0.999:.6e}",
                  f".measure tran {k}_yn FIND v(yn_{k}) AT={tend * 0.999:.6e}",
                  f".measure tran {k}_ymin MIN v(y_{k}) FROM={ts + 1e-9:.4e} TO={tend * 0.999:.6e}",
                  f".measure tran {k}_ymax MAX v(y_{k}) FROM={ts + 1e-9:.4e} TO={tend * 0.999:.6e}"]
    lines += [f".tran 10p {tend:.6e} 0 {max(hold_us * 1e-9, 10e-12):.4e}", ".end"]
    m = spice.run("\n".join(lines) + "\n", RUN / c.name, "hold").measures
    out = {}
    for k, (init, _, _) in cases.items():
        y, yn = m.get(f"{k}_y"), m.get(f"{k}_yn")
        worst = m.get(f"{k}_ymin") if init == 0 else m.get(f"{k}_ymax")
        if None in (y, yn, worst):
            out[k] = None
            continue
        target = v if init == 0 else 0.0          # init A=B=0 sets Y=1
        dev = max(abs(y - target), abs(worst - target))
        out[k] = {"y": y, "yn": yn, "dev_mV": dev * 1e3,
                  "ok": dev < 0.1 * v and abs(yn - (v - target)) < 0.1 * v}
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="typ and slow only, 10 us hold")
    args = ap.parse_args(argv)
    netlist = pex.extract(CELL)
    corners = BENCH_CORNERS[:2] if args.quick else BENCH_CORNERS
    hcorners = HOLD_CORNERS[:1] if args.quick else HOLD_CORNERS
    hold_us = 10.0 if args.quick else HOLD_US
    with ThreadPoolExecutor(8) as ex:
        st = {c.name: ex.submit(static, c, netlist) for c in corners}
        th = {c.name: ex.submit(threshold, c, netlist) for c in corners}
        fl = {c.name: ex.submit(flip, c, netlist) for c in corners}
        ho = {c.name: ex.submit(hold, c, netlist, hold_us) for c in hcorners}
        st = {k: f.result() for k, f in st.items()}
        th = {k: f.result() for k, f in th.items()}
        fl = {k: f.result() for k, f in fl.items()}
        ho = {k: f.result() for k, f in ho.items()}

    bad = 0
    print(f"{CELL} keeper bench on {netlist.relative_to(ROOT)} (Magic RC), load {LOAD_FF:g} fF on Y and YN")
    print("\n1. static contention (YN forced to the old state) vs VM of the keeper's outside inverter")
    print(f"{'corner':8} {'VDD':>5} {'T':>5} {'VM':>6} {'Y(dn)':>7} {'margin':>7} {'Y(up)':>7} {'margin':>7}")
    for c in corners:
        s = st[c.name]
        ok = s.get("margin_dn", -1) > 0.2 * c.vdd and s.get("margin_up", -1) > 0.2 * c.vdd
        bad += not ok
        print(f"{c.name:8} {c.vdd:5.2f} {c.temp:5.0f} {s['vm']:6.3f} {s['vy_dn']:7.3f} "
              f"{s['margin_dn']:7.3f} {s['vy_up']:7.3f} {s['margin_up']:7.3f}  {'ok' if ok else 'LOW'}")
    print("\n2. input level (A=B, slow ramp) at which the closed loop flips Y")
    print(f"{'corner':8} {'Y 1->0 at':>10} {'Y 0->1 at':>10}  (V)")
    for c in corners:
        t = th[c.name]
        ok = None not in t.values()
        bad += not ok
        f = (lambda x: f"{x:10.3f}" if x is not None else f"{'none':>10}")
        print(f"{c.name:8} {f(t['vin_flip_dn'])} {f(t['vin_flip_up'])}")
    print("\n3. transient flip against the keeper (B switches last; ps, 50 %-50 %)")
    print(f"{'corner':8} {'B->Y fall':>10} {'B->Y rise':>10} {'B->YN rise':>11} {'B->YN fall':>11}  result")
    for c in corners:
        r = fl[c.name]
        bad += not r["ok"]
        ps = (lambda x: f"{x * 1e12:10.1f}" if x is not None else f"{'none':>10}")
        print(f"{c.name:8} {ps(r['tphl'])} {ps(r['tplh'])} {ps(r['tyn_r'])} {ps(r['tyn_f'])}   "
              f"{'flips and holds' if r['ok'] else 'FAIL'}")
    print(f"\n4. hold for {hold_us:g} us in each mixed input state (worst deviation of Y from its rail)")
    print(f"{'corner':8} {'T':>5} {'Y=1 A1B0':>10} {'Y=1 A0B1':>10} {'Y=0 A1B0':>10} {'Y=0 A0B1':>10}  (mV)")
    for c in hcorners:
        h = ho[c.name]
        cells = []
        for k in ("h1_a1b0", "h1_a0b1", "h0_a1b0", "h0_a0b1"):
            if h[k] is None or not h[k]["ok"]:
                bad += 1
                cells.append(f"{'FAIL':>10}")
            else:
                cells.append(f"{h[k]['dev_mV']:10.4f}")
        print(f"{c.name:8} {c.temp:5.0f} {' '.join(cells)}")
    print("\nPASS" if not bad else f"\nFAIL ({bad} checks)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
