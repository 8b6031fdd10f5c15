"""What the kit's internal power and leakage are: per-edge energies and per-state leakage of its own cells.

    python3 -m secells.char.kitpower [--corners typ slow] [--jobs 2]

Issue 11 part 3.  On the kit's schematic netlists of sg13g2_inv_1, sg13g2_dlhq_1, sg13g2_dfrbp_1:

- arcs: every arc the characterizer finds (secells.char.arcs.find), each output edge and each
  state it measures, at every table slew and three loads (1, 64.8, 300 fF on the arc's output),
  once with the other outputs at 1 fF (our convention) and once with every output at the load
  (the kit's flip-flop convention, as far as delays allow); the supply energy over a fixed window
  (the whole run, no early stop), minus the arc output's own load charge for a rising output, and
  the energy that charged the other outputs' loads apart.  Not averaged over rise and fall.
- passive: every input edge that moves no output (a clock edge with D = Q, a closed latch's D,
  a reset edge while reset), per state and slew, at 1 fF on the outputs: the energy the kit books
  on the input pin's own internal_power (its `when` groups).
- leakage: every reachable state at the corner's temperature and, at typ, at 27 C (ngspice's
  default temperature): the VDD supply's power and the input sources' power (gate leakage through
  the pins) apart.

Raw numbers go to build/char/kitpower_<corner>.json; secells.char.kitconventions compares them
with the kit's tables under each candidate convention.
"""
from __future__ import annotations

import dataclasses
import json

from secells.char import arcs as arcmod, deck, kitpincap
from secells.char.bench import Bench
from secells.char.settings import CHAR_DIR, LOAD_INDEX, MIN_LOAD, SLEW_INDEX
from secells.char.spec import load_cell
from secells.netlist import spice
from secells.tech import pdk
from secells.tech.corners import CORNERS

CELLS = kitpincap.CELLS     # the same three kit cells
LOADS = [LOAD_INDEX[0], LOAD_INDEX[3], LOAD_INDEX[6]]
TAIL = 2.0      # ns after the input edge's end that a passive run integrates


def _arc_runs(b, insts, keys):
    for arc in arcmod.find(b):
        for oe in ("rise", "fall"):
            for ci, (ins, st, path, rel_edge) in enumerate(arc[oe]):
                for both in (False, True):
                    if both and len(b.cell.outputs) == 1:
                        continue
                    for slew in SLEW_INDEX:
                        for load in LOADS:
                            i = len(insts)
                            b.cell.liberty["other_outputs_loaded"] = both
                            inst, ts, tend = arcmod.arc_inst(b, arc["related"], arc["output"], oe, ins, st, path,
                                                             rel_edge, slew, load, i, stop=False)
                            # the other outputs' load charge, to book or not
                            for o in b.cell.outputs:
                                if o != arc["output"]:
                                    inst.meas += [(f"a{i}_{o}", f"FIND v({{{o}}}) AT={ts:.6g}n"),
                                                  (f"b{i}_{o}", f"FIND v({{{o}}}) AT={tend - 0.01:.6g}n")]
                            insts.append(inst)
                            keys.append(dict(kind="arc", related=arc["related"], output=arc["output"],
                                             type=arc["type"], edge=oe, rel_edge=rel_edge, config=ci,
                                             state=dict(ins, **st), both=both, slew=slew, load=load, i=i,
                                             loads=dict(inst.loads)))
    b.cell.liberty.pop("other_outputs_loaded", None)


def _passive_runs(b, insts, keys):
    for p in b.beh.free_inputs:
        for ci, (ins, st, path) in enumerate(b.configs):
            out0 = b.beh.outputs_of(ins, st)
            (ni, ns, out1), = b.beh.run_events(ins, st, [(p, 1 - ins[p])])
            if out0 != out1:
                continue
            for slew in SLEW_INDEX:
                i = len(insts)
                loads = {o: MIN_LOAD for o in b.cell.outputs}
                ev, t, pre = b.start(path, 1.0, loads, 0.005)
                ts = t - 0.05
                t += b.full(slew)
                b.pin_events(ev, p, t, 1 - ins[p], slew)
                tend = t + b.full(slew) + TAIL
                inst = b.inst(ev, loads, tend, tstep=0.005, pre=pre)
                inst.meas.append((f"q{i}", f"INTEG i({{Vdd}}) FROM={ts:.6g}n TO={tend - 0.01:.6g}n"))
                insts.append(inst)
                keys.append(dict(kind="passive", pin=p, rel_edge=1 - ins[p], config=ci, state=dict(ins, **st),
                                 outputs=out0, slew=slew, i=i))


def energies(cell: str, corner: str, extracted: bool = False) -> list[dict]:
    spec = load_cell(cell, kitpincap.kit_pex(cell) if extracted else None)
    b = Bench(spec, CORNERS[corner])
    arcmod.probe_delay(b)
    insts, keys = [], []
    _arc_runs(b, insts, keys)
    _passive_runs(b, insts, keys)
    m = b.run(insts, "kitpower")
    V = b.vdd
    for k in keys:
        i = k.pop("i")
        q = m.get(f"q{i}")
        k["supply"] = None if q is None else -q * V * 1e12              # pJ, all the supply gave
        if k["kind"] == "arc":
            k["delay"] = None if m.get(f"d{i}") is None else m[f"d{i}"] * 1e9
            own = k["load"] * V * V if k["edge"] == "rise" else 0.0      # pF V^2 = pJ
            other = 0.0
            for o, c in k["loads"].items():
                a, z = m.get(f"a{i}_{o}".lower()), m.get(f"b{i}_{o}".lower())   # spice.run lowercases
                if a is not None and z is not None and z > a:
                    other += c * V * (z - a)
            k["own_load"], k["other_load"] = own, other
    return keys


