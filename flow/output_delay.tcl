# earliest and latest arrival at every output of the routed phase_ctrl, at one Liberty
# usage: LIBERTY=... RESULTS=... sta -no_init -exit flow/output_delay.tcl
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design phase_ctrl
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(RESULTS)/6_final.sdc

puts "unit [sta::unit_scale_suffix time]"
foreach delay {min max} {
    foreach end [find_timing_paths -to [all_outputs] -path_delay $delay \
                     -group_path_count 1000 -endpoint_path_count 1] {
        set arrival [get_property [lindex [get_property $end points] end] arrival]
        puts "$delay [get_full_name [get_property $end endpoint]] $arrival"
    }
}
