# secells: soft-error-tolerant standard cells for IHP SG13G2.
#   make            install what is needed, then build every cell and view
#   make test       install what is needed, then run every check (pytest)
#   make bench      legacy vs fast characterization, CPU per cell-corner (reports/bench.md)
#   make grade LAB=N [SUBMISSION=file]
PYTHON ?= python3
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
# OpenROAD-flow-scripts (blocks/reg4 runs through it)
export FLOW_HOME ?= /opt/orfs/flow
# every tool the flow calls (yosys: the block flow's synthesis; bwrap: the graders' sandbox;
# setarch: Magic's RC extraction with address randomization off)
TOOLS := magic setarch netgen ngspice iverilog vvp verilator yosys openroad sta klayout bwrap
# what $(PYTHON_EXE) imports to run the kit's run_drc.py and run_lvs.py
KIT_DECK_MODULES := klayout.db

.PHONY: all setup build gds dist test calibrate bench grade release clean

all: build

setup: build/.setup-done

build/.setup-done: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@command -v bwrap >/dev/null || { apt-get update -qq && apt-get install -y -qq bubblewrap; } \
	  || { echo "missing tool: bwrap (Debian bubblewrap), needed to sandbox submissions"; exit 1; }
	@for t in $(TOOLS); do \
	  command -v $$t >/dev/null || { echo "missing tool on PATH: $$t"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no IHP kit at $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile -a -d $(FLOW_HOME)/platforms/ihp-sg13g2 \
	  || { echo "FLOW_HOME=$(FLOW_HOME): no OpenROAD-flow-scripts with the ihp-sg13g2 platform (blocks/reg4 needs it)"; exit 1; }
	@test -x "$(PYTHON_EXE)" || { echo "PYTHON_EXE=$(PYTHON_EXE): no such Python (runs the kit's run_drc.py/run_lvs.py)"; exit 1; }
	@for m in $(KIT_DECK_MODULES); do \
	  "$(PYTHON_EXE)" -c "import $$m" 2>/dev/null || { echo "$(PYTHON_EXE) cannot import $$m (the kit's DRC/LVS decks need it)"; exit 1; }; done
	@bwrap --ro-bind / / --dev /dev --proc /proc --tmpfs /tmp --unshare-all --die-with-parent true \
	  || { echo "bwrap is installed but cannot make a sandbox here"; exit 1; }
	@touch $@

build: setup
	$(PYTHON) -m secells.flow.build

gds: setup
	$(PYTHON) -m secells.flow.build --gds-only

# the library as users take it (kit layout: lef/ lib/ gds/ cdl/ spice/ verilog/ doc/) under build/dist/
dist: build
	$(PYTHON) -m secells.flow.dist

test: setup
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup tests

# the whole calibration against the kit's Liberty (kit flip-flop included); regenerates the report
calibrate: setup
	SECELLS_FULL_CALIBRATION=1 $(PYTHON) -m pytest -n $(JOBS) --dist loadgroup tests/test_calibration.py
	$(PYTHON) -m secells.char.calibrate

# legacy vs fast characterization of the six cells and sg13g2_dfrbp_1 at one corner: reports/bench.md
bench: setup
	$(PYTHON) -m secells.char.benchmark --corner typ --jobs 4

# refuses, naming the rows, while the figures list (targets.toml, reports/figures.md) has a row not met
release: setup
	$(PYTHON) -m secells.flow.release $(VERSION)

# the grader exits 0 full marks, 1 points lost, 2 not gradable; make itself then exits 0 or 2 and
# names the grader's code ("Error 1" / "Error 2").  Scripts wanting 0/1/2: python3 -m secells.course.grade
grade: setup
	$(PYTHON) -m secells.course.grade --lab $(LAB) $(if $(SUBMISSION),--submission $(SUBMISSION)) $(if $(OUT),--out $(OUT))

clean:
	rm -rf build
