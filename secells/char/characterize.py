"""NLDM characterization of our cells (and the kit's, for calibration) with ngspice 45.

Usage:  python3 -m secells.views.liberty --cells sec_a sec_b --corners typ slow fast [--jobs N]

What it measures, per cell and corner, on the cell's parasitic-extracted netlist
(`secells.netlist.pex.extract(cell)`, i.e. build/pex/<cell>/<cell>_rcx.spice) or, for kit
cells, on the kit's spice netlist:

- delay (50 % -> 50 %) and transition (20-80 %, slew_derate_from_library 1) tables on
  the kit's own 7x7 indices, for every arc the cell's behaviour has (found by walking
  its state machine, `secells.netlist.logic`): combinational (positive/negative/non unate),
  latch enable->Q and data->Q, flip-flop clock->Q, asynchronous clear/preset, and
  state-holding cells such as a C-element (statetable);
- internal power per arc (supply energy minus C_load*VDD^2 for a rising output), pJ;
- input pin capacitance (rise/fall, mean and range over the input states), pF;
- setup and hold (4x4 kit indices) by bisection with a 10 % output push-out criterion
  (or a 10 % VDD glitch criterion where the good output does not switch), and
  minimum pulse width of clock/enable pins;
- leakage per reachable input/state combination, pW.

Every switching input is driven through a kit inverter (sg13g2_inv_1..8) loaded by a
capacitor tuned, per corner, edge and pin, so that the 20-80 % slew at the cell pin is
the table index (a linear ramp is 5-19 % off; see shared/notes/toolchain.md).  Many
independent copies of the cell (one per table point) run in one ngspice process, and
decks run as parallel processes (`--jobs`, default: number of cores).

The cell.toml schema is in secells/char/spec.py; the jobs are one module each: drivers, deck,
bench, pincap, leakage, arcs, constraints.  This module runs them and caches the result.
"""
from __future__ import annotations

import dataclasses
import hashlib
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from secells.char import arcs, constraints, leakage, pincap
from secells.char.bench import Bench
from secells.char.deck import FAILURES, log, write_atomic
from secells.char.settings import CHAR_DIR, DEFAULT_METHOD, SETTINGS, Method
from secells.char.spec import CellSpec, is_kit, load_cell
from secells.netlist.pex import canonical_netlist
from secells.netlist.spice import USAGE
from secells.tech.corners import CORNERS, Corner


def run(b: Bench) -> dict:
    """Every measurement of one cell at one corner, as the Liberty writer takes it."""
    t0 = time.time()
    pincap.measure(b)
    arcs.probe_delay(b)
    with ThreadPoolExecutor(3) as ex:
        fs = [ex.submit(leakage.measure, b), ex.submit(arcs.measure, b), ex.submit(constraints.measure, b)]
        for f in fs:
            f.result()
    b.timings["total"] = time.time() - t0
    return result(b)


def result(b: Bench) -> dict:
    pins = {}
    for p in b.cell.inputs:
        c = b.pincap.get(p, {})
        r = b.pincap_range.get(p, {})
        st = getattr(b, "pincap_states", {}).get(p, {})
        pins[p] = {"rise_capacitance": c.get(1), "fall_capacitance": c.get(0),
                   "rise_capacitance_range": r.get(1), "fall_capacitance_range": r.get(0),
                   "rise_states": st.get(1, []), "fall_states": st.get(0, [])}
    return {"cell": b.cell.name, "corner": b.corner.name, "pins": pins,
            "leakage": b.leakage, "arcs": b.arcs, "constraints": b.constraints,
            "mpw": b.mpw, "timings": {k: round(v, 1) for k, v in b.timings.items()}}


def cache_key(cell: CellSpec, corner: Corner, method: Method = DEFAULT_METHOD) -> str:
    h = hashlib.sha1()
    h.update(canonical_netlist(Path(cell.netlist).read_text()).encode() if not is_kit(cell.name)
             else cell.name.encode())
    h.update(json.dumps([SETTINGS, corner.__dict__, cell.kind, cell.pins, cell.liberty]
                        + ([] if cell.grid.is_default else [dataclasses.asdict(cell.grid)]),
                        sort_keys=True, default=str).encode())
    h.update(json.dumps(method.key(), sort_keys=True).encode())
    if any((cell.liberty.get(g) or {}).get(k) for g in ("ff", "latch") for k in ("clear", "preset")):
        # recovery/removal of a clear or preset (issue 16) came after SETTINGS_VERSION 11: a cached
        # result of such a cell (the kit's dfrbp_1 in the calibration) from before has none
        h.update(b"recovery/removal")
    return h.hexdigest()[:16]


def characterize(cell: str | CellSpec, corner: str, use_cache: bool = True,
                 method: Method = DEFAULT_METHOD) -> dict:
    spec = cell if isinstance(cell, CellSpec) else load_cell(cell)
    cor = CORNERS[corner]
    key = cache_key(spec, cor, method)
    path = CHAR_DIR / spec.name / f"{corner}_{key}.json"
    if use_cache and path.exists():
        return json.loads(path.read_text())
    log(f"characterize {spec.name} {corner} ({method.name})")
    if not is_kit(spec.name):
        # snapshot the netlist: the layout side may re-extract it while we simulate
        snap = CHAR_DIR / spec.name / f"{spec.name}_{key}.spice"
        snap.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(snap, canonical_netlist(Path(spec.netlist).read_text()))
        spec = dataclasses.replace(spec, netlist=snap)
    fk = (spec.name, corner)
    n_fail = FAILURES.get(fk, 0)
    res = run(Bench(spec, cor, method))
    if FAILURES.get(fk, 0) > n_fail:
        raise RuntimeError(f"{spec.name} {corner}: {FAILURES[fk] - n_fail} ngspice runs failed "
                           f"(see the log); not cached")
    res["key"] = key
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(res, indent=1, default=float))
    acct = f"{spec.name}/{corner}/{method.name}/"
    steps = sorted({k[len(acct):] for k in USAGE.cpu if k.startswith(acct)})
    log(f"done {spec.name} {corner}: {res['timings']} wall s; ngspice CPU {USAGE.total(acct)[0]:.0f} s ("
        + ", ".join(f"{st} {USAGE.total(acct + st)[0]:.0f}" for st in steps) + ")")
    return res
