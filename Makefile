# aegquadclock build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

export PDK_ROOT PDK

.PHONY: all netlist logic flow python layout extracted test loop crossings iq-samples settling-sweep band-sweep loop-halving plots signoff clean

all: netlist logic python layout extracted

# Netlist the xschem leaves
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist; set undo_type memory' $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* misses symbols"; rm -f $@; exit 1; }

# Draw the quadrature divider, and netlist its blocks for LVS without their estimated wire loads,
# which the extraction replaces. The benches simulate Magic's extraction with its couplings under 0.1 fF
# grounded (python/aegquadclock/extraction.py).
# The layout fault rebuilds with `make layout` alone, so the extraction, which refuses a layout that fails
# LVS, is its own target.
DRAWN := build/gds/quadrature_divider.gds build/drawn/iqdiv.spice build/drawn/div2.spice build/netlist/quadrature_divider.spice
layout: $(DRAWN)

extracted: build/extracted/quadrature_divider_reduced.spice

build/extracted/quadrature_divider.spice: $(DRAWN) signoff/quadrature_divider.toml
	signoff extract signoff/quadrature_divider.toml quadrature_divider

build/extracted/quadrature_divider_reduced.spice: build/extracted/quadrature_divider.spice python/aegquadclock/extraction.py
	PYTHONPATH=python $(PYTHON) -m aegquadclock.extraction $< $@

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $@

build/drawn/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	grep -v ' cparasitic ' $< > $@

