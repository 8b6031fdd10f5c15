"""What is characterized: a cell's pins, kind and Liberty description (cell.toml), and its netlist.

cell.toml schema (cells/<cell>/cell.toml)
-----------------------------------------
    name = "sec_tglat_1"
    kit_counterpart = "sg13g2_dlhq_1"
    kind = "comb" | "latch" | "ff" | "statetable" | "clockgate"
    [pins]                 # VDD/VSS implicit
    D = "input"
    GATE = "input"
    Q = "output"
    [liberty]
    footprint = "tglat"             # cell_footprint (default: name without _<drive>)
    dont_use = false                # optional
    # comb:        functions = { Y = "!(A&B)" }
    # latch:       latch = { enable = "GATE", data_in = "D" }     (optional clear/preset)
    #              functions = { Q = "IQ" }                        (IQ/IQN = latch state)
    # ff:          ff = { clocked_on = "CLK", next_state = "D" }   (optional clear = "!RESET_B", preset)
    #              functions = { Q = "IQ", Q_N = "IQN" }
    # statetable:  statetable = { inputs = "A B", internal = "IQ",
    #                  table = ["L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N"] }
    #              state_function = { Y = "IQ" }
    # clockgate:   as statetable (internal e.g. "int_GATE") plus
    #              clock_gating_integrated_cell = "latch_posedge"
    #              clock_pin = "CLK"; enable_pin = "GATE"
    #              state_function = { GCLK = "CLK * int_GATE" }
    # any kind:    complements = { AN = "A" }   # pin AN is always driven as !A
    #              (e.g. an XOR fed true and complement inputs); arcs are then measured
    #              from A with AN switching the other way at the same time.
    #              network = { Y = "!(A&B | AN&BN)" }   # optional: what the transistors
    #              compute from every pin; with it, an arc starts at whichever pin of a
    #              true/complement pair produces the output edge (A in some states, AN in
    #              others), so STA sees a late complement input.  `functions` stays the
    #              logic function for legal inputs.
    # optional:    max_capacitance = 0.3 (pF, per cell)
    #              untimed = ["S"]    # inputs with no timing arc (a clock mux's select acts at clock edges)
    #              settle = [{ A0 = 1 }, { A0 = 0 }]   # input steps before every state's path (state the
    #                                                  # behaviour model does not hold, e.g. a mux's enables)
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from secells.char.settings import DEFAULT_GRID, MAX_CAP, Grid
from secells.draw import cells
from secells.netlist import pex
from secells.netlist.logic import Behaviour, from_spec
from secells.paths import CELLS_DIR
from secells.tech import lefread, pdk

# The kit cells the characterizer is calibrated on, described as our cell.toml describes ours.
KIT_CELLS = {
    "sg13g2_inv_1": dict(kind="comb", pins={"Y": "output", "A": "input"},
                         liberty={"functions": {"Y": "!A"}, "footprint": "inv"}),
    "sg13g2_dlhq_1": dict(kind="latch", pins={"Q": "output", "D": "input", "GATE": "input"},
                          liberty={"functions": {"Q": "IQ"}, "footprint": "dlhq",
                                   "latch": {"enable": "GATE", "data_in": "D"}}),
    "sg13g2_dfrbp_1": dict(kind="ff", pins={"Q": "output", "Q_N": "output", "CLK": "input",
                                            "D": "input", "RESET_B": "input"},
                           liberty={"functions": {"Q": "IQ", "Q_N": "IQN"}, "footprint": "dfrbp",
                                    "ff": {"clocked_on": "CLK", "next_state": "D",
                                           "clear": "!RESET_B"}}),
    "sg13g2_lgcp_1": dict(kind="clockgate", pins={"GCLK": "output", "CLK": "input", "GATE": "input"},
                          liberty={"footprint": "lgcp", "clock_gating_integrated_cell": "latch_posedge",
                                   "clock_pin": "CLK", "enable_pin": "GATE",
                                   "state_function": {"GCLK": "CLK * int_GATE"},
                                   "statetable": {"inputs": "CLK GATE", "internal": "int_GATE",
                                                  "table": ["L L : - : L", "L H : - : H",
                                                            "H - : - : N"]}}),
}


@dataclass
class CellSpec:
    name: str
    kind: str
    pins: dict
    liberty: dict
    netlist: Path
    kit_counterpart: str | None = None
    grid: Grid = DEFAULT_GRID          # table indices (cell.toml [char])
    beh: Behaviour = field(init=False)

    def __post_init__(self):
        self.beh = from_spec(self.kind, self.pins, self.liberty)

    @property
    def inputs(self):
        return self.beh.inputs

    @property
    def outputs(self):
        return self.beh.outputs

    @property
    def max_cap(self):
        return float(self.liberty.get("max_capacitance", MAX_CAP))


def is_kit(cell: str) -> bool:
    return cell.startswith("sg13g2_")


def netlist_of(cell: str) -> Path:
    if is_kit(cell):
        return pdk.KIT_SPICE
    return Path(pex.extract(cell))


def load_cell(cell: str, netlist: Path | None = None) -> CellSpec:
    if is_kit(cell):
        d = KIT_CELLS[cell]
        return CellSpec(cell, d["kind"], dict(d["pins"]), dict(d["liberty"]),
                        Path(netlist or pdk.KIT_SPICE))
    toml = CELLS_DIR / cell / "cell.toml"
    t = tomllib.loads(toml.read_text())
    return CellSpec(cell, t["kind"], dict(t["pins"]), dict(t.get("liberty", {})),
                    Path(netlist or netlist_of(cell)), t.get("kit_counterpart"),
                    Grid.from_toml(t.get("char", {}), str(toml)))


def cell_area(cell: str) -> float:
    if not is_kit(cell):
        w, h = lefread.cell_size(cell)
        return round(w * h, 4)
    text = pdk.KIT_LEF.read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    return round(float(m.group(1)) * float(m.group(2)), 4)


def default_cells() -> list[str]:
    return cells.characterized()
