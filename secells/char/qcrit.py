"""Critical charge (issue 16): every storage node of every storage cell with a [qcrit] table, and
the pairs that table names struck together, at typ and slow, written to reports/qcrit.md.

The measurement (strike, bisection, planted controls): secells/char/qcritsim.py; the [qcrit] table
of a cell.toml, and the kit cells' tables: secells/char/qcritspec.py.  Results are cached per cell
and corner under build/qcrit/cache (key: the netlist, the table, qcritsim.py's source with its
settings, the corner), so only what changed is simulated again.

    python3 -m secells.char.qcrit [--jobs 2] [cells...]
"""
from __future__ import annotations

import argparse
import dataclasses
import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from secells.char import qcritsim
from secells.char.qcritsim import (CEILING, LOAD_F, RESOLUTION, SETTLE, STRIKE, TAU_FALL, TAU_RISE, TMAX,
                                   TSTEP, Bench, Result, all_cases, bench, search)
from secells.char.qcritspec import qcrit_cells, schematic, spec
from secells.netlist import spice
from secells.paths import BUILD, REPORTS
from secells.tech.corners import CORNERS

CORNER_NAMES = ("typ", "slow")
REPORT = REPORTS / "qcrit.md"
LATCH = "sec_tglat_1"            # the plain latch every hardened cell is set against


def _cache(b: Bench, corner: str) -> Path:
    """build/qcrit/cache/<cell>_<corner>_<key>.json: the key holds everything a result depends on
    (the netlist, the cell's table, the measuring module's source with its settings, the corner);
    not this module, which only writes the report."""
    h = hashlib.sha1()
    table = dataclasses.replace(b.spec, source="")     # where the checkout lies is no part of a result
    for part in (b.netlist.read_text(), repr(table), Path(qcritsim.__file__).read_text(), repr(CORNERS[corner])):
        h.update(part.encode())
    return BUILD / "qcrit" / "cache" / f"{b.spec.cell}_{corner}_{h.hexdigest()[:16]}.json"


def measure(cell: str, corner: str, use_cache: bool = True) -> list[Result]:
    """Every case of the cell at the corner; cached, as a full report costs about 40 CPU minutes."""
    sp = spec(cell)
    b = bench(sp)
    cache = _cache(b, corner)
    if use_cache and cache.exists():
        return [Result(**r) for r in json.loads(cache.read_text())]
    res = search(b, corner, all_cases(sp))
    cpu, runs, _ = spice.USAGE.total(f"qcrit:{cell}:{corner}")
    print(f"qcrit {cell} {corner}: {runs} ngspice runs, {cpu:.0f} s CPU", flush=True)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps([dataclasses.asdict(r) for r in res]))
    return res


def run_all(names=None, corners=CORNER_NAMES, jobs: int = 2) -> dict[tuple[str, str], list[Result]]:
    names = names or qcrit_cells()
    # the long ones first (copies x netlist size), so that the two workers end together
    work = sorted(((c, k) for c in names for k in corners),
                  key=lambda a: -len(all_cases(spec(a[0]))) * len(schematic(a[0]).devices))
    with ThreadPoolExecutor(jobs) as ex:
        done = dict(zip(work, ex.map(lambda a: measure(*a), work)))
    return {(c, k): done[(c, k)] for c in names for k in corners}


# ------------------------------------------------------------------ the report
def _q(r: Result | None) -> str:
    if r is None:
        return "-"
    return f"> {CEILING:g}" if r.qcrit is None else f"{r.qcrit:.2f}"


def smallest(results: list[Result]) -> Result | None:
    flipped = [r for r in results if r.qcrit is not None]
    return min(flipped, key=lambda r: r.qcrit) if flipped else None


def _single(rs: list[Result]) -> list[Result]:
    return [r for r in rs if len(r.nodes) == 1]


def _pairs(rs: list[Result]) -> list[Result]:
    return [r for r in rs if len(r.nodes) > 1]


