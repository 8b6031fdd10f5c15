"""Characterization settings: the kit's table indices, criteria and time steps.

Part of every cache key (SETTINGS): a change here re-characterizes every cell."""
from __future__ import annotations

from dataclasses import asdict, dataclass

from secells.paths import BUILD

# Kit indices (sg13g2_stdcell_*.lib, templates TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4).
SLEW_INDEX = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]      # ns
LOAD_INDEX = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]            # pF
# Constraint tables: 3x3 on three of the kit's four CONSTRAINT_4x4 indices (the CI
# budget: every point is a bisection of ~9 simulations); delay tables are the full 7x7.
CONSTRAINT_INDEX = [0.0186, 0.51636, 2.5074]                             # ns
MIN_LOAD = 0.001
MAX_CAP = 0.3
PUSHOUT = 0.10          # setup/hold/mpw criterion: 10 % clk->Q push-out
# Minimum pulse width is reported as at least this times the slew: the 50 %-50 % width of a
# pulse that reaches 99 % of its swing with linear 20-80 % edges (0.99 / 0.6).  The kit's
# min_pulse_width tables are exactly 1.650 x slew from 0.516 ns up, at every corner and cell.
MPW_SWING = 0.99 / 0.6
GLITCH = 0.10           # fraction of VDD an output may move when it must hold
BISECT_STEPS = 8
TSTEP = "5p"            # arcs with fast edges; slower points use 10/25 ps
CONS_TSTEP = 0.02       # ns, constraint/pulse-width runs (crossing times, not slews)
DRIVERS = (1, 2, 4, 8)  # kit inverter strengths used as input drivers
SETTINGS_VERSION = 11   # bump to invalidate caches when the method changes (part of the key)

SETTINGS = dict(slew=SLEW_INDEX, load=LOAD_INDEX, cons=CONSTRAINT_INDEX, pushout=PUSHOUT,
                glitch=GLITCH, bisect=BISECT_STEPS, mpw_swing=MPW_SWING, tstep=TSTEP,
                cons_tstep=CONS_TSTEP, drivers=DRIVERS, version=SETTINGS_VERSION)



@dataclass(frozen=True)
class Method:
    """How the measurements are run (what is measured is the same for every method).

    legacy: one ngspice process per table point, a full settling time after every output
    change of a preamble, constraint windows sized for the widest search, plain bisection.
    fast: up to `loop` points one after another in one ngspice process (secells.char.deck),
    full settling only before the measured edge, constraint windows fitted to each run's
    offset, and a secant-guided search that ends on the same grid point as the bisection."""
    name: str
    loop: int = 0              # points per ngspice process in a .control loop (0: one per process)
    dc_start: bool = False     # a one-vector path starts at its DC operating point, edges at once
    fitted_windows: bool = False   # constraint runs start just before their first edge
    search: str = "bisect"     # "bisect" | "secant" (same grid, fewer runs)
    reuse_preamble: bool = False   # one preamble run per state, its node voltages start the points
    stop_early: bool = False   # an arc run ends when its input and output have settled
    # ns: ngspice's largest time step (0: each run's tstep, 5-25 ps), with step_control's options
    max_step: float = 0.0
    step_control: str = ""
    step_divisor: float = 1.0  # every run's tstep divided by this (the accuracy reference)
    # the step control of runs with a first step of 10 ps or more (arcs into 0.01 pF and more)
    step_control_loaded: str = ""
    # ngspice's device threads (None: its default, two, as the legacy method ran); not in the
    # cache key: the measures are the same bit for bit, only the CPU differs (secells.netlist.spice)
    threads: int | None = 1
    # a setup/hold run after the reference ends 3 clock-to-output delays after its last edge
    # instead of 2 ns (secells.char.constraints.TAIL)
    fitted_tail: bool = False
    # pin capacitance runs start from their state's preamble (.ic), as the arcs' do
    pincap_ic: bool = False
    # setup/hold searches in waves, each starting at its solved neighbours' answer (constraints)
    seeded_search: bool = False
    # the kit's pin-capacitance definition (issue 11 part 3, reports/kit_conventions.md): a linear
    # ramp at every table slew, 1 fF on every output, the pin's charge from the edge's start to the
    # input's 50 % crossing over VDD/2; the nominal at KIT_PINCAP_SLEW, the range over slews and
    # states.  Off by default, and out of the cache key while off (every cache stays valid).
    kit_pincap: bool = False
    # the kit's leakage (reports/kit_conventions.md): the power the input sources deliver (gate
    # leakage through the pins held high) counted with VDD's, and a corner at 25 C simulated at
    # KIT_LEAK_TEMP (SPICE's default temperature, which the kit's typical leakage follows).  Off by
    # default, and out of the cache key while off.
    kit_leakage: bool = False

    def key(self) -> dict:
        return {k: v for k, v in asdict(self).items()
                if k != "threads" and not (k in OFF_BY_DEFAULT and not v)}


# options that leave the cache key as it was while they are off
OFF_BY_DEFAULT = ("kit_pincap", "kit_leakage")


