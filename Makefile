# ----------------------------------------------------------------------------
# Makefile: build and check the escrow-hold track-and-hold
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/escrow_hold.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := hold_core gate_driver buffer_ota bias test_mux boost_ref
NETLISTS := $(CELLS:%=build/netlist/%.spice)
TESTS    := $(sort $(wildcard tests/*.test))

.PHONY: all netlist rtl test unit signoff pending accuracy recorded crossings sensitivity clean
.DELETE_ON_ERROR:

# ---------------------------------------------------------------- main job

all: netlist rtl layout
	signoff sim $(CONFIG) sampling --corner typical --out build/signoff/main

# ---------------------------------------------------------------- build

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $<

# ---------------------------------------------------------------- sequencer

.PHONY: sequencer

sequencer:
	tclsh scripts/sequencer.tcl

# ---------------------------------------------------------------- layout

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/layout/hold_core.gds build/netlist/hold_core.spice

build/layout/hold_core.gds: layout/hold_core.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/hold_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-png: layout
	PDK_ROOT=$(PDK_ROOT) tclsh layout/hold_core_png.tcl

# ---------------------------------------------------------------- plots

.PHONY: plots

# datasheet plots in doc/plots, from their own runs in build/plots
plots: netlist layout
	PDK_ROOT=$(PDK_ROOT) tclsh scripts/plots.tcl

# ---------------------------------------------------------------- flow

.PHONY: flow

flow:
	tclsh flow/flow.tcl

# ---------------------------------------------------------------- checks

# Every suite runs even when one fails, then every configuration is signed
# off, and the pending list is printed last.
test: netlist rtl
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	@passed=0; failed=0; \
	for suite in $(TESTS); do \
	  echo "== $$suite"; \
	  if tclsh $$suite; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "suites: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

signoff: netlist rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# R8: the typical pedestal again at reltol 1e-6
accuracy: netlist rtl
	tclsh scripts/accuracy.tcl

# runs kept out of CI, whose results are recorded in the design review and
# the datasheet
recorded: netlist rtl
	@for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) mux_unpowered --corner $$corner -j 1 --out build/signoff/mux_$$corner || exit 1; \
	done
	@for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) power_sequence --corner $$corner --samples 0 -j 1 \
	    --out build/signoff/power_sequence_$$corner || exit 1; \
	done
	@for corner in typical fast_hot; do \
	  signoff sim $(CONFIG) noise --corner $$corner --samples 0 -j 1 --out build/signoff/noise_$$corner || exit 1; \
	done

# ---------------------------------------------------------------- crossings

# The pedestal runs at every crossing, with mismatch at the two largest 0.9 V
# steps, and each block's shortest other bench at the four largest. A failed
# run fails the target only once the summary is written, because a missed
# row is a result to keep.
CROSSING_CONFIG   := benches/crossings.toml
CROSSING_DIR      := build/crossings
CROSSING_TOOL     := tclsh scripts/crossings.tcl
CROSSING_BENCHES  := stability startup boost long_track
CROSSING_JOBS     := 4
CROSSING_MISMATCH := 2
CROSSING_WORST    := 4
CROSSING_SAMPLES  := 10
# CROSSING_ONLY=NAME,NAME runs just those crossings, to try the target quickly
CROSSING_ONLY     :=

crossings: netlist rtl layout
	@rm -rf $(CROSSING_DIR); mkdir -p $(CROSSING_DIR)
	@set -o pipefail; failed=""; \
	crossing_run() { \
	  out=$$1; shift; \
	  signoff sim $(CROSSING_CONFIG) "$$@" -j $(CROSSING_JOBS) --out $(CROSSING_DIR)/$$out 2>&1 \
	    | tee $(CROSSING_DIR)/$$out.log || failed="$$failed $$out"; \
	}; \
	corners=$$($(CROSSING_TOOL) corners $(CROSSING_CONFIG) "$(CROSSING_ONLY)") || exit 1; \
	crossing_run pedestal pedestal --corner $$corners --samples 0; \
	picked=$$($(CROSSING_TOOL) pick $(CROSSING_DIR)/pedestal $$corners $(CROSSING_MISMATCH)) || exit 1; \
	for corner in $$picked; do \
	  crossing_run mismatch_$$corner pedestal --corner $$corner --samples $(CROSSING_SAMPLES); \
	done; \
	picked=$$($(CROSSING_TOOL) pick $(CROSSING_DIR)/pedestal $$corners $(CROSSING_WORST)) || exit 1; \
	for bench in $(CROSSING_BENCHES); do \
	  crossing_run $$bench $$bench --corner $${picked// /,} --samples 0; \
	done; \
	$(CROSSING_TOOL) summary $(CROSSING_DIR) $(CROSSING_CONFIG) $$corners $(CROSSING_MISMATCH) \
	  $(CROSSING_WORST) $(CROSSING_SAMPLES) "$(CROSSING_BENCHES)" > $(CROSSING_DIR)/summary.txt \
	  || failed="$$failed summary"; \
	if [ -n "$$failed" ]; then \
	  echo "" >> $(CROSSING_DIR)/summary.txt; \
	  echo "Failed:$$failed" >> $(CROSSING_DIR)/summary.txt; \
	fi; \
	echo "== $(CROSSING_DIR)/summary.txt"; cat $(CROSSING_DIR)/summary.txt; \
	[ -z "$$failed" ]

# ---------------------------------------------------------------- sensitivity

# DVDD slope and cap-corner spread of the 0.9 V step, outside CI
SENSITIVITY := tt_dvdd_1v62,tt_dvdd_1v98,ss_cold_dvdd_1v62,ss_cold_dvdd_1v98,tt_passives_low,tt_passives_high

sensitivity: netlist rtl layout
	signoff sim benches/sensitivity.toml pedestal --corner $(SENSITIVITY) --samples 0 -j 6 \
	  --out build/sensitivity

clean:
	rm -rf build
