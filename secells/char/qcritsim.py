"""Critical charge, the measurement (secells/char/qcrit.py writes the report): the smallest charge
a particle strike must deposit on a storage node, or on two nodes at once, to flip the value a cell
stores.

Our cells are simulated on their Magic RC-extracted netlist, the kit's on the kit's spice netlist
(as the characterizer does).  Each storing state is written once by input steps (`written`);
every strike then starts from that state's operating point, its storage nodes held at the written
levels while ngspice solves it, and a double-exponential current (rise 5 ps, fall 50 ps) is
injected into the struck node: out of a node at 1 (the electrons an n+ drain collects discharge
it), into a node at 0 (a p+ drain's holes charge it), at a drain terminal of that type on the
node.  Q flips when the output, judged SETTLE after the strike, shows !v.  Bisection on
[0, CEILING] to RESOLUTION; a case that does not flip at CEILING is reported as "> CEILING".
A [qcrit] table's `pairs` are struck two nodes at once, the same pulse on each, each node the way
that can flip it (a hardened cell's weakness: the DICE latch's X1 + X3).  The planted controls
(extra capacitance on the struck nodes, a bridge between two nodes) are options of `search`.

The [qcrit] table of a cell.toml, and the kit cells' tables: secells/char/qcritspec.py.
"""
from __future__ import annotations

import math
import os
import shutil
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

from secells.char.qcritspec import QcritError, Spec, State, schematic
from secells.char.spec import is_kit
from secells.draw import cells
from secells.netlist import netmap, pex, spice
from secells.paths import BUILD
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
    nodes: tuple[str, ...]           # struck together (one node, or a pair)
    discharge: tuple[bool, ...]      # per struck node
    charge: float                    # fC, on each struck node
    extra_cap: float = 0.0           # F on each struck node (the planted control)
    bridge: tuple[str, str] | None = None   # two nodes shorted by 1 ohm (the planted layout defect)


@dataclass
class Outcome:
    levels: tuple[float, ...]        # V, the struck nodes just before the strike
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
        if t.bridge:
            L.append(f"Rb{k} {' '.join(f't{k}_{b.strike[(n, True)]}' for n in t.bridge)} 1")
        for j, (n, d) in enumerate(zip(t.nodes, t.discharge)):
            node, x = f"t{k}_{b.strike[(n, d)]}", "" if j == 0 else f"_{j}"
            if t.charge > 0:
                # I a b: current from a through the source to b, so out of a node it discharges
                a, z = (node, "0") if d else ("0", node)
                L.append(f"I{k}{x} {a} {z} PWL({_pulse(STRIKE, t.charge)})")
            if t.extra_cap:
                L.append(f"Cx{k}{x} {node} 0 {t.extra_cap:g}")
            L.append(f".meas tran l{k}{x} FIND v({node}) AT={STRIKE - 0.01:.4f}n")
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
            o = Outcome(tuple(m[f"l{k}" + ("" if j == 0 else f"_{j}")] for j in range(len(t.nodes))),
                        m[f"b{k}"], m[f"a{k}"])
            for n, lv in zip(t.nodes, o.levels):
                if (lv > vdd / 2) != (levels[(t.state, t.v)][n] > vdd / 2) or (o.before > vdd / 2) != bool(t.v):
                    raise QcritError(f"{sp.source}: [qcrit] state {sp.states[t.state].name!r}, v={t.v}: the "
                                     f"operating point is not the written state ({n} {lv:.3f} V, "
                                     f"{sp.output} {o.before:.3f} V): is every loop of the cell among the nodes?")
            out.append(o)
    return out


# ------------------------------------------------------------------ the search
@dataclass
class Result:
    state: str
    v: int
    node: str                        # the struck node; a pair struck together as "X1+X3"
    level: str                       # the node's logic level in the stored state ("1"; a pair "1+1")
    strike: str                      # "discharge" or "charge"; a pair one per node, "discharge+charge"
    lo: float                        # fC (on each struck node): no flip at lo
    hi: float | None                 # fC: flip at hi; None: no flip at CEILING
    other_flips: bool | None         # the opposite polarity flipped the output at CEILING (None: not run)

    @property
    def qcrit(self) -> float | None:
        return None if self.hi is None else (self.lo + self.hi) / 2

    @property
    def nodes(self) -> tuple[str, ...]:
        return tuple(self.node.split("+"))

    @property
    def discharge(self) -> tuple[bool, ...]:
        return tuple(x == "discharge" for x in self.strike.split("+"))


Case = tuple[int, int, tuple[str, ...]]     # (state index, v, the nodes struck together)


def search(b: Bench, corner: str, cases: list[Case], extra_cap: float = 0.0,
           bridge: tuple[str, str] | None = None, tag: str = "qcrit") -> list[Result]:
    """Qcrit of each case, all bisected in lockstep: each round is one set of decks.  Each struck
    node is struck the way that can flip it; a single node also the other way at the ceiling when
    the table says `opposite`.  extra_cap and bridge are the planted controls (see Trial)."""
    sp, vdd = b.spec, CORNERS[corner].vdd
    levels = written(b, corner, tag)
    flips = lambda o, v: (o.after > vdd / 2) != bool(v)
    cases = [(s, v, (ns,) if isinstance(ns, str) else tuple(ns)) for s, v, ns in cases]
    res, first, other = [], [], []
    for s, v, ns in cases:
        lv = tuple(int(levels[(s, v)][n] > vdd / 2) for n in ns)
        d = tuple(x == 1 for x in lv)             # a node at 1 is discharged, a node at 0 charged
        res.append(Result(sp.states[s].name, v, "+".join(ns), "+".join(map(str, lv)),
                          "+".join("discharge" if x else "charge" for x in d), 0.0, None, None))
        first.append(Trial(s, v, ns, d, CEILING, extra_cap, bridge))
        if sp.opposite and len(ns) == 1:
            other.append((len(res) - 1, Trial(s, v, ns, (not d[0],), CEILING, extra_cap, bridge)))
    outs = simulate(b, corner, first + [t for _, t in other], levels, tag)
    for r, o in zip(res, outs):
        r.hi = CEILING if flips(o, r.v) else None
    for (k, _), o in zip(other, outs[len(first):]):
        res[k].other_flips = flips(o, res[k].v)
    open_ = [k for k, r in enumerate(res) if r.hi is not None]
    while open_ and any(res[k].hi - res[k].lo > RESOLUTION for k in open_):
        mids = [(res[k].lo + res[k].hi) / 2 for k in open_]
        outs = simulate(b, corner, [Trial(*cases[k], res[k].discharge, q, extra_cap, bridge)
                                    for k, q in zip(open_, mids)], levels, tag)
        for k, q, o in zip(open_, mids, outs):
            if flips(o, res[k].v):
                res[k].hi = q
            else:
                res[k].lo = q
    return res


def all_cases(sp: Spec) -> list[Case]:
    """Every single node, then every pair, of every state and v."""
    return ([(s, v, (n,)) for s in range(len(sp.states)) for v in (0, 1) for n in sp.nodes]
            + [(s, v, p) for s in range(len(sp.states)) for v in (0, 1) for p in sp.pairs])
