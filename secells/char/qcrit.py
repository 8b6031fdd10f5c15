"""Critical charge: the smallest charge a particle strike must deposit on one storage node to flip
the value a cell stores (issue 16), at typ and slow, written to reports/qcrit.md.

Our cells are simulated on their Magic RC-extracted netlist, the kit's on the kit's spice netlist
(as the characterizer does).  Each storing state is written once by input steps (`written`);
every strike then starts from that state's operating point, its storage nodes held at the written
levels while ngspice solves it, and a double-exponential current (rise 5 ps, fall 50 ps) is
injected into one node: out of a node at 1
(the electrons an n+ drain collects discharge it), into a node at 0 (a p+ drain's holes charge it),
at a drain terminal of that type on the node.  Q flips when the output, judged SETTLE after the
strike, shows !v.  Bisection on [0, CEILING] to RESOLUTION; a node that does not flip at CEILING
is reported as "> CEILING".

The [qcrit] table of a cell.toml, and the kit cells' tables: secells/char/qcritspec.py.

    python3 -m secells.char.qcrit [--jobs 2] [cells...]
"""
from __future__ import annotations

import argparse
import dataclasses
import hashlib
import json
import math
import os
import shutil
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from secells.char.qcritspec import QcritError, Spec, State, qcrit_cells, schematic, spec
from secells.char.spec import is_kit
from secells.draw import cells
from secells.netlist import netmap, pex, spice
from secells.paths import BUILD, REPORTS
from secells.tech import pdk
from secells.tech.corners import CORNERS

TAU_RISE, TAU_FALL = 5.0, 50.0   # ps, charge collection: drift, then diffusion
CEILING = 100.0                  # fC: above any single-node Qcrit of a plain 130 nm latch by 10x
RESOLUTION = 0.05                # fC, bracket width the bisection stops at
SETTLE = 1.5                     # ns from the strike to the judgement (recovery takes < 0.3 ns)
EDGE = 0.05                      # ns, input ramps
LOAD_F = 5e-15                   # on the output, as in the pulse experiment
TSTEP, TMAX = 1, 10              # ps
CHUNK = 1                        # cell copies per deck: 4 wpff copies cost 20 s, one 2.6 s (ngspice
                                 # steps all copies at the finest step any of them needs)
CORNER_NAMES = ("typ", "slow")
REPORT = REPORTS / "qcrit.md"
LATCH = "sec_tglat_1"            # the plain latch every hardened cell is set against

# ------------------------------------------------------------------ the bench: netlist with its nodes out
@dataclass
class Bench:
    spec: Spec
    netlist: Path                    # holds .subckt <cell>_qc: the cell with the strike nodes as ports
    ports: list[str]                 # of <cell>_qc
    strike: dict[tuple[str, bool], str]   # (node, discharge) -> the port a strike enters


def bench(sp: Spec) -> Bench:
    cell = sp.cell
    if is_kit(cell):
        src = pdk.KIT_SPICE
        text = netmap.subckt_text(src, cell)
    else:
        src = pex.canonical_copy(pex.extract(cell), BUILD / "qcrit" / cell, cell)
        text = netmap.subckt_text(src, cell)
    layout = netmap.from_spice(src, cell)
    names = ({n: n for n in layout.nets} if is_kit(cell)
             else netmap.match(schematic(cell), layout, f"{cells.info(cell).cdl} against {src}"))
    head, body = text.split("\n", 1)
    ports = [p for p in head.split()[2:] if "=" not in p]
    strike, extra = {}, []
    for node in sp.nodes:
        net = names[node]
        for discharge, model in ((True, "sg13_lv_nmos"), (False, "sg13_lv_pmos")):
            # the junction that collects the charge: an n+ drain discharges a 1, a p+ drain charges a 0
            term = layout.terminals.get((net, model, "sd")) or layout.nets[net][0]
            if term in ports:
                strike[(node, discharge)] = term
                continue
            if term not in extra:
                extra.append(term)
            strike[(node, discharge)] = f"p{extra.index(term)}"
    out = BUILD / "qcrit" / cell / f"{cell}_qc.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    new = f".subckt {cell}_qc {' '.join(ports + extra)}\n{body}\n"
    if not out.exists() or out.read_text() != new:
        # the two corners of a cell run side by side: a reader never sees a part-written file
        tmp = out.with_name(f".{out.name}.{threading.get_ident()}")
        tmp.write_text(new)
        os.replace(tmp, out)
    return Bench(sp, out, ports + [f"p{k}" for k in range(len(extra))], strike)


# ------------------------------------------------------------------ decks: one cell copy per state or trial
@dataclass(frozen=True)
class Trial:
    state: int                       # index into spec.states
    v: int                           # the stored value (the output shows v before the strike)
    node: str
    discharge: bool
    charge: float                    # fC
    extra_cap: float = 0.0           # F on the struck node (the planted control)


