ratiophase octants: codes 0, 32, 64, ..., 480 and back to 0, one update each
.include benches/include/whole_circuit.sp

* 3.472 GHz clock at the 300 mV differential minimum, 100 ohm per side
* The phase reader's grid starts at the middle of the first rising edge, 1.025 ns.
vckp ckp_source 0 pulse(0.525 0.675 1n 50p 50p 94p 288p)
vckn ckn_source 0 pulse(0.675 0.525 1n 50p 50p 94p 288p)
rckp ckp_source ckp 100
rckn ckn_source ckn 100

.model code_source d_state(clk_delay=10p reset_delay=10p reset_state=0
+ state_file="$ROOT/tests/cases/code_sequence_octants.txt")
xdut vdd vddd 0 ckp ckn code8 code7 code6 code5 code4 code3 code2 code1 code0 rstn trim1 trim0 upd outp outn
+ ratiophase

* defined divider start
.ic v(xdut.xdiv.s1m)={vdd} v(xdut.xdiv.s1mb)={vdd-0.3} v(xdut.xdiv.s1s)={vdd} v(xdut.xdiv.s1sb)={vdd-0.3}
.ic v(xdut.xdiv.s2ip)={vdd} v(xdut.xdiv.s2in)={vdd-0.3} v(xdut.xdiv.s2q)={vdd} v(xdut.xdiv.s2qb)={vdd-0.3}
.ic v(xdut.p0)={vdd} v(xdut.p180)={vdd-0.3} v(xdut.p45)={vdd} v(xdut.p225)={vdd-0.3}
.ic v(xdut.p90)={vdd} v(xdut.p270)={vdd-0.3} v(xdut.p135)={vdd} v(xdut.p315)={vdd-0.3}

* the function rows allow 4 LSB, so these runs use a looser Newton tolerance
.option reltol=1e-3
.tran 10p 180n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
