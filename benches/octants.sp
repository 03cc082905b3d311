ratiophase octants: codes 0, 32, 64, ..., 480 and back to 0, one update each
.include benches/include/whole_circuit.sp

* 3.472 GHz clock at the 300 mV differential minimum, 100 ohm per side
* The phase reader's grid starts at the middle of the first rising edge, 1.025 ns.
vckp ckp_source 0 pulse(0.525 0.675 1n 50p 50p 94p 288p)
vckn ckn_source 0 pulse(0.675 0.525 1n 50p 50p 94p 288p)
rckp ckp_source ckp 100
rckn ckn_source ckn 100

vmode1 mode1 0 0
vmode0 mode0 0 {vdd}
xdut vdd vddd 0 ckp ckn code8 code7 code6 code5 code4 code3 code2 code1 code0 rstn trim1 trim0 upd outp outn
+ ratiophase

.tran 2p 190n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
