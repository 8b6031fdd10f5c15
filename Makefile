# secells: soft-error-tolerant standard cells for IHP SG13G2.
#   make            install what is needed, then build every cell and view
#   make test       install what is needed, then run every check (pytest)
#   make grade LAB=N [SUBMISSION=file]
PYTHON ?= python3
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup build gds dist test calibrate grade release clean

all: build

setup: build/.setup-done

build/.setup-done: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@for t in magic netgen ngspice iverilog verilator openroad sta klayout; do \
	  command -v $$t >/dev/null || { echo "missing tool on PATH: $$t"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no IHP kit at $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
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

# refuses, naming the rows, while the figures list (targets.toml, reports/figures.md) has a row not met
release: setup
	$(PYTHON) -m secells.flow.release $(VERSION)

grade: setup
	$(PYTHON) -m secells.course.grade --lab $(LAB) $(if $(SUBMISSION),--submission $(SUBMISSION))

clean:
	rm -rf build
