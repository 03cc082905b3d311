# ratiophase build
SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := build
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
COSIM := $(BUILD)/cosim/phase_ctrl_cosim.so

.PHONY: all netlist cosim logic-power test signoff clean
.SECONDARY:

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

# co-simulated controller
cosim: $(COSIM)

$(BUILD)/cosim/phase_ctrl_cosim.so: rtl/phase_ctrl_cosim.v rtl/phase_ctrl.sv
	@mkdir -p $(@D)
	cd $(@D) && rm -rf phase_ctrl_cosim_obj_dir && ngspice -b vlnggen -- --top-module phase_ctrl_cosim \
		$(ROOT)/rtl/phase_ctrl_cosim.v $(ROOT)/rtl/phase_ctrl.sv > phase_ctrl_cosim.log 2>&1
	@test -f $@ || { tail -20 $(@D)/phase_ctrl_cosim.log; exit 1; }

# logic power estimates at each corner's Liberty, added to the power figure
STDLIB := $(KIT)/libs.ref/sg13g2_stdcell/lib
LIBERTY_tt := $(STDLIB)/sg13g2_stdcell_typ_1p20V_25C.lib
LIBERTY_slow := $(STDLIB)/sg13g2_stdcell_slow_1p08V_125C.lib
LIBERTY_fast := $(STDLIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

logic-power: $(BUILD)/logic/power_tt.json $(BUILD)/logic/power_slow.json $(BUILD)/logic/power_fast.json

$(BUILD)/logic/phase_ctrl_%.v: rtl/phase_ctrl.sv flow/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY_$*) NETLIST=$@ yosys -q -l $(@D)/synth_$*.log -c flow/synth.tcl > /dev/null

$(BUILD)/logic/power_%.json: $(BUILD)/logic/phase_ctrl_%.v flow/power.tcl
	LIBERTY=$(LIBERTY_$*) NETLIST=$< POWER_JSON=$@ sta -no_init -exit flow/power.tcl > $(@D)/power_$*.log 2>&1
	@grep -q '"Total"' $@ || { cat $(@D)/power_$*.log; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ratiophase.toml

clean:
	rm -rf $(BUILD)
