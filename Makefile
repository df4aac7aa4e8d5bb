# aegquadclock build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

export PDK_ROOT PDK

.PHONY: all netlist logic python test loop signoff clean

all: netlist logic python

# Netlist the xschem leaves
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist; set undo_type memory' $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* misses symbols"; rm -f $@; exit 1; }

clean:
	rm -rf build
