ratiophase top: reset, start, code 96 for two updates, then 352 for three
.include benches/include/whole_circuit.sp

* 3.472 GHz clock at the 300 mV differential minimum, 100 ohm per side
* The phase reader's grid starts at the middle of the first rising edge, 1.025 ns.
vckp ckp_source 0 pulse(0.525 0.675 1n 50p 50p 94p 288p)
vckn ckn_source 0 pulse(0.675 0.525 1n 50p 50p 94p 288p)
rckp ckp_source ckp 100
rckn ckn_source ckn 100

vmode1 mode1 0 0
vmode0 mode0 0 0
xdut vdd vddd 0 ckp ckn code8 code7 code6 code5 code4 code3 code2 code1 code0 rstn trim1 trim0 upd outp outn
+ ratiophase

.tran 2p 62n

.control
run
meas tran idd avg i(vdd) from=20n to=60n
meas tran iddd avg i(vddd) from=20n to=60n
meas tran supply avg v(vdd) from=20n to=60n
let circuit_power_mw = -(idd + iddd) * supply * 1e3
echo "circuit_power_mw = $&circuit_power_mw"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
