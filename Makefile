# ----------------------------------------------------------------------------
# Makefile   build, benches and checks of backuprailgauge
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC   := build/logic
VENV    := build/venv
GDS     := build/gds
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all logic venv layout plots tables demo crossings terms test unit signoff pending clean

all: logic layout

# ---- conversion control -------------------------------------------------------
logic: $(LOGIC)/ctrl.spice

$(LOGIC)/ctrl_synth.v $(LOGIC)/ctrl_synth.json: rtl/ctrl.sv logic/synth.tcl
	mkdir -p $(LOGIC)
	LOGIC_OUT=$(LOGIC) TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c logic/synth.tcl

$(LOGIC)/ctrl.spice: $(LOGIC)/ctrl_synth.json logic/netlist_spice.py
	$(PYTHON) logic/netlist_spice.py $< $@

# ---- layout ---------------------------------------------------------------------
venv: $(VENV)/.stamp

$(VENV)/.stamp:
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install gdstk==1.0.2
	touch $@

# Every cell that layout/core.py knows, redrawn on every call (under a second)
# so that a patched script is never taken as up to date
layout: $(VENV)/.stamp
	$(VENV)/bin/python layout/core.py $(GDS)

plots: layout
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/plots

# ---- sizing tables (committed, slow) -------------------------------------------
tables:
	$(PYTHON) sizing/gmid.py

# ---- demonstration --------------------------------------------------------------
demo: logic
	signoff sim signoff/backuprailgauge.toml whole --corner tt --samples 0

# ---- crossings (outside CI) ---------------------------------------------------
# Each block's shortest bench at every corner of signoff/outside/crossings.toml,
# one bench at a time. A bench that fails a row is recorded, not stopped on.
CROSSING_BENCHES := vref tc loop buffer startup latch offset kick codes

crossings: logic layout
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    echo "== signoff sim signoff/outside/crossings.toml $$bench --samples 0"; \
	    signoff sim signoff/outside/crossings.toml $$bench --samples 0 > build/crossings/$$bench.log 2>&1; \
	    echo "exit status $$?" >> build/crossings/$$bench.log; \
	done
	$(PYTHON) signoff/outside/table.py build/crossings

# Drift terms of the ladder top (tail, ladder current, pair gm) on the schematic
terms: logic layout
	signoff sim signoff/outside/terms.toml terms --corner tt,ss_cold,ff_hot --schematic

# ---- checks ---------------------------------------------------------------------
test: unit signoff pending

unit: logic layout
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