@dataclass
class Outcome:
    level: float                     # V, the struck node just before the strike
    before: float                    # V, the output just before the strike
    after: float                     # V, the output SETTLE after the strike


STRIKE = 0.1                         # ns into a trial, which starts from the held state's operating point


def _pwl(sp: Spec, st: State, pin: str, v: int, vdd: float) -> str:
    pts = [(0.0, st.level(0, pin, v) * vdd)]
    for k in range(1, len(st.steps)):
        a, b = st.level(k - 1, pin, v), st.level(k, pin, v)
        t = k * sp.step_ns
        if a != b:
            pts += [(t - EDGE / 2, a * vdd), (t + EDGE / 2, b * vdd)]
    return " ".join(f"{t:.4f}n {x:g}" for t, x in pts)


def _pulse_times() -> list[float]:
    """ps after the strike: 1 ps steps through the rise, coarser down the tail, to 10 fall constants."""
    return ([x * 1.0 for x in range(21)] + [20 + 2.5 * x for x in range(1, 33)]
            + [100 + 5.0 * x for x in range(1, 41)] + [300 + 10.0 * x for x in range(1, 21)])


def _pulse(ts: float, charge: float) -> str:
    """The strike as PWL points (ngspice steps on each, and integrates a linear piece exactly:
    its EXP source, stepped by the truncation error alone, delivered 2.5 % too little at 1 ps steps),
    scaled so that its integral is the charge."""
    t = _pulse_times()
    shape = [math.exp(-x / TAU_FALL) - math.exp(-x / TAU_RISE) for x in t]
    shape[-1] = 0.0
    area = sum((t[i + 1] - t[i]) * (shape[i] + shape[i + 1]) / 2 for i in range(len(t) - 1)) * 1e-12
    amp = charge * 1e-15 / area
    return " ".join(f"{ts + x / 1000:.6f}n {amp * y:.6e}" for x, y in zip(t, shape))


def _inputs(sp: Spec) -> list[str]:
    return [p for p, _ in sp.states[0].steps[0]]


def _copy(b: Bench, k: int, s: int, v: int) -> list[str]:
    """Cell copy k on the input nets of state s, value v, with its output load."""
    conn = []
    for p in b.ports:
        conn.append("vdd" if p.upper() == "VDD" else "0" if p.upper() == "VSS"
                    else f"in_{p}_{s}_{v}" if p in _inputs(b.spec) else f"t{k}_{p}")
    return [f"X{k} {' '.join(conn)} {b.spec.cell}_qc", f"Cl{k} t{k}_{b.spec.output} 0 {LOAD_F:g}"]


def _head(b: Bench, corner: str) -> list[str]:
    c = CORNERS[corner]
    return [f"* qcrit {b.spec.cell} {corner}", spice.corner_header(c).rstrip(), f".include {b.netlist}",
            f"Vdd vdd 0 {c.vdd:g}"]


_NGSPICE = threading.BoundedSemaphore(2)     # the machine is shared: two ngspice at a time at most


def _run(b: Bench, corner: str, deck: list[str], copies: int, tag: str) -> dict[str, float]:
    top = BUILD / "qcrit" / b.spec.cell / corner
    top.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=top))
    with _NGSPICE:
        m = spice.run("\n".join(deck) + "\n", work, "qcrit", tag=f"{tag}:{b.spec.cell}:{corner}",
                      transients=copies).measures
    shutil.rmtree(work)          # a failed run's folder stays, for its log
    return m


def written(b: Bench, corner: str, tag: str = "qcrit") -> dict[tuple[int, int], dict[str, float]]:
    """Each state written by its input steps, one copy per state and v: the level (V) of every
    storage node and of the output at the end of the held step."""
    sp, vdd = b.spec, CORNERS[corner].vdd
    keys = [(s, v) for s in range(len(sp.states)) for v in (0, 1)]
    if any(len(st.steps) != len(sp.states[0].steps) for st in sp.states):
        raise QcritError(f"{sp.source}: [qcrit] every state needs the same number of steps")
    tend = len(sp.states[0].steps) * sp.step_ns
    L = _head(b, corner)
    for k, (s, v) in enumerate(keys):
        L += [f"V{p}_{s}_{v} in_{p}_{s}_{v} 0 PWL({_pwl(sp, sp.states[s], p, v, vdd)})" for p in _inputs(sp)]
        L += _copy(b, k, s, v)
        for j, n in enumerate((sp.output,) + sp.nodes):
            port = sp.output if j == 0 else b.strike[(n, True)]
            L.append(f".meas tran w{k}_{j} FIND v(t{k}_{port}) AT={tend - 0.01:.4f}n")
    L += [f".tran {TSTEP}p {tend:.4f}n 0 {TMAX}p", ".end"]
    m = _run(b, corner, L, len(keys), tag)
    out = {}
    for k, (s, v) in enumerate(keys):
        lv = {n: m[f"w{k}_{j}"] for j, n in enumerate((sp.output,) + sp.nodes)}
        where = f"{sp.source}: [qcrit] state {sp.states[s].name!r}, v={v}"
        if (lv[sp.output] > vdd / 2) != bool(v):
            raise QcritError(f"{where}: {sp.output} is {lv[sp.output]:.3f} V at the end of the steps, "
                             f"not {v}: the steps do not store v")
        for n in sp.nodes:
            if min(lv[n], vdd - lv[n]) > 0.2 * vdd:
                raise QcritError(f"{where}: node {n} sits at {lv[n]:.3f} V, not at a rail: not a storage node")
        out[(s, v)] = lv
    return out


