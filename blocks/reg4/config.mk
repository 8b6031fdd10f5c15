# reg4: a four-bit register of sec_wpff10_1, clock-muxed and clock-gated (issue 15).
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/blocks/reg4/config.mk WORK_HOME=<repo>/build/reg4/orfs
# Our library is taken as users take it: the files `make dist` writes, unchanged
# (SECELLS_DIST, default <repo>/build/dist/secells).
REG4_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
COMMON_DIR   := $(abspath $(REG4_DIR)/../common)
SECELLS_DIST ?= $(abspath $(REG4_DIR)/../../build/dist/secells)

export DESIGN_NAME     = reg4
export DESIGN_NICKNAME = reg4
export PLATFORM        = ihp-sg13g2

# SECELLS_BLACKBOXES_V: black boxes (pins only) for our cells the dist's Liberty lacks, written by
# secells.flow.reg4; empty once every cell the design uses has a Liberty view
export VERILOG_FILES = $(REG4_DIR)/reg4.v $(SECELLS_BLACKBOXES_V)
export SDC_FILE      = $(REG4_DIR)/constraint.sdc

# our views, as they ship
export ADDITIONAL_LEFS      = $(SECELLS_DIST)/lef/secells.lef
export ADDITIONAL_GDS       = $(SECELLS_DIST)/gds/secells.gds
export ADDITIONAL_TYP_LIBS  = $(SECELLS_DIST)/lib/secells_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(SECELLS_DIST)/lib/secells_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(SECELLS_DIST)/lib/secells_fast_1p32V_m40C.lib
export CDL_FILES            = $(SECELLS_DIST)/cdl/secells.cdl

# our cells only where the design names them: Yosys/ABC and the resizer use kit cells for the rest
export DONT_USE_CELLS += sec_*

# the two copies of the next-state function stay separate modules through synthesis
export SYNTH_KEEP_MODULES = reg4_next

# the tech LEF's routing grid (Metal2 pitch 0.48), not the platform's make_tracks.tcl
export MAKE_TRACKS = $(REG4_DIR)/make_tracks.tcl

# a small die: 126 sites x 16 rows of core (60.48 x 60.48 um), a ring-less power grid
export DIE_AREA  = 0 0 70.08 68.04
export CORE_AREA = 4.80 3.78 65.28 64.26
export PDN_TCL   = $(REG4_DIR)/pdn.tcl

export PLACE_DENSITY = 0.55
# no metal fill: DRC is run with --no_density
export USE_FILL = 0
# our double-height flip-flops on rows whose rails match (blocks/common/place_double_height.tcl)
export PRE_DETAIL_PLACE_TCL = $(COMMON_DIR)/place_double_height.tcl
# the power grid's via stacks off cells with their own Metal2/Metal3 on the rails (blocks/common/pdn_clear.tcl)
export PRE_DETAIL_ROUTE_TCL = $(COMMON_DIR)/pdn_clear.tcl
