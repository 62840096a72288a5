# ----------------------------------------------------------------------------
# Makefile   build, benches and checks of backuprailgauge
# ----------------------------------------------------------------------------
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
READY      := $(VENV)/.ready
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC      := build/logic
GDS        := build/gds
SIM        := signoff sim signoff/backuprailgauge.toml

export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# The benches' post scripts and the model bench call plain python3, which must
# be the venv's so that they import what it holds.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv logic logic-routed flow layout plots datasheet-runs curves tables demo quick crossings grid terms codes5 \
        test unit signoff pending clean

all: logic layout

# ---- python environment ---------------------------------------------------------
# The system python3 with its own packages, and from PyPI what the project
# imports on top. numpy is fetched only where the system has none.
PACKAGES := pytest==9.2.0 gdstk==1.0.2
NUMPY    := numpy==2.2.4
PIP      := $(PYTHON) -m pip install --quiet --disable-pip-version-check

venv: $(READY)

$(READY):
	@test -x /usr/bin/python3 || { echo "make: /usr/bin/python3 is missing, install the Debian package python3"; exit 1; }
	@/usr/bin/python3 -c "import ensurepip, venv" 2>/dev/null || \
	    { echo "make: /usr/bin/python3 cannot make a venv, install the Debian package python3-venv"; exit 1; }
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PIP) $(PACKAGES)
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PIP) $(NUMPY)
	touch $@

# ---- conversion control -------------------------------------------------------
# The synthesised netlist serves the logic bench, the routed one the codes
# bench, and the routed one with its cells extracted from the kit's layouts and
# its wiring the whole bench.
logic: $(LOGIC)/ctrl.spice $(LOGIC)/ctrl_routed.spice $(LOGIC)/ctrl_drawn.spice

# The control's Icarus benches on the routed netlist that the flow writes (outside CI)
logic-routed: $(READY)
	@test -f $(LOGIC)/ctrl_routed.v || { echo "make: $(LOGIC)/ctrl_routed.v is missing, the flow writes it"; exit 1; }
	$(PYTHON) logic/run_bench.py --design routed=$(LOGIC)/ctrl_routed.v

# Stock OpenROAD flow of ctrl into build/flow (CI runs it as the bench flow)
flow: $(READY)
	$(PYTHON) logic/flow.py

$(LOGIC)/ctrl_synth.v $(LOGIC)/ctrl_synth.json: rtl/ctrl.sv logic/synth.tcl
	mkdir -p $(LOGIC)
	LOGIC_OUT=$(LOGIC) TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c logic/synth.tcl

$(LOGIC)/ctrl.spice: $(LOGIC)/ctrl_synth.json logic/netlist_spice.py | $(READY)
	$(PYTHON) logic/netlist_spice.py $< $@