def _summary(res: dict, names: list[str], part, what: str) -> list[str]:
    """One row per cell: the smallest Qcrit of its `part` (single nodes or pairs), and over the plain latch's."""
    ref = {k: smallest(_single(res.get((LATCH, k), []))) for k in CORNER_NAMES}
    L = [f"| cell | typ (fC) | {what}, state, v (typ) | slow (fC) | {what}, state, v (slow) | cases flipping Q "
         f"(typ / slow) | x {LATCH} (typ / slow) |", "|---|---:|---|---:|---|---|---|"]
    for c in names:
        if not any(part(res.get((c, k), [])) for k in CORNER_NAMES):
            continue
        row, ratio = [c], []
        for k in CORNER_NAMES:
            rs = part(res.get((c, k), []))
            m = smallest(rs)
            row += [_q(m) if m or not rs else f"> {CEILING:g}",
                    f"{m.node}, {m.state}, v={m.v}" if m else ("none" if rs else "-")]
            ratio.append("-" if not rs or ref[k] is None else f"{m.qcrit / ref[k].qcrit:.2f}" if m
                         else f"> {CEILING / ref[k].qcrit:.1f}")
        flips = " / ".join(f"{sum(r.qcrit is not None for r in part(res.get((c, k), [])))} of "
                           f"{len(part(res.get((c, k), [])))}" for k in CORNER_NAMES)
        L.append(f"| {' | '.join(row)} | {flips} | {' / '.join(ratio)} |")
    return L


def _table(typ: list[Result], slow: list[Result], each: str = "") -> list[str]:
    L = [f"| state | v | node | node at | strike | Qcrit typ (fC{each}) | Qcrit slow (fC{each}) |",
         "|---|---:|---|---:|---|---:|---:|"]
    by_slow = {(r.state, r.v, r.node): r for r in slow}
    for r in typ or slow:
        s = by_slow.get((r.state, r.v, r.node))
        L.append(f"| {r.state} | {r.v} | {r.node} | {r.level} | {r.strike} | {_q(r) if typ else '-'} | {_q(s)} |")
    return L


