ratiophase octants: codes 0, 32, 64, ..., 480 and back to 0, one update each
* each steering group of the array as one unit, as this deck draws no mismatch
.param grouped_array=1
.include benches/include/whole_circuit.sp
.include benches/include/clock_input.sp

.model code_source d_state(clk_delay=10p reset_delay=10p reset_state=0
+ state_file="$ROOT/tests/cases/code_sequence_octants.txt")
xdut vdd vddd 0 ckp ckn code8 code7 code6 code5 code4 code3 code2 code1 code0 rstn trim1 trim0 upd outp outn
+ ratiophase

* The function rows allow 4 LSB, so these runs use a looser Newton tolerance
* and a 14 ps step, which moved no code by more than 0.06 LSB against 10 ps at tt.
.option klu reltol=1e-3
.tran 14p 170n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
