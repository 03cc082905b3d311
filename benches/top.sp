ratiophase top: reset, code 352 held through start-up, then 180 degree steps both ways between 96 and 352 and between 192 and 448
* each steering group of the array as one unit, as this deck draws no mismatch
.param grouped_array=1
.include benches/include/whole_circuit.sp
.include benches/include/clock_input.sp

.model code_source d_state(clk_delay=10p reset_delay=10p reset_state=0
+ state_file="$ROOT/tests/cases/code_sequence_top.txt")
xdut vdd vddd 0 ckp ckn code8 code7 code6 code5 code4 code3 code2 code1 code0 rstn trim1 trim0 upd outp outn
+ ratiophase

* the function rows allow 4 LSB, so these runs use a looser Newton tolerance
.option klu reltol=1e-3
.tran 10p 154n

.control
run
meas tran idd avg i(vdd) from=40n to=88n
meas tran iddd avg i(vddd) from=40n to=88n
meas tran supply avg v(vdd) from=40n to=88n
let circuit_power_mw = -(idd + iddd) * supply * 1e3
echo "circuit_power_mw = $&circuit_power_mw"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
