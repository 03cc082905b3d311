# ratiophase build
SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := build
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
LIBERTY_TT := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
COSIM := $(BUILD)/cosim/phase_ctrl_cosim.so $(BUILD)/cosim/code_source.so

.PHONY: all netlist cosim logic-power test signoff clean

all: netlist cosim logic-power

netlist: $(NETLISTS)

# xschem exits 0 even when the kit symbols are not found, so the
# netlist is searched for its 'IS MISSING' marker
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-n -s -q -x -o $(ROOT)/$(@D) $< > $(@D)/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# co-simulated logic: the IP's controller and the testbenches' code source
cosim: $(COSIM)

$(BUILD)/cosim/phase_ctrl_cosim.so: rtl/phase_ctrl_cosim.v rtl/phase_ctrl.sv
	@mkdir -p $(@D)
	cd $(@D) && rm -rf phase_ctrl_cosim_obj_dir && ngspice -b vlnggen -- --top-module phase_ctrl_cosim \
		$(ROOT)/rtl/phase_ctrl_cosim.v $(ROOT)/rtl/phase_ctrl.sv > phase_ctrl_cosim.log 2>&1
	@test -f $@ || { tail -20 $(@D)/phase_ctrl_cosim.log; exit 1; }

$(BUILD)/cosim/code_source.so: tb/code_source.v
	@mkdir -p $(@D)
	cd $(@D) && rm -rf code_source_obj_dir && ngspice -b vlnggen $(ROOT)/tb/code_source.v > code_source.log 2>&1
	@test -f $@ || { tail -20 $(@D)/code_source.log; exit 1; }

# logic power estimate at the typical corner, added to the power row
logic-power: $(BUILD)/logic/power_tt.json

$(BUILD)/logic/phase_ctrl_tt.v: rtl/phase_ctrl.sv flow/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY_TT) NETLIST=$@ yosys -q -l $(@D)/synth_tt.log -c flow/synth.tcl > /dev/null

$(BUILD)/logic/power_tt.json: $(BUILD)/logic/phase_ctrl_tt.v flow/power.tcl
	LIBERTY=$(LIBERTY_TT) NETLIST=$< POWER_JSON=$@ sta -no_init -exit flow/power.tcl > $(@D)/power_tt.log 2>&1
	@grep -q '"Total"' $@ || { cat $(@D)/power_tt.log; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ratiophase.toml

clean:
	rm -rf $(BUILD)