# Build the logic for simulation and check it synthesises without latches or loops
LOGIC_SOURCES := $(filter-out rtl/loop_cosim.sv,$(wildcard rtl/*.sv))
LATCH_CELLS := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*
LOGIC_CHECKS := select -assert-none $(LATCH_CELLS); scc -select; select -assert-none %

logic: build/logic/pll_logic.vvp build/logic/loop_cosim.vvp build/logic/pll_logic.json

build/logic/pll_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s pll_logic -o $@ $^

build/logic/loop_cosim.vvp: rtl/loop_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s loop_cosim -o $@ $^

build/logic/pll_logic.json: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	yosys -q -l build/logic/synth.log \
	  -p 'read_slang $^; synth -top pll_logic; check -assert; $(LOGIC_CHECKS); write_json $@' \
	  || { rm -f $@; exit 1; }

# Route the logic through the kit's stock OpenROAD flow
FLOW_REPORTS := build/flow/reports/ihp-sg13g2/pll_logic/base
flow: $(FLOW_REPORTS)/run_time.rpt

$(FLOW_REPORTS)/run_time.rpt: $(LOGIC_SOURCES) $(wildcard flow/*)
	flow/run.sh

# Install the model and measurement package
python:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'

# Run the tests
test:
	$(PYTHON) -m pytest -q

# Run the closed loop at typical
loop: netlist logic
	signoff sim signoff/aegquadclock.toml loop --corner tt

# Run each block's shortest bench at the corner crossings, outside CI
crossings: netlist
	$(PYTHON) benches/crossings.py

# Run the iq bench over more mismatch samples than CI's ten, at one corner, outside CI
# signoff prints the worst sample and how many lie over the limit, and each sample's figures are in
# build/iq-samples/CORNER/spec/values.csv. IQ_AT takes signoff's --at, such as temp=125.
IQ_CORNER ?= slow
IQ_SAMPLES ?= 40
IQ_AT ?=
IQ_OUT ?= build/iq-samples/$(IQ_CORNER)$(if $(IQ_AT),_$(subst =,_,$(IQ_AT)))
iq-samples: netlist extracted
	signoff sim -j $$(nproc) signoff/aegquadclock.toml iq --corner $(IQ_CORNER) --samples $(IQ_SAMPLES) \
	  $(if $(IQ_AT),--at $(IQ_AT)) --out $(IQ_OUT)

# Settle every coarse transition and fine carry on the loaded oscillator, outside CI
# It takes hours, beyond the bench's 30 minutes, so it runs the bench script directly on the header
# and netlists of a finished tuning run (signoff sim signoff/aegquadclock.toml tuning --corner tt)
SWEEP_RUN ?= build/signoff/aegquadclock.sim.tuning/spec/tuning/tt_temp_125.0
SWEEP_DIR = build/sweep/$(notdir $(SWEEP_RUN))
settling-sweep: SHELL := /bin/bash
settling-sweep: .SHELLFLAGS := -o pipefail -c
settling-sweep:
	@test -f $(SWEEP_RUN)/header.spice || { echo "no finished tuning run in $(SWEEP_RUN)"; exit 1; }
	@mkdir -p $(SWEEP_DIR)
	TUNING_SWEEP=1 SIGNOFF_HEADER=$(abspath $(SWEEP_RUN))/header.spice SIGNOFF_NETLIST=$(abspath $(SWEEP_RUN))/cells.spice \
	  SIGNOFF_DIR=$(SWEEP_DIR) SIGNOFF_CORNER=$(notdir $(SWEEP_RUN)) \
	  SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(SWEEP_RUN)/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^\.temp //p' $(SWEEP_RUN)/header.spice) \
	  SPICE_USERINIT_DIR=$(abspath $(SWEEP_RUN)/../../../spice) \
	  $(PYTHON) benches/tuning.py 2>&1 | tee $(SWEEP_DIR).log

# Run every band at both fine ends and every fine carry directly, outside CI, and print each band's miss
# from the sum of its bits, on the header and netlists of a finished tuning run as above
BANDS_DIR = build/bands/$(notdir $(SWEEP_RUN))
band-sweep: SHELL := /bin/bash
band-sweep: .SHELLFLAGS := -o pipefail -c
band-sweep:
	@test -f $(SWEEP_RUN)/header.spice || { echo "no finished tuning run in $(SWEEP_RUN)"; exit 1; }
	@mkdir -p $(BANDS_DIR)
	TUNING_BANDS=1 SIGNOFF_HEADER=$(abspath $(SWEEP_RUN))/header.spice SIGNOFF_NETLIST=$(abspath $(SWEEP_RUN))/cells.spice \
	  SIGNOFF_DIR=$(BANDS_DIR) SIGNOFF_CORNER=$(notdir $(SWEEP_RUN)) \
	  SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(SWEEP_RUN)/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^\.temp //p' $(SWEEP_RUN)/header.spice) \
	  SPICE_USERINIT_DIR=$(abspath $(SWEEP_RUN)/../../../spice) \
	  $(PYTHON) benches/tuning.py 2>&1 | tee $(BANDS_DIR).log

# Run the loop bench at one corner at each time step of the halving study, side by side, outside CI
# The bench script runs directly on the header and netlists of a loop run at that corner
# (signoff sim signoff/aegquadclock.toml loop --corner CORNER). At slow the jitter run is made too.
HALVING_CORNER ?= slow
HALVING_RUN ?= build/signoff/aegquadclock.sim.loop/spec/loop/$(HALVING_CORNER)
HALVING_STEPS ?= 5e-12 2.5e-12
HALVING_FIGURES ?= $(if $(filter slow,$(HALVING_CORNER)),dj_pp_ps,),power_mw,model_error_pct
loop-halving:
	@test -f $(HALVING_RUN)/header.spice || { echo "no loop run at $(HALVING_CORNER) in $(HALVING_RUN)"; exit 1; }
	@mkdir -p build/halving/$(HALVING_CORNER)
	for step in $(HALVING_STEPS); do \
	  mkdir -p build/halving/$(HALVING_CORNER)/$$step; \
	  LOOP_STEP=$$step SIGNOFF_HEADER=$(abspath $(HALVING_RUN))/header.spice \
	    SIGNOFF_NETLIST=$(abspath $(HALVING_RUN))/cells.spice SIGNOFF_DIR=build/halving/$(HALVING_CORNER)/$$step \
	    SIGNOFF_CORNER=$(HALVING_CORNER) \
	    SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(HALVING_RUN)/header.spice) \
	    SIGNOFF_VCC=$$(sed -n 's/^\.param vcc=//p' $(HALVING_RUN)/header.spice) \
	    SPICE_USERINIT_DIR=$(abspath $(HALVING_RUN)/../../../spice) \
	    $(PYTHON) benches/loop.py > build/halving/$(HALVING_CORNER)/$$step.log 2>&1 & \
	done; \
	wait
	PYTHONPATH=python $(PYTHON) -m aegquadclock.halving --figures $(HALVING_FIGURES) \
	  --limits signoff/aegquadclock.limits.toml \
	  $(addprefix build/halving/$(HALVING_CORNER)/,$(addsuffix .log,$(HALVING_STEPS)))

# Draw the datasheet's plots from the logs of a finished signoff run
PLOT_RUNS ?= build/signoff/aegquadclock/spec
PLOTS ?= tuning,lock,phase_noise
plots:
	$(PYTHON) doc/plots/plots.py --runs $(PLOT_RUNS) --only $(PLOTS)

# Run the whole sign-off
signoff: all
	signoff run signoff/aegquadclock.toml

clean:
	rm -rf build