def leakages(cell: str, corner: str, temps, extracted: bool = False) -> list[dict]:
    spec = load_cell(cell, kitpincap.kit_pex(cell) if extracted else None)
    out = []
    for temp in temps:
        cor = dataclasses.replace(CORNERS[corner], temp=temp)
        b = Bench(spec, cor)
        insts = []
        for i, (ins, st, path) in enumerate(b.configs):
            ev, t = b.timeline(path, 1.0)
            inst = b.inst(ev, {o: MIN_LOAD for o in spec.outputs}, t + 10000.0, tstep=20)
            inst.meas.append((f"l{i}", f"AVG i({{Vdd}}) FROM={t + 8000:.6g}n TO={t + 10000:.6g}n"))
            for p in spec.inputs:
                inst.meas.append((f"g{i}_{p}", f"AVG i({{Vi_{p}}}) FROM={t + 8000:.6g}n TO={t + 10000:.6g}n"))
            insts.append(inst)
        m = b.run(insts, f"kitleak{temp:g}")
        for i, (ins, st, path) in enumerate(b.configs):
            if m.get(f"l{i}") is None:
                continue
            gate = {p: -m.get(f"g{i}_{p}".lower(), 0.0) * cor.vdd * ins[p] * 1e12 for p in spec.inputs}
            out.append(dict(temp=temp, inputs=ins, state=st, outputs=b.beh.outputs_of(ins, st),
                            vdd_pw=abs(m[f"l{i}"]) * cor.vdd * 1e12, inputs_pw=gate))
    return out


def path_of(corner: str, extracted: bool = False):
    return CHAR_DIR / f"kitpower_{corner}{'_pex' if extracted else ''}.json"


def run(corners, cells=CELLS, extracted=False):
    for corner in corners:
        temps = [CORNERS[corner].temp] + ([27.0] if corner == "typ" and not extracted else [])
        res = {c: {"energy": energies(c, corner, extracted),
                   "leakage": leakages(c, corner, temps, extracted)} for c in cells}
        deck.write_atomic(path_of(corner, extracted), json.dumps({"vdd": CORNERS[corner].vdd, "cells": res}))
        deck.log(f"kitpower {corner} done")


def inverter_temp_sweep(corner: str, temps=tuple(range(15, 61, 1))) -> dict:
    """sg13g2_inv_1's leakage (pW) in its two states over temperature, from the DC operating point
    (no internal node to settle): A=0 is the nMOS's off current, A=1 the pMOS's; "in1": the power
    the input source delivers at A=1 (gate leakage)."""
    cor = CORNERS[corner]
    V = cor.vdd
    L = [f"* inv_1 leakage over temperature {corner}", spice.corner_header(cor).rstrip(),
         f".include {pdk.KIT_SPICE}", f"Vdd vdd 0 {V:g}", "Va0 a0 0 0", f"Va1 a1 0 {V:g}",
         "Vs0 vdd s0 0", "Vs1 vdd s1 0", "X0 y0 a0 s0 0 sg13g2_inv_1", "X1 y1 a1 s1 0 sg13g2_inv_1"]
    for t in temps:
        for a in (0, 1):
            L.append(f".meas dc l{a}_{t} FIND i(Vs{a}) AT={t}")
        L.append(f".meas dc g1_{t} FIND i(Va1) AT={t}")
    L += [f".dc temp {temps[0]} {temps[-1]} 1", ".end"]
    m = spice.run("\n".join(L) + "\n", deck.run_dir("kitleak", corner, "tsweep"), name="tsweep").measures
    out = {a: {t: abs(m[f"l{a}_{t}"]) * V * 1e12 for t in temps if f"l{a}_{t}" in m} for a in (0, 1)}
    out["in1"] = {t: -m[f"g1_{t}"] * V * 1e12 for t in temps if f"g1_{t}" in m}
    return out


def main(argv=None):
    ap = kitpincap.probe_parser("per-edge energies and leakage of the kit's cells")
    ap.add_argument("--tsweep", action="store_true", help="only sg13g2_inv_1's leakage over temperature")
    ap.add_argument("--leakage-only", action="store_true", help="redo the leakage of an existing result")
    a = ap.parse_args(argv)
    deck.set_jobs(a.jobs)
    if a.leakage_only:
        for corner in a.corners:
            p = path_of(corner, a.extracted)
            d = json.loads(p.read_text())
            temps = [CORNERS[corner].temp] + ([27.0] if corner == "typ" and not a.extracted else [])
            for c in a.cells:
                d["cells"][c]["leakage"] = leakages(c, corner, temps, a.extracted)
            deck.write_atomic(p, json.dumps(d))
        return
    if a.tsweep:
        for corner in a.corners:
            t0 = int(CORNERS[corner].temp)
            r = inverter_temp_sweep(corner, tuple(range(t0 - 10, t0 + 36)))
            deck.write_atomic(CHAR_DIR / f"kitleak_tsweep_{corner}.json", json.dumps(r))
        return
    run(a.corners, a.cells, a.extracted)


if __name__ == "__main__":
    main()
