"""What the kit's pin capacitances are: the pin charge of the kit's own cells under many definitions.

    python3 -m secells.char.kitpincap [--corners typ slow] [--jobs 2]

Issue 11 part 3.  For every input pin of sg13g2_inv_1, sg13g2_dlhq_1 and sg13g2_dfrbp_1 (the kit's
schematic netlists), in every reachable state (the edge each state allows), at every table slew
and four output loads (0, 1 fF, 64.8 fF, 300 fF on every output), with the input a kit-driver
waveform ("drv"), a linear ramp of the same 20-80 % slew ("lin"), or a 1 ps linear step ("step":
the drains of the driven transistors cannot move in 1 ps, so its charge is the gate charge with
every internal node held), the pin's charge from the start of its edge to each level it crosses
(secells.char.drivers.SHAPE_LEVELS) and to 3 ns after the edge (the settled end).  Any window
[a, b] of the input swing is then Q(b) - Q(a), and a definition's capacitance (Q(b) - Q(a)) /
((b - a) VDD).  Raw charges go to build/char/kitpincap_<corner>.json; secells.char.kitconventions
reads them, searches the definitions and writes the report.

A quasi-static device model's gate charge is a function of its terminal voltages: the charge
into a pin between two instants is Q_g(end) - Q_g(start) (gate leakage aside).  Over a window that
ends at a given input level, it then depends only on how far the driven transistors' drains have
moved by then; an inverter's output moves against its input and Q_g falls with the drain voltage,
so every definition's charge lies at or above the held ("step") charge of the same window.
"""
from __future__ import annotations

import argparse
import json
import re
from pathlib import Path

from secells.char import deck
from secells.char.bench import Bench
from secells.char.pincap import linear_shape
from secells.char.drivers import SHAPE_LEVELS
from secells.char.settings import CHAR_DIR, SLEW_INDEX
from secells.paths import BUILD
from secells.char.spec import load_cell
from secells.netlist import spice
from secells.tech import pdk
from secells.tech.corners import CORNERS

CELLS = ["sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1"]
LOADS = [0.0, 0.001, 0.0648, 0.3]       # pF on every output
SETTLED = 2.0                           # ns after the edge's end: the "settled" end
STEP = 0.001                            # ns, full swing of the held-node step


def waves(bench) -> dict:
    """label -> {edge: shape}: the driver's waveforms, linear ramps of the same 20-80 % slew, the step."""
    w = {f"drv:{s:g}": bench.shapes[s] for s in SLEW_INDEX}
    w.update({f"lin:{s:g}": linear_shape(s / 0.6) for s in SLEW_INDEX})
    w["step"] = linear_shape(STEP)
    return w


def kit_pex(cell: str) -> Path:
    """The kit cell's layout, extracted by Magic (R and C, as our own cells are): build/kitpex/."""
    from secells.netlist.extract import rc_netlist
    return rc_netlist(pdk.STDCELL / "gds" / "sg13g2_stdcell.gds", cell, BUILD / "kitpex" / cell)


def probe(cell: str, corner: str, extracted: bool = False) -> list[dict]:
    spec = load_cell(cell, kit_pex(cell) if extracted else None)
    b = Bench(spec, CORNERS[corner])
    W = waves(b)
    b.shapes = dict(b.shapes, **W)
    insts, keys = [], []
    for p in b.beh.free_inputs:
        for ci, (ins, st, path) in enumerate(b.configs):
            edge = 1 - ins[p]
            for wl, sh in W.items():
                for load in LOADS:
                    loads = {o: max(load, 1e-9) for o in spec.outputs}
                    ev, t, pre = b.start(path, 1.0, loads, 0.005)
                    t += 0.05 - sh[edge][0][0]
                    ev[p].append((t, edge, wl))
                    i = len(insts)
                    t_set = t + sh[edge][-1][0] + SETTLED
                    inst = b.inst(ev, loads, t_set + 0.2, tstep=0.005, pre=pre)
                    t0 = t + sh[edge][0][0]
                    # every level the edge crosses, and the settled end
                    ends = [(f"l{k}", t + dt) for k, (dt, _) in enumerate(sh[edge])][1:]
                    ends.append(("set", t_set))
                    for nm, te in ends:
                        inst.meas.append((f"q{i}_{nm}", f"INTEG i({{Vi_{p}}}) FROM={t0:.6f}n TO={te:.6f}n"))
                    insts.append(inst)
                    keys.append(dict(pin=p, edge=edge, config=ci, state=dict(ins, **st), wave=wl, load=load,
                                     levels=[lv for _, lv in sh[edge]][1:], i=i))
    m = b.run(insts, "kitpincap")
    out = []
    for k in keys:
        i = k.pop("i")
        q = [m.get(f"q{i}_l{j + 1}") for j in range(len(k["levels"]))]
        k["q"] = [None if x is None else abs(x) * 1e15 for x in q]     # fC
        s = m.get(f"q{i}_set")
        k["q_settled"] = None if s is None else abs(s) * 1e15
        out.append(k)
    return out


