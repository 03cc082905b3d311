# ratiophase build
SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 0 even when the kit symbols are not found, so the
# netlist is searched for its 'IS MISSING' marker
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-n -s -q -x -o $(ROOT)/$(@D) $< > $(@D)/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