def _trial_deck(b: Bench, corner: str, trials: list[Trial], levels: dict) -> list[str]:
    """Copies that start from the held state's operating point: every storage node held at its
    written level while ngspice solves it (.ic; a .nodeset is dropped when the solver falls back
    to gmin stepping, and a flip-flop's latches then come up at random), released at t = 0.
    Each loop of the cell must be among the nodes (checked before the strike)."""
    sp, vdd = b.spec, CORNERS[corner].vdd
    L = _head(b, corner)
    for s, v in sorted({(t.state, t.v) for t in trials}):
        last = len(sp.states[s].steps) - 1
        L += [f"V{p}_{s}_{v} in_{p}_{s}_{v} 0 {sp.states[s].level(last, p, v) * vdd:g}" for p in _inputs(sp)]
    for k, t in enumerate(trials):
        L += _copy(b, k, t.state, t.v)
        lv = levels[(t.state, t.v)]
        ports = {b.strike[(n, d)]: lv[n] for n in sp.nodes for d in (True, False)}
        L.append(".ic " + " ".join(f"v(t{k}_{p})={x:.6g}" for p, x in ports.items()))
        node = f"t{k}_{b.strike[(t.node, t.discharge)]}"
        if t.charge > 0:
            # I a b: current from a through the source to b, so out of a node it discharges
            a, z = (node, "0") if t.discharge else ("0", node)
            L.append(f"I{k} {a} {z} PWL({_pulse(STRIKE, t.charge)})")
        if t.extra_cap:
            L.append(f"Cx{k} {node} 0 {t.extra_cap:g}")
        L.append(f".meas tran l{k} FIND v({node}) AT={STRIKE - 0.01:.4f}n")
        L.append(f".meas tran b{k} FIND v(t{k}_{sp.output}) AT={STRIKE - 0.01:.4f}n")
        L.append(f".meas tran a{k} FIND v(t{k}_{sp.output}) AT={STRIKE + SETTLE:.4f}n")
    L += [f".tran {TSTEP}p {STRIKE + SETTLE + 0.05:.4f}n 0 {TMAX}p", ".end"]
    return L


def simulate(b: Bench, corner: str, trials: list[Trial], levels: dict, tag: str = "qcrit") -> list[Outcome]:
    sp, vdd = b.spec, CORNERS[corner].vdd
    out = []
    for i in range(0, len(trials), CHUNK):
        part = trials[i:i + CHUNK]
        m = _run(b, corner, _trial_deck(b, corner, part, levels), len(part), tag)
        for k, t in enumerate(part):
            o = Outcome(*(m[f"{x}{k}"] for x in "lba"))
            want = levels[(t.state, t.v)][t.node]
            if (o.level > vdd / 2) != (want > vdd / 2) or (o.before > vdd / 2) != bool(t.v):
                raise QcritError(f"{sp.source}: [qcrit] state {sp.states[t.state].name!r}, v={t.v}: the "
                                 f"operating point is not the written state ({t.node} {o.level:.3f} V, "
                                 f"{sp.output} {o.before:.3f} V): is every loop of the cell among the nodes?")
            out.append(o)
    return out


# ------------------------------------------------------------------ the search
@dataclass
class Result:
    state: str
    v: int
    node: str
    level: int                       # the node's logic level in the stored state
    discharge: bool
    lo: float                        # fC: no flip at lo
    hi: float | None                 # fC: flip at hi; None: no flip at CEILING
    other_flips: bool | None         # the opposite polarity flipped the output at CEILING (None: not run)

    @property
    def qcrit(self) -> float | None:
        return None if self.hi is None else (self.lo + self.hi) / 2


