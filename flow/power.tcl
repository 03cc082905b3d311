# OpenSTA power of the mapped phase_ctrl on CLK434, with the code changing
# once every update (four carrier cycles)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design phase_ctrl

create_clock -name clk434 -period 2.304 [get_ports clk]
set_power_activity -input -activity 0.125
set_power_activity -input_ports rst_n -activity 0

report_power -format json > $::env(POWER_JSON)
