# phase_ctrl constraints for the OpenROAD flow

# port delays from the mean clock arrival at the registers (at_mean_arrival)
source /opt/signoff/sdc.tcl

create_clock -name clk434 -period 2.304 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk434]
set_clock_uncertainty -hold 0.05 [get_clocks clk434]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk434]

# CODE is launched by the code source on UPD, and the code register samples it two
# cycles after UPD rises, so setup has two periods and hold stays on the launch edge.
# Of the 4.6 ns, 3.5 ns go to UPD's way out and the source.
set code [get_ports {code[*]}]
set_input_delay -max 3.5 {*}$outside $code
set_input_delay -min 0.0 {*}$outside $code
set_multicycle_path -setup 2 -from $code
set_multicycle_path -hold 1 -from $code

# rst_n is asynchronous. Its release is bounded to one period from the pin to every
# register without the clock latency, and removal is not checked.
set_input_delay 0.0 -clock clk434 [get_ports rst_n]
set_max_delay 2.304 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs: UPD to the code source, the switch settings to the steering drivers
set_output_delay -max 1.0 {*}$outside [all_outputs]
set_output_delay -min 0.0 {*}$outside [all_outputs]
