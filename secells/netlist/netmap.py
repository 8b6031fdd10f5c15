"""Schematic net names on an extracted netlist: which of Magic's nets (`a_589_96#`) is the CDL's `X`.

Magic keeps only the labels the layout draws (the pins), so an internal net is named by its
position, and RC extraction splits it further into pieces (`a_589_96#.n0`, `.t1`) joined by
resistors.  The two netlists are matched as graphs, the way LVS does: nets and transistors are
coloured by what they are (port name; model, W, L), then by their neighbours' colours until no
colour class splits further; a class left with several members on each side (a symmetry of the
schematic, e.g. two identical slave latches) is broken by pairing one member of each side and
refining again.  A netlist that does not match (LVS would fail) raises NetMapError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from secells.netlist import cdl

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetMapError(ValueError):
    pass


def _value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not m:
        raise NetMapError(f"cannot read the value {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


@dataclass
class Mos:
    model: str
    w: float            # um, parallel fingers summed
    l: float            # um
    g: str
    sd: tuple[str, str]
    b: str


@dataclass
class Graph:
    """A netlist as nets (name -> the nodes of the netlist that make it) and transistors."""
    ports: list[str]
    nets: dict[str, list[str]]
    devices: list[Mos]
    # (net, model, role) -> a node of that net at such a terminal (role "sd" or "g")
    terminals: dict[tuple[str, str, str], str] = field(default_factory=dict)


def _merged(devs: list[Mos]) -> list[Mos]:
    """Parallel fingers (same model, L, gate, source/drain pair, bulk) as one device of summed W."""
    out: dict[tuple, Mos] = {}
    for d in devs:
        key = (d.model, round(d.l, 4), d.g, tuple(sorted(d.sd)), d.b)
        if key in out:
            out[key].w += d.w
        else:
            out[key] = Mos(d.model, d.w, d.l, d.g, tuple(sorted(d.sd)), d.b)
    return list(out.values())


def from_cdl(path: Path) -> Graph:
    sub = cdl.parse(path)
    devs = [Mos(d.model, _value(d.params["w"]) * 1e6, _value(d.params["l"]) * 1e6, d.g, (d.d, d.s), d.b)
            for d in sub.devices]
    nets = {n: [n] for n in sub.nets}
    return Graph(list(sub.ports), nets, _merged(devs))


def subckt_text(netlist: Path, cell: str) -> str:
    """The `.subckt cell ... .ends` block of a netlist file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s.*?^\s*\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise NetMapError(f"{netlist}: no .subckt {cell}")
    return m.group(0).strip()


def from_spice(netlist: Path, cell: str) -> Graph:
    """An extracted (or kit) spice subckt: nodes joined by resistors are one net."""
    lines = subckt_text(netlist, cell).splitlines()
    ports = [p for p in lines[0].split()[2:] if "=" not in p]
    parent: dict[str, str] = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    raw, terms = [], []
    for line in lines[1:]:
        f = line.split()
        if not f or f[0].startswith("*") or f[0].startswith("."):
            continue
        kind = f[0][0].upper()
        if kind == "R":
            parent[find(f[1])] = find(f[2])
        elif kind == "X" and len(f) >= 6 and f[5] in cdl.DEVICES:
            kw = dict(p.split("=", 1) for p in f[6:] if "=" in p)
            raw.append((f[5], _value(kw["w"]) * 1e6, _value(kw["l"]) * 1e6, *f[1:5]))
        elif kind == "C":
            find(f[1]), find(f[2])
    nodes = set(parent) | set(ports) | {n for r in raw for n in r[3:7]}
    groups: dict[str, list[str]] = {}
    for n in sorted(nodes):
        groups.setdefault(find(n), []).append(n)
    name = {}
    for root, members in groups.items():
        named = [p for p in ports if p in members] or sorted(members, key=lambda s: (len(s), s))
        for n in members:
            name[n] = named[0]
    nets = {name[ms[0]]: ms for ms in groups.values()}
    g = Graph(ports, nets, [])
    devs = []
    for model, w, l, d, gate, s, b in raw:
        devs.append(Mos(model, w, l, name[gate], (name[d], name[s]), name[b]))
        for node, role in ((d, "sd"), (s, "sd"), (gate, "g")):
            g.terminals.setdefault((name[node], model, role), node)
    g.devices = _merged(devs)
    return g


def _refine(sides: list[Graph], colour: list[dict]) -> list[dict]:
    """Colour refinement on both graphs at once, until the number of classes stops growing.
    colour[i] maps ("net", name) and ("dev", index) of side i to an int."""
    def count():
        return len({c for col in colour for c in col.values()})

    while True:
        before = count()
        table: dict = {}
        new = []
        for side, col in zip(sides, colour):
            nc = {}
            for k, d in enumerate(side.devices):
                sig = ("dev", col[("dev", k)], col[("net", d.g)],
                       tuple(sorted(col[("net", n)] for n in d.sd)), col[("net", d.b)])
                nc[("dev", k)] = table.setdefault(sig, len(table))
            adj: dict[str, list] = {n: [] for n in side.nets}
            for k, d in enumerate(side.devices):
                adj[d.g].append(("g", col[("dev", k)]))
                for n in d.sd:
                    adj[n].append(("sd", col[("dev", k)]))
                adj[d.b].append(("b", col[("dev", k)]))
            for n in side.nets:
                sig = ("net", col[("net", n)], tuple(sorted(adj[n])))
                nc[("net", n)] = table.setdefault(sig, len(table))
            new.append(nc)
        colour = new
        if count() == before:
            return colour


def match(schematic: Graph, layout: Graph, what: str) -> dict[str, str]:
    """Schematic net -> layout net.  `what` names the pair in an error."""
    sides = [schematic, layout]
    colour = []
    for side in sides:
        col = {}
        for n in side.nets:
            col[("net", n)] = hash(("port", n)) if n in side.ports else 0
        for k, d in enumerate(side.devices):
            col[("dev", k)] = hash((d.model, round(d.w, 3), round(d.l, 3)))
        colour.append(col)
    fresh = 1
    while True:
        colour = _refine(sides, colour)
        classes: dict[int, list[list[str]]] = {}
        for i, (side, col) in enumerate(zip(sides, colour)):
            for key, c in col.items():
                classes.setdefault(c, [[], []])[i].append(key)
        for c, (a, b) in classes.items():
            if len(a) != len(b):
                names = lambda ks: ", ".join(str(k[1]) for k in ks[:4]) or "nothing"
                raise NetMapError(f"{what}: the netlists do not match (schematic {names(a)} against "
                                  f"layout {names(b)})")
        ambiguous = sorted((a for a, b in classes.values() if len(a) > 1),
                           key=lambda ks: (ks[0][0] != "net", len(ks), str(ks)))
        if not ambiguous:
            break
        # a symmetry: pair one member of each side and refine again
        key = sorted(ambiguous[0])[0]
        c = colour[0][key]
        other = sorted(k for k, v in colour[1].items() if v == c)[0]
        colour[0][key] = colour[1][other] = -fresh
        fresh += 1
    back = {colour[1][("net", n)]: n for n in layout.nets}
    return {n: back[colour[0][("net", n)]] for n in schematic.nets}