# The flow into build/flow through its final GDS and DEF (about 90 CPU-seconds),
# which writes the SPEF beside the netlist
$(LOGIC)/ctrl_routed.v: rtl/ctrl.sv logic/flow.py $(wildcard logic/flow/*) | $(READY)
	mkdir -p $(LOGIC)
	$(PYTHON) logic/flow.py --routed $@

$(LOGIC)/ctrl_routed.spef: $(LOGIC)/ctrl_routed.v
	@test -f $@ || { echo "make: $@ is missing, the flow writes it with $<"; exit 1; }

$(LOGIC)/ctrl_routed.json: $(LOGIC)/ctrl_routed.v logic/routed.tcl
	LOGIC_OUT=$(LOGIC) TMPDIR=/tmp yosys -q -l $(LOGIC)/routed.log -c logic/routed.tcl

# Ports in the synthesised netlist's order, which the top level follows
$(LOGIC)/ctrl_routed.spice: $(LOGIC)/ctrl_routed.json $(LOGIC)/ctrl.spice logic/netlist_spice.py | $(READY)
	$(PYTHON) logic/netlist_spice.py $< $@ --ports-like $(LOGIC)/ctrl.spice --clock clk

# Each kit cell extracted by Magic from the kit's layout (a few seconds)
$(LOGIC)/ctrl_drawn.spice: $(LOGIC)/ctrl_routed.spice $(LOGIC)/ctrl_routed.json $(LOGIC)/ctrl_routed.spef \
                           logic/extract_cells.py | $(READY)
	$(PYTHON) logic/extract_cells.py $(LOGIC)/ctrl_routed.spice $(LOGIC)/ctrl_routed.json $(LOGIC)/ctrl_routed.spef $@

# ---- layout ---------------------------------------------------------------------
# Every cell that layout/core.py knows, redrawn on every call (under a second)
# so that a patched script is never taken as up to date
layout: $(READY)
	$(PYTHON) layout/core.py $(GDS)

plots: layout
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/plots

# ---- datasheet curves (outside CI) ---------------------------------------------
# The runs that doc/plots/curves.py reads, one target each so that make -j runs
# them side by side. Core extracted, as in CI.
PLOTENV := build/plotenv
SHEET_RUNS := sheet-tc sheet-whole sheet-codes sheet-startup sheet-model
.PHONY: $(SHEET_RUNS)

datasheet-runs: $(SHEET_RUNS)

sheet-tc: logic layout
	$(SIM) tc --corner tt,ss_cold,ff_hot
sheet-whole: logic layout
	$(SIM) whole --corner tt
sheet-codes: logic layout
	$(SIM) codes --corner tt
sheet-startup: logic layout
	$(SIM) startup --corner tt
sheet-model: logic layout
	$(SIM) model --corner tt

$(PLOTENV)/.stamp:
	/usr/bin/python3 -m venv --system-site-packages $(PLOTENV)
	$(PLOTENV)/bin/pip install matplotlib==3.10.8
	touch $@

curves: $(PLOTENV)/.stamp
	$(PLOTENV)/bin/python doc/plots/curves.py

# ---- sizing tables (committed, slow) -------------------------------------------
tables: $(READY)
	$(PYTHON) sizing/gmid.py

# ---- demonstration and daily work -------------------------------------------
# The whole-converter bench at tt, three conversions from sleep (about 21 CPU-minutes)
demo: logic layout
	$(SIM) whole --corner tt --samples 0

# Unit tests, then the buffer's wake at tt (about 1.5 CPU-minutes)
quick: unit
	$(SIM) buffer --corner tt --out build/quick

# ---- crossings (outside CI) ---------------------------------------------------
# Each block's shortest bench at the crossing corners of
# signoff/outside/crossings.toml, one bench at a time. The skewed corners serve
# the comparator benches alone, and offset draws its two mismatch samples. A
# bench that fails a row is recorded, not stopped on.
CROSS_SUPPLY  := x_ss_cold_hv,x_ff_hot_lv,x_ss_cold_rclow,x_ff_hot_rchigh
CROSS_SKEW    := x_sf_cold,x_sf_hot,x_fs_cold,x_fs_hot
CROSS_BLOCKS  := vref tc loop buffer startup
CROSS_BANK    := latch offset kick codes

crossings: logic layout
	mkdir -p build/crossings
	@for bench in $(CROSS_BLOCKS) $(CROSS_BANK); do \
	    corners=$(CROSS_SUPPLY); \
	    samples=0; \
	    case " $(CROSS_BANK) " in *" $$bench "*) corners=$(CROSS_SUPPLY),$(CROSS_SKEW);; esac; \
	    case $$bench in offset) samples=2;; esac; \
	    echo "== signoff sim signoff/outside/crossings.toml $$bench --corner $$corners --samples $$samples"; \
	    signoff sim signoff/outside/crossings.toml $$bench --corner $$corners --samples $$samples \
	        > build/crossings/$$bench.log 2>&1; \
	    echo "exit status $$?" >> build/crossings/$$bench.log; \
	done
	$(PYTHON) signoff/outside/table.py build/crossings

# ---- corner grid (outside CI) -------------------------------------------------
# The forty corners of signoff/outside/grid.toml for the start-up from 0 V and
# after a supply dropout, the core loop, the buffer's wake and the latch
# decisions, one bench at a time. tc sweeps supply and temperature itself, so it
# runs at the ten process and R-and-C pairs alone.
GRID_FILE    := signoff/outside/grid.toml
GRID_CORNERS  = $(shell $(PYTHON) -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('$(GRID_FILE)', 'rb'))['corner']))")
GRID_TC       = $(shell $(PYTHON) -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('$(GRID_FILE)', 'rb'))['corner'] if c['name'].endswith(('_lv_cold_rclow', '_lv_cold_rchigh'))))")
GRID_BENCHES := startup dropout loop buffer latch tc

grid: logic layout
	mkdir -p build/grid
	@for bench in $(GRID_BENCHES); do \
	    corners=$(GRID_CORNERS); \
	    case $$bench in tc) corners=$(GRID_TC);; esac; \
	    echo "== signoff sim $(GRID_FILE) $$bench --corner $$corners"; \
	    signoff sim $(GRID_FILE) $$bench --corner $$corners > build/grid/$$bench.log 2>&1; \
	    echo "exit status $$?" >> build/grid/$$bench.log; \
	done
	$(PYTHON) signoff/outside/table.py build/grid $(GRID_BENCHES)

# Code centres with the whole bank under mismatch, five samples at typical
codes5: logic layout
	signoff sim signoff/backuprailgauge.toml codes --corner tt --samples 5

# Drift terms of the ladder top (tail, ladder current, pair gm) on the schematic
terms: logic layout
	signoff sim signoff/outside/terms.toml terms --corner tt,ss_cold,ff_hot --schematic

# ---- checks ---------------------------------------------------------------------
# The unit tests first, so that their closing line is not lost among the
# sign-off logs; signoff/pending is printed whatever the verdicts.
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

unit: logic layout
	$(PYTHON) -m pytest -q tests

# Every configuration side by side, each log printed whole once all have ended
signoff: logic layout
	mkdir -p build/runs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/runs/$$name.log; \
	    [ "$$(cat build/runs/$$name.status)" = 0 ] || failed=1; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
