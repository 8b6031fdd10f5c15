"""What a cell is to the critical-charge search (secells/char/qcrit.py): its [qcrit] table, checked.

cell.toml [qcrit] (a cell is added by this table alone; kit cells by KIT_QCRIT below):

    [qcrit]
    output = "Q"                # judged here; the state stores v when this pin shows v
    nodes = ["X", "XB", "F"]    # the storage nodes, by their names in the cell's CDL
    step_ns = 1.0               # each step's length: longer than the cell's slowest internal path
    opposite = true             # also the other polarity at the ceiling (default; costs a second run)
    pairs = [["X", "F"]]        # optional: two nodes struck together, each the way that can flip it
    states = [                  # input steps from t = 0; the last is held and struck
      { name = "GATE=0", steps = [{ GATE = 1, D = "v" }, { GATE = 0, D = "v" }, { GATE = 0, D = "!v" }] },
    ]

Pin values are 0, 1, "v" or "!v"; each state runs for v = 0 and v = 1.

"""
from __future__ import annotations

from dataclasses import dataclass

from secells.char.spec import KIT_CELLS, is_kit
from secells.draw import cells
from secells.netlist import netmap
from secells.paths import CELLS_DIR
from secells.tech import pdk

STEP_MIN = 0.15                  # ns: no cell settles in a shorter step

KIT_SOURCE = "secells/char/qcritspec.py (KIT_QCRIT)"
_FF_STATES = [
    {"name": "CLK=1 (masters hold)", "steps": [{"CLK": 0, "D": "v"}, {"CLK": 1, "D": "v"}, {"CLK": 1, "D": "!v"}]},
    {"name": "CLK=0 (slaves hold)", "steps": [{"CLK": 0, "D": "v"}, {"CLK": 1, "D": "v"}, {"CLK": 0, "D": "v"}]},
]
KIT_QCRIT = {
    # qint -> qint_b (XN7/XP7), qint_b -> clocked inverter XP5/XP6, XN5/XN6 -> qint
    "sg13g2_dlhq_1": {"output": "Q", "nodes": ["qint", "qint_b"], "step_ns": 1.0, "states": [
        {"name": "GATE=0", "steps": [{"GATE": 1, "D": "v"}, {"GATE": 0, "D": "v"}, {"GATE": 0, "D": "!v"}]}]},
    # master net6 <-> net4 (XN8/XP8, clocked NAND XP5-7/XN5-7); slave net5 <-> net2 (NAND XN12/13,
    # XP12/13; clocked inverter XP10/11, XN10/11); RESET_B held high
    "sg13g2_dfrbp_1": {"output": "Q", "nodes": ["net6", "net4", "net5", "net2"], "step_ns": 1.0,
                       "states": [{"name": s["name"], "steps": [dict(st, RESET_B=1) for st in s["steps"]]}
                                  for s in _FF_STATES]},
}


class QcritError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    name: str
    steps: tuple[tuple[tuple[str, str], ...], ...]    # per step: (pin, "0" | "1" | "v" | "!v")

    def level(self, step: int, pin: str, v: int) -> int:
        x = dict(self.steps[step])[pin]
        return {"0": 0, "1": 1, "v": v, "!v": 1 - v}[x]


@dataclass(frozen=True)
class Spec:
    cell: str
    output: str
    nodes: tuple[str, ...]
    step_ns: float
    states: tuple[State, ...]
    pins: tuple[str, ...]            # the subckt's signal pins
    source: str                      # where the spec was read: named in every error
    opposite: bool = True            # also strike each node the other way, at the ceiling
    pairs: tuple[tuple[str, str], ...] = ()   # two nodes struck together, the same charge on each


def spec(cell: str, table: dict | None = None, source: str | None = None) -> Spec:
    """The cell's [qcrit] table, checked against its pins and schematic nets."""
    if table is None:
        if is_kit(cell):
            if cell not in KIT_QCRIT:
                raise QcritError(f"{KIT_SOURCE}: no entry for the kit cell {cell}")
            table, source = KIT_QCRIT[cell], KIT_SOURCE
        else:
            table = cells.info(cell).meta.get("qcrit")
            source = str(CELLS_DIR / cell / "cell.toml")
            if table is None:
                raise QcritError(f"{source}: no [qcrit] table")
    source = source or cell
    pins = KIT_CELLS[cell]["pins"] if is_kit(cell) else cells.info(cell).pins
    nets = set(schematic(cell).nets)

    def bad(msg):
        raise QcritError(f"{source}: [qcrit] {msg}")

    known = ("output", "nodes", "step_ns", "states", "opposite", "pairs")
    unknown = set(table) - set(known)
    if unknown:
        bad(f"unknown key(s) {sorted(unknown)} (known: {', '.join(known)})")
    if not isinstance(table.get("opposite", True), bool):
        bad(f"opposite = {table['opposite']!r} (give true or false)")
    for key in ("output", "nodes", "states"):
        if key not in table:
            bad(f"has no {key}")
    if pins.get(table["output"]) != "output":
        bad(f"output = {table['output']!r} is not an output pin of {cell}")
    if not all(isinstance(table.get(k, []), list) for k in ("nodes", "states", "pairs")):
        bad("nodes, states and pairs are lists")
    nodes = tuple(table["nodes"])
    if not nodes:
        bad("nodes is empty")
    missing = [n for n in nodes if n not in nets]
    if missing:
        bad(f"names node(s) {missing} that the schematic of {cell} does not have")
    if len(set(nodes)) != len(nodes):
        bad("names a node twice")
    pairs = []
    for p in table.get("pairs", []):
        if not isinstance(p, list) or len(p) != 2 or p[0] == p[1] or not set(p) <= set(nodes):
            bad(f"pairs: {p!r} is not two different nodes of nodes = {list(nodes)}")
        if {frozenset(p)} & {frozenset(q) for q in pairs}:
            bad(f"pairs: {p!r} is given twice")
        pairs.append(tuple(p))
    inputs = [p for p, d in pins.items() if d == "input"]
    states = []
    for s in table["states"]:
        if not s.get("steps") or not s.get("name"):
            bad(f"a state needs a name and steps: {s!r}")
        steps = []
        for st in s["steps"]:
            if set(st) != set(inputs):
                bad(f"state {s['name']!r}: a step sets {sorted(st)}, not every input {sorted(inputs)}")
            for p, x in st.items():
                if str(x) not in ("0", "1", "v", "!v"):
                    bad(f"state {s['name']!r}: {p} = {x!r} (give 0, 1, \"v\" or \"!v\")")
            steps.append(tuple((p, str(st[p])) for p in inputs))
        states.append(State(s["name"], tuple(steps)))
    if not states:
        bad("states is empty")
    if len({len(st.steps) for st in states}) > 1:
        bad("every state needs the same number of steps (the strike comes at the same time in each)")
    step_ns = float(table.get("step_ns", 1.0))
    if step_ns < STEP_MIN:
        bad(f"step_ns = {step_ns} is shorter than {STEP_MIN} ns")
    return Spec(cell, table["output"], nodes, step_ns, tuple(states),
                tuple(p for p in pins), source, table.get("opposite", True), tuple(pairs))


def qcrit_cells() -> list[str]:
    """Our cells with a [qcrit] table, then the kit's reference cells."""
    return [c for c in cells.names() if "qcrit" in cells.info(c).meta] + list(KIT_QCRIT)


def schematic(cell: str) -> netmap.Graph:
    if is_kit(cell):
        return netmap.from_spice(pdk.KIT_SPICE, cell)
    return netmap.from_cdl(cells.info(cell).cdl)


