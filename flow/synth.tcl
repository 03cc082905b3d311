# phase_ctrl mapped to the kit's standard cells, for its power estimate
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

read_slang rtl/phase_ctrl.sv
synth -top phase_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
