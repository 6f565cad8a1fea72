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

.PHONY: all netlist rtl test unit signoff pending accuracy recorded crossings clean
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
	@for corner in typical fast_hot; do \
	  signoff sim $(CONFIG) noise --corner $$corner --samples 0 -j 1 --out build/signoff/noise_$$corner || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI, CROSSING_JOBS at a time; the row lines are collected in
# build/crossings/rows.txt
CROSSINGS := ss_cold_dvdd_high ff_hot_dvdd_low ss_cold_passives_low ff_hot_passives_high \
             ss_cold_dvdd_high_passives_low ff_hot_dvdd_low_passives_high \
             tt_dvdd_high_avdd_low tt_dvdd_low_avdd_high
CROSSING_BENCHES := pedestal stability startup boost
CROSSING_JOBS    := 4

crossings: netlist rtl layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; \
	done | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
	  'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$${0}_$$1 \
	     > build/crossings/$${0}_$$1.log 2>&1; echo $$? > build/crossings/$${0}_$$1.status'
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$${bench}_$$corner.log; \
	    test "$$(cat build/crossings/$${bench}_$$corner.status)" = 0 || { echo "failed: $$log"; status=1; }; \
	    grep -h "^row \|^$$bench " $$log >> build/crossings/rows.txt || status=1; \
	  done; \
	done; \
	cat build/crossings/rows.txt; \
	exit $$status

clean:
	rm -rf build