# With max_step the step follows ngspice's local truncation-error control.  Its charge tolerance
# must be below the charge a cell's node holds: the default chgtol (1e-14 C, 10 fF at 1 V) is more
# than most internal nodes ever carry, so the control would never shorten a step on them and edges
# would be sampled 50 ps apart (transitions 51 % off); trtol 1 (default 7) takes the error estimate
# as it is.  Against runs at a fifth of the fixed steps (REFERENCE) on sec_tglat_1 and sec_xor2c_1 at
# typ: largest delay error 0.15 % (fixed steps 0.55 %), transition 0.58 % (1.82 %), power 0.35 %
# (0.88 %), setup/hold 0 ps (14.5 ps), at 25-40 % less CPU.  1e-16 misses setup/hold by 14.5 ps;
# 1e-18 costs 20 % more for the same tables.
STEP_CONTROL = "chgtol=1e-17 trtol=1"
# Runs into 0.01 pF and more carry ten times the charge: 1e-16 there takes 16-22 % less CPU
# (sg13g2_dfrbp_1 CLK->Q decks at typ) with delays, transitions and energies within 0.3 % of the
# reference runs (1e-17: 0.25 %); at the smallest load 1e-16 moved a transition 0.52 % off it.
STEP_CONTROL_LOADED = "chgtol=1e-16 trtol=1"
MAX_STEP = 0.05

LEGACY = Method("legacy", threads=None)
FAST = Method("fast", loop=40, dc_start=True, fitted_windows=True, search="secant",
              reuse_preamble=True, stop_early=True, max_step=MAX_STEP, step_control=STEP_CONTROL,
              fitted_tail=True, pincap_ic=True, seeded_search=True, step_control_loaded=STEP_CONTROL_LOADED)
# the previous fast method: every run at fixed steps of 5-25 ps
FIXED_STEP = Method("fixed-step", loop=40, dc_start=True, fitted_windows=True, search="secant",
                    reuse_preamble=True, stop_early=True, fitted_tail=True, pincap_ic=True, seeded_search=True)
# the accuracy reference: FIXED_STEP at a fifth of its time steps (1 ps for the fastest edges)
REFERENCE = Method("reference", loop=40, dc_start=True, fitted_windows=True, search="secant",
                   reuse_preamble=True, stop_early=True, fitted_tail=True, pincap_ic=True, seeded_search=True,
                   step_divisor=5.0)
# secells.char.resim's independent re-simulation: the legacy procedure (each point alone in a
# fresh process, its whole preamble simulated) with the fast method's step control
RESIM = Method("resim", max_step=MAX_STEP, step_control=STEP_CONTROL)
METHODS = {m.name: m for m in (LEGACY, FAST, FIXED_STEP, REFERENCE, RESIM)}
DEFAULT_METHOD = FAST

CHAR_DIR = BUILD / "char"          # caches and ngspice run folders
PINCAP_SLEW = 0.0966    # ns, input edge used to integrate the pin charge (over the edge only)
PINCAP_END_LEVEL = 0.98   # the input transition ends at 98 % of its swing (the driver's tail is slow)
PINCAP_LOAD = 0.0648    # pF on the outputs while the pin charge is integrated
# Method.kit_pincap: the slew whose value is the nominal (the kit's: the middle of its 7 indices)
KIT_PINCAP_SLEW = 0.3294
# Method.kit_leakage: the temperature a 25 C corner's leakage is simulated at
KIT_LEAK_TEMP = 27.0

# The datasheet and Verilog specify point: SLEW_INDEX[2] = 0.174 ns, LOAD_INDEX[2] = 0.039 pF
DATASHEET_SLEW_I, DATASHEET_LOAD_I = 2, 2
DATASHEET_SLEW, DATASHEET_LOAD = SLEW_INDEX[DATASHEET_SLEW_I], LOAD_INDEX[DATASHEET_LOAD_I]


@dataclass(frozen=True)
class Grid:
    """A cell's table indices (ns, pF): the kit's by default; a large cell may take a subset of
    them (cell.toml [char]) that keeps the first and last points and the datasheet point."""
    slew: tuple = tuple(SLEW_INDEX)
    load: tuple = tuple(LOAD_INDEX)
    cons: tuple = tuple(CONSTRAINT_INDEX)
    # reachable states an arc is measured in per output edge (the worst is kept), and pin
    # capacitance per input combination (the default 3 covers every state of the small cells)
    arc_states: int = 3
    # ns between a preamble's input steps, and the setup/hold search's reach: the internal
    # settling time (longer in a flip-flop whose data path holds a delay element)
    step: float = 0.6

    @classmethod
    def from_toml(cls, d: dict, where: str) -> "Grid":
        g = cls(*(tuple(float(x) for x in d.get(k, getattr(cls, k))) for k in ("slew", "load", "cons")),
                int(d.get("arc_states", cls.arc_states)), float(d.get("step", cls.step)))
        if not 1 <= g.arc_states <= 3:
            raise ValueError(f"{where}: [char] arc_states = {g.arc_states} must be 1, 2 or 3")
        for k, full, must in (("slew", SLEW_INDEX, DATASHEET_SLEW), ("load", LOAD_INDEX, DATASHEET_LOAD),
                              ("cons", CONSTRAINT_INDEX, None)):
            v = getattr(g, k)
            if (not set(v) <= set(full) or list(v) != sorted(set(v)) or v[0] != full[0]
                    or v[-1] != full[-1] or (must is not None and must not in v)):
                raise ValueError(f"{where}: [char] {k} = {list(v)} must be an ascending subset of "
                                 f"{full} with its first and last point" + (f" and {must}" if must else ""))
        return g

    @property
    def is_default(self) -> bool:
        return self == Grid()


DEFAULT_GRID = Grid()
# The kit's four constraint indices (CONSTRAINT_4x4), for reading its tables
KIT_CONSTRAINT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]