def search(b: Bench, corner: str, cases: list[tuple[int, int, str]], extra_cap: float = 0.0,
           tag: str = "qcrit") -> list[Result]:
    """Qcrit of each (state index, v, node), all bisected in lockstep: each round is one set of decks."""
    sp, vdd = b.spec, CORNERS[corner].vdd
    levels = written(b, corner, tag)
    flips = lambda o, v: (o.after > vdd / 2) != bool(v)
    level = {(s, v, n): int(levels[(s, v)][n] > vdd / 2) for s, v, n in cases}
    pols = (True, False) if sp.opposite else (True,)    # True: the polarity that can flip the node
    first = simulate(b, corner, [Trial(s, v, n, level[(s, v, n)] == int(p), CEILING, extra_cap)
                                 for s, v, n in cases for p in pols], levels, tag)
    res = []
    for k, (s, v, n) in enumerate(cases):
        hit = first[len(pols) * k]
        miss = flips(first[len(pols) * k + 1], v) if sp.opposite else None
        lv = level[(s, v, n)]
        res.append(Result(sp.states[s].name, v, n, lv, bool(lv), 0.0, CEILING if flips(hit, v) else None, miss))
    open_ = [k for k, r in enumerate(res) if r.hi is not None]
    while open_ and any(res[k].hi - res[k].lo > RESOLUTION for k in open_):
        mids = [(res[k].lo + res[k].hi) / 2 for k in open_]
        outs = simulate(b, corner, [Trial(cases[k][0], cases[k][1], cases[k][2], res[k].discharge, q, extra_cap)
                                    for k, q in zip(open_, mids)], levels, tag)
        for k, q, o in zip(open_, mids, outs):
            if flips(o, res[k].v):
                res[k].hi = q
            else:
                res[k].lo = q
    return res


def all_cases(sp: Spec) -> list[tuple[int, int, str]]:
    return [(s, v, n) for s in range(len(sp.states)) for v in (0, 1) for n in sp.nodes]


def _cache(b: Bench, corner: str) -> Path:
    """build/qcrit/cache/<cell>_<corner>_<key>.json: the key holds everything a result depends on
    (the netlist, the cell's table, this module's source with its settings, the corner)."""
    h = hashlib.sha1()
    for part in (b.netlist.read_text(), repr(b.spec), Path(__file__).read_text(), repr(CORNERS[corner])):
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
                  key=lambda a: -len(spec(a[0]).nodes) * len(schematic(a[0]).devices))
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


def report(res: dict[tuple[str, str], list[Result]]) -> str:
    names = list(dict.fromkeys(c for c, _ in res))
    L = ["# Critical charge of the storage cells", "",
         "Generated by `python3 -m secells.char.qcrit` (secells/char/qcrit.py); do not edit.", "",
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
         f"Against the plain latch: the cell's smallest Qcrit over {LATCH}'s, per corner.", "",
         "| cell | typ (fC) | node, state, v (typ) | slow (fC) | node, state, v (slow) | cases flipping Q "
         f"(typ / slow) | x {LATCH} (typ / slow) |",
         "|---|---:|---|---:|---|---|---|"]
    ref = {k: smallest(res.get((LATCH, k), [])) for k in CORNER_NAMES}
    for c in names:
        row, ratio = [c], []
        for k in CORNER_NAMES:
            rs = res.get((c, k), [])
            m = smallest(rs)
            row += [_q(m) if m or not rs else f"> {CEILING:g}",
                    f"{m.node}, {m.state}, v={m.v}" if m else ("none" if rs else "-")]
            ratio.append("-" if not rs or ref[k] is None else f"{m.qcrit / ref[k].qcrit:.2f}" if m
                         else f"> {CEILING / ref[k].qcrit:.1f}")
        flips = " / ".join(f"{sum(r.qcrit is not None for r in res.get((c, k), []))} of "
                           f"{len(res.get((c, k), []))}" for k in CORNER_NAMES)
        L.append(f"| {' | '.join(row)} | {flips} | {' / '.join(ratio)} |")
    for c in names:
        typ, slow = res.get((c, "typ"), []), res.get((c, "slow"), [])
        L += ["", f"## {c}", "", "| state | v | node | node at | strike | Qcrit typ (fC) | Qcrit slow (fC) |",
              "|---|---:|---|---:|---|---:|---:|"]
        by_slow = {(r.state, r.v, r.node): r for r in slow}
        for r in typ or slow:
            s = by_slow.get((r.state, r.v, r.node))
            L.append(f"| {r.state} | {r.v} | {r.node} | {r.level} | "
                     f"{'discharge' if r.discharge else 'charge'} | {_q(r) if typ else '-'} | {_q(s)} |")
        other = [f"{r.node} ({r.state}, v={r.v}, {k})" for k, rs in (("typ", typ), ("slow", slow))
                 for r in rs if r.other_flips]
        ran = any(r.other_flips is not None for r in typ + slow)
        L += ["", "Opposite polarity at the ceiling: " + (
            ("flipped the output at " + ", ".join(other) if other else "flipped nothing.") if ran
            else "not run (`opposite = false` in the cell's [qcrit] table: it would double the cost).")]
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