def report(res: dict[tuple[str, str], list[Result]]) -> str:
    names = list(dict.fromkeys(c for c, _ in res))
    L = ["# Critical charge of the storage cells", "",
         "Generated by `python3 -m secells.char.qcrit` (secells/char/qcrit.py; the measurement "
         "secells/char/qcritsim.py); do not edit.", "",
         "## Method", "",
         f"- Netlists: our cells on their Magic RC-extracted netlist; the kit's `sg13g2_dlhq_1` and "
         "`sg13g2_dfrbp_1` on the kit's spice netlist (no layout parasitics), as the characterizer "
         "simulates them. Storage nodes are named by the CDL; the extracted net is found by matching "
         "the two netlists as graphs (secells/netlist/netmap.py).",
         f"- Storing state: written by the input steps of each cell's `[qcrit]` table (the kit cells: "
         "`KIT_QCRIT` in secells/char/qcritspec.py), each step held `step_ns`, and checked (the output shows v, every "
         "storage node sits at a rail). Latches: written, closed, then D changed to !v. Flip-flops: "
         "both clock phases, CLK steady (CLK=1: masters hold, D changed to !v after the edge; CLK=0: "
         "slaves hold, D steady at v). C-element: inputs disagreeing, both ways. Every state for v = 0 "
         f"and v = 1. Each strike then starts from the held inputs' operating point with every storage "
         f"node held at its written level (`.ic`), released at t = 0; the strike begins {STRIKE * 1000:g} ps later.",
         f"- Strike: a double-exponential current, rise {TAU_RISE:g} ps and fall {TAU_FALL:g} ps time "
         "constants, I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), which integrates to Q: the fast "
         "drift collection of a heavy-ion strike in a 130 nm junction, then its slower diffusion tail. "
         "The tail is longer than the cells' restoring time (tens of ps), so the restoring drive works "
         "against the strike while it lasts, as it does in silicon.",
         "- Polarity: a node at 1 is discharged (current out of the node, at an nMOS drain on it: an "
         "n+ drain collects the electrons), a node at 0 is charged (into a pMOS drain). The opposite "
         f"polarity (pushing a node further into its rail) was run too, at {CEILING:g} fC, except where "
         "a cell's table says `opposite = false` (the flip-flops: it doubles their cost); each cell's "
         "table is followed by what it did.",
         "- Two nodes struck together (the `pairs` of a cell's table: the DICE latch, whose interlock "
         "restores any one upset node, and all six pairs of its four nodes): the same pulse at the same "
         "instant on both nodes, each node the way that can flip it; the charge given is on each node "
         "(the strike deposits twice that). Judged and bisected as a single node.",
         f"- Judging: the output (Q; the C-element's Y) {SETTLE:g} ns after the strike, against VDD/2; "
         f"it must show v just before the strike. Output load {LOAD_F * 1e15:g} fF.",
         f"- Bisection on [0, {CEILING:g}] fC: first the ceiling; a node that does not flip the output "
         f"there is reported as `> {CEILING:g}` (no flip up to {CEILING:g} fC). Otherwise halved until "
         f"the bracket is {RESOLUTION:g} fC or narrower; the table gives its middle (+- "
         f"{RESOLUTION / 2:g} fC).",
         f"- Corners: {', '.join(f'{k} ({CORNERS[k].mos}, {CORNERS[k].vdd:g} V, {CORNERS[k].temp:g} C)' for k in CORNER_NAMES)}. "
         f"ngspice `.tran {TSTEP}p ... {TMAX}p`, reltol 1e-4.",
         "- A single node of a C-element-based flip-flop can flip its own latch or keeper without "
         "reaching Q: the judgement is at the output, as the cell's user sees it.", "",
         "## Summary: the smallest Qcrit of any node", "",
         f"Against the plain latch: the cell's smallest Qcrit over {LATCH}'s, per corner.", ""]
    L += _summary(res, names, _single, "node")
    if any(_pairs(rs) for rs in res.values()):
        L += ["", "## Summary: two nodes struck together", "",
              f"The smallest charge on each of two nodes struck together that flips the output, over "
              f"{LATCH}'s single-node Qcrit, per corner.", ""]
        L += _summary(res, names, _pairs, "nodes")
    for c in names:
        typ, slow = res.get((c, "typ"), []), res.get((c, "slow"), [])
        L += ["", f"## {c}", ""] + _table(_single(typ), _single(slow))
        other = [f"{r.node} ({r.state}, v={r.v}, {k})" for k, rs in (("typ", typ), ("slow", slow))
                 for r in rs if r.other_flips]
        ran = any(r.other_flips is not None for r in typ + slow)
        L += ["", "Opposite polarity at the ceiling: " + (
            ("flipped the output at " + ", ".join(other) if other else "flipped nothing.") if ran
            else "not run (`opposite = false` in the cell's [qcrit] table: it would double the cost).")]
        if _pairs(typ + slow):
            L += ["", "Two nodes struck together, the charge on each:", ""]
            L += _table(_pairs(typ), _pairs(slow), ", each node")
    return "\n".join(L) + "\n"


def read_report(text: str) -> dict[tuple[str, str, int, str], tuple[str, str]]:
    """(cell, state, v, node) -> (Qcrit typ, Qcrit slow) as written in the report."""
    out, cell, table = {}, None, False
    for line in text.splitlines():
        if line.startswith("## "):
            cell, table = line[3:].strip(), False
        elif line.startswith("| state | v | node |"):
            table = True
        elif table and line.startswith("| ") and not line.startswith("|---"):
            f = [x.strip() for x in line.strip("|").split("|")]
            out[(cell, f[0], int(f[1]), f[2])] = (f[5], f[6])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    res = run_all(args.cells or None, jobs=args.jobs)
    REPORT.write_text(report(res))
    cpu, procs, trans = spice.USAGE.total("qcrit")
    print(f"{REPORT}: {procs} ngspice runs, {trans} cell copies, {cpu / 60:.1f} CPU min")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
