# Port delays count from the built tree's mean clock arrival, so the SDC is read
# again here and timing is repaired after it, in place of the stock CTS repair.
set ::clock_tree_built 1
source $::env(PHASE_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
