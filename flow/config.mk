# phase_ctrl in the kit's stock OpenROAD flow, run by flow/openroad.sh
PHASE_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = phase_ctrl
export PLATFORM = ihp-sg13g2

# The installed flow reads SystemVerilog through its own slang frontend, so the
# RTL goes in as it is, without a Yosys pass of ours ahead of it.
export VERILOG_FILES = $(PHASE_CTRL_FLOW)/../rtl/phase_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# The CTS step unsets SDC_FILE, so its hook finds the SDC under a name of ours.
export SDC_FILE = $(PHASE_CTRL_FLOW)/phase_ctrl.sdc
export PHASE_CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(PHASE_CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PHASE_CTRL_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too, so leaf clusters stay at
# eight sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PHASE_CTRL_FLOW)/post_cts.tcl

# routing and finish
# No decap cells in the fill, as 'signoff help closing' advises for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PHASE_CTRL_FLOW)/fill.tcl
export POST_FINAL_REPORT_TCL = $(PHASE_CTRL_FLOW)/final_checks.tcl
