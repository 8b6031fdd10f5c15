"""Characterization settings: the kit's table indices, criteria and time steps.

Part of every cache key (SETTINGS): a change here re-characterizes every cell."""
from __future__ import annotations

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
GLITCH = 0.10           # fraction of VDD an output may move when it must hold
BISECT_STEPS = 8
TSTEP = "5p"            # arcs with fast edges; slower points use 10/25 ps
CONS_TSTEP = 0.02       # ns, constraint/pulse-width runs (crossing times, not slews)
DRIVERS = (1, 2, 4, 8)  # kit inverter strengths used as input drivers
SETTINGS_VERSION = 10   # bump to invalidate caches when the method changes (part of the key)

SETTINGS = dict(slew=SLEW_INDEX, load=LOAD_INDEX, cons=CONSTRAINT_INDEX, pushout=PUSHOUT,
                glitch=GLITCH, bisect=BISECT_STEPS, tstep=TSTEP, cons_tstep=CONS_TSTEP, drivers=DRIVERS,
                version=SETTINGS_VERSION)

CHAR_DIR = BUILD / "char"          # caches and ngspice run folders
PINCAP_SLEW = 0.0966    # ns, input edge used to integrate the pin charge (over the edge only)
PINCAP_END_LEVEL = 0.98   # the input transition ends at 98 % of its swing (the driver's tail is slow)
PINCAP_LOAD = 0.0648    # pF on the outputs while the pin charge is integrated

# The datasheet and Verilog specify point: SLEW_INDEX[2] = 0.174 ns, LOAD_INDEX[2] = 0.039 pF
DATASHEET_SLEW_I, DATASHEET_LOAD_I = 2, 2
# The kit's four constraint indices (CONSTRAINT_4x4), for reading its tables
KIT_CONSTRAINT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]