# pins whose only load is one inverter: (cell, pin, inverter output node)
INVERTER_PINS = [("sg13g2_inv_1", "A", "Y"), ("sg13g2_dlhq_1", "GATE", "GATE_B"), ("sg13g2_dlhq_1", "D", "Db"),
                 ("sg13g2_dfrbp_1", "CLK", "clkneg")]


def _devices(cell: str, pin: str) -> list[list[str]]:
    """The kit's transistor lines (as token lists) of `cell` whose gate is `pin`."""
    text = re.sub(r"\n\+", " ", pdk.KIT_SPICE.read_text())
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    return [ln.split() for ln in body.splitlines() if ln[:1] in "XxMm" and len(ln.split()) > 5
            and ln.split()[2] == pin]


def held(corner: str) -> list[dict]:
    """The gate charge of the transistors a pin drives with their drains held at the rail the
    inverter's output starts from (no Miller charge at all): the pin ramped 0 -> VDD (drain held
    at VDD) and VDD -> 0 (drain held at 0) over 2 ns, quasi-static, charge at every level."""
    cor = CORNERS[corner]
    V = cor.vdd
    L = [f"* held gate charge {corner}", spice.corner_header(cor).rstrip(), f"Vdd vdd 0 {V:g}"]
    lv = [0.0] + SHAPE_LEVELS + [1.0]
    keys = []
    for cell, pin, out in INVERTER_PINS:
        for edge in (1, 0):
            k = len(keys)
            pts = " ".join(f"{0.1 + 2.0 * x:.6f}n {V * (x if edge else 1 - x):.6g}" for x in lv)
            L.append(f"Vg{k} g{k} 0 PWL(0 {0 if edge else V:g} {pts})")
            L.append(f"Vd{k} d{k} 0 {V if edge else 0:g}")
            for dev in _devices(cell, pin):
                nodes = [{"VDD": "vdd", "VSS": "0"}.get(n, n) for n in dev[1:5]]
                nodes[0] = f"d{k}" if dev[1] == out else nodes[0]
                nodes[1] = f"g{k}"
                L.append(f"{dev[0]}_{k} {' '.join(nodes)} {' '.join(dev[5:])}")
            for j, x in enumerate(lv[1:]):
                L.append(f".meas tran h{k}_{j} INTEG i(Vg{k}) FROM=0.1n TO={0.1 + 2.0 * x:.6f}n")
            keys.append(dict(cell=cell, pin=pin, edge=edge, levels=lv[1:]))
    L += [".tran 2p 2.2n", ".end"]
    m = spice.run("\n".join(L) + "\n", deck.run_dir("kitpincap", corner, "held"), name="held").measures
    for k, r in enumerate(keys):
        r["q"] = [abs(m[f"h{k}_{j}"]) * 1e15 for j in range(len(r["levels"]))]
    return keys


def path_of(corner: str, extracted: bool = False):
    return CHAR_DIR / f"kitpincap_{corner}{'_pex' if extracted else ''}.json"


def run(corners, cells=CELLS, extracted=False):
    for corner in corners:
        res = {c: probe(c, corner, extracted) for c in cells}
        CHAR_DIR.mkdir(parents=True, exist_ok=True)
        deck.write_atomic(path_of(corner, extracted), json.dumps({"vdd": CORNERS[corner].vdd, "cells": res,
                                                                  "held": held(corner)}))
        deck.log(f"kitpincap {corner}: {sum(len(v) for v in res.values())} runs")


def probe_parser(description: str) -> argparse.ArgumentParser:
    """The options the kit probes share (this module and kitpower): corners, cells, jobs, and the
    kit's schematic netlists or its layouts extracted by Magic."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corners", nargs="*", default=["typ", "slow"])
    ap.add_argument("--cells", nargs="*", default=CELLS)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--extracted", action="store_true", help="on the kit's layouts extracted by Magic")
    return ap


def main(argv=None):
    ap = probe_parser("pin charge of the kit's cells under many definitions")
    ap.add_argument("--held-only", action="store_true", help="add the held gate charge to existing results")
    a = ap.parse_args(argv)
    deck.set_jobs(a.jobs)
    if a.held_only:
        for corner in a.corners:
            p = path_of(corner, a.extracted)
            d = json.loads(p.read_text())
            d["held"] = held(corner)
            deck.write_atomic(p, json.dumps(d))
        return
    run(a.corners, a.cells, a.extracted)


if __name__ == "__main__":
    main()
