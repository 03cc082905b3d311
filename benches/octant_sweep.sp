ratiophase octant_sweep: codes 64 to 128 from the stage-3 ring, each held one update after a lead-in on 64
* every unit of the array on its own, as drawn and extracted
.include build/sim/pi_array.spice
.param grouped_array=0
.include benches/include/whole_circuit.sp

* 868 MHz I and Q, 100 ohm per side, 50 ps edges
* I rises at 1.025 ns in the middle of its edge, which starts the phase reader's grid.
vip ip_source 0 pulse(0.75 1.15 1n 50p 50p 526p 1152p)
vin in_source 0 pulse(1.15 0.75 1n 50p 50p 526p 1152p)
vqp qp_source 0 pulse(0.75 1.15 1.288n 50p 50p 526p 1152p)
vqn qn_source 0 pulse(1.15 0.75 1.288n 50p 50p 526p 1152p)
rip ip_source ip 100
rin in_source in 100
rqp qp_source qp 100
rqn qn_source qn 100

.model code_source d_state(clk_delay=10p reset_delay=10p reset_state=0
+ state_file="$ROOT/tests/cases/code_sequence_octant_sweep.txt")
xdut vdd vddd 0 ip in qp qn code8 code7 code6 code5 code4 code3 code2 code1 code0 rstn trim1 trim0 upd outp outn
+ ratiophase_ring

* defined ring start
.ic v(xdut.p0)={vdd} v(xdut.p180)={vdd-0.3} v(xdut.p45)={vdd} v(xdut.p225)={vdd-0.3}
.ic v(xdut.p90)={vdd} v(xdut.p270)={vdd-0.3} v(xdut.p135)={vdd} v(xdut.p315)={vdd-0.3}

* A 14 ps step with reltol 1e-3 reads every DNL step within 0.02 LSB of a 5 ps step
* with reltol 1e-4 at tt (DNL deck), with the crossings read from cubics, in less
* than half the CPU time.
* Code 64 is held for three updates, so the output has started before it is read.
* The sequence is 53 updates longer than the DNL deck's, so the run is 53 times
* 9.216 ns longer than its 142 ns and ends after the hold of 128 with the same margin.
.option klu reltol=1e-3
.tran 14p 630.5n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
