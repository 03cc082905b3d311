model phases: three mismatched copies of the stage-3 ring, buffers and multiplexers, each loaded by its interpolator

* The deck is run under the mismatch models at one fixed seed, so each copy is
* its own sample.
.param grouped_array=1
.include spice/divider.spice
.include spice/interpolator.spice

.param period=2.304n
.param segment={4*period}
.param tfirst={7*period}

vdd vdd 0 {vdd}

* 868 MHz I and Q, 100 ohm per side, 50 ps edges
vip ip_source 0 pulse(0.75 1.15 1n 50p 50p 526p 1152p)
vin in_source 0 pulse(1.15 0.75 1n 50p 50p 526p 1152p)
vqp qp_source 0 pulse(0.75 1.15 1.288n 50p 50p 526p 1152p)
vqn qn_source 0 pulse(1.15 0.75 1.288n 50p 50p 526p 1152p)

* selects step through the inputs, one segment each, making before they break
* A takes inputs 0, 2, 4, 6 and B takes 1, 3, 5, 7. The first segment lasts seven
* periods, until the ring's coupling capacitors settle. In three-period segments a
* rail still moved by 7 to 27 ps between the last two periods, so the later ones
* last four, which read every input within 0.3 ps of five-period segments at tt.
.param overlap=100p
vs0 s0 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+50p} 0)
vs2 s2 0 pwl(0 0 {tfirst-overlap} 0 {tfirst-overlap+50p} {vdd} {tfirst+segment} {vdd} {tfirst+segment+50p} 0)
vs4 s4 0 pwl(0 0 {tfirst+segment-overlap} 0 {tfirst+segment-overlap+50p} {vdd}
+ {tfirst+2*segment} {vdd} {tfirst+2*segment+50p} 0)
vs6 s6 0 pwl(0 0 {tfirst+2*segment-overlap} 0 {tfirst+2*segment-overlap+50p} {vdd})
vlow low 0 0
vhigh high 0 {vdd}

.subckt phase_chain vdd ip_source in_source qp_source qn_source s0 s2 s4 s6 low high rap ran rbp rbn p0 p180
rip ip_source ip 100
rin in_source in 100
rqp qp_source qp 100
rqn qn_source qn 100

xbias vdd 0 vdd ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_muxa ib_muxb ib_pi
+ ib_lco ib_lck ib_lcd1 ib_lcd2 ib_lcd3 bias
xring vdd 0 ip in qp qn ib_div p0 p180 p45 p225 p90 p270 p135 p315 ring

* clock converter and dummies on the ring outputs, as in the IP
xlck vdd 0 p0 p180 clk clkb ib_lck level_conv
xlcd1 vdd 0 p45 p225 dummy1p dummy1n ib_lcd1 level_conv
xlcd2 vdd 0 p90 p270 dummy2p dummy2n ib_lcd2 level_conv
xlcd3 vdd 0 p135 p315 dummy3p dummy3n ib_lcd3 level_conv
cclk clk 0 10f
cclkb clkb 0 10f

xbuf0 vdd 0 p0 p180 b0 b180 ib_buf0 high low amp_buffer
xbuf1 vdd 0 p45 p225 b45 b225 ib_buf1 high low amp_buffer
xbuf2 vdd 0 p90 p270 b90 b270 ib_buf2 high low amp_buffer
xbuf3 vdd 0 p135 p315 b135 b315 ib_buf3 high low amp_buffer
cw_b0 b0 0 40f
cw_b180 b180 0 40f
cw_b45 b45 0 40f
cw_b225 b225 0 40f
cw_b90 b90 0 40f
cw_b270 b270 0 40f
cw_b135 b135 0 40f
cw_b315 b315 0 40f

xmuxa vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ s0 0 s2 0 s4 0 s6 0 rap ran ib_muxa mux8
xmuxb vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ 0 s0 0 s2 0 s4 0 s6 rbp rbn ib_muxb mux8

* interpolator at code 32, thermometer groups 3 to 6 on B; the output converter
* behind it does not load the rails, so it is left out with its bias output
xpi vdd 0 rap ran rbp rbn low low low high high high high low low low low ib_pi pip pin interpolator
xlco_load ib_lco ib_lco 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
.ends phase_chain

xcopy1 vdd ip_source in_source qp_source qn_source s0 s2 s4 s6 low high rap1 ran1 rbp1 rbn1 p0_1 p180_1 phase_chain
xcopy2 vdd ip_source in_source qp_source qn_source s0 s2 s4 s6 low high rap2 ran2 rbp2 rbn2 p0_2 p180_2 phase_chain
xcopy3 vdd ip_source in_source qp_source qn_source s0 s2 s4 s6 low high rap3 ran3 rbp3 rbn3 p0_3 p180_3 phase_chain

* defined ring start
.ic v(p0_1)={vdd} v(p180_1)={vdd-0.3} v(xcopy1.p45)={vdd} v(xcopy1.p225)={vdd-0.3}
.ic v(xcopy1.p90)={vdd} v(xcopy1.p270)={vdd-0.3} v(xcopy1.p135)={vdd} v(xcopy1.p315)={vdd-0.3}
.ic v(p0_2)={vdd} v(p180_2)={vdd-0.3} v(xcopy2.p45)={vdd} v(xcopy2.p225)={vdd-0.3}
.ic v(xcopy2.p90)={vdd} v(xcopy2.p270)={vdd-0.3} v(xcopy2.p135)={vdd} v(xcopy2.p315)={vdd-0.3}
.ic v(p0_3)={vdd} v(p180_3)={vdd-0.3} v(xcopy3.p45)={vdd} v(xcopy3.p225)={vdd-0.3}
.ic v(xcopy3.p90)={vdd} v(xcopy3.p270)={vdd-0.3} v(xcopy3.p135)={vdd} v(xcopy3.p315)={vdd-0.3}

* A 14 ps step read every seed of the single-copy phase bench within 0.03 ps of a
* 10 ps step at tt.
.option klu reltol=1e-3

.control
save v(rap1) v(ran1) v(rbp1) v(rbn1) v(p0_1) v(p180_1)
+ v(rap2) v(ran2) v(rbp2) v(rbn2) v(p0_2) v(p180_2)
+ v(rap3) v(ran3) v(rbp3) v(rbn3) v(p0_3) v(p180_3)
tran 14p 44.05n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata phases.txt v(rap1) v(ran1) v(rbp1) v(rbn1) v(p0_1) v(p180_1)
+ v(rap2) v(ran2) v(rbp2) v(rbn2) v(p0_2) v(p180_2)
+ v(rap3) v(ran3) v(rbp3) v(rbn3) v(p0_3) v(p180_3)
.endc

.end
