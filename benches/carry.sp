carry: interpolator output step at the thermometer carry, code 71 to 72, with mismatch

.include build/sim/pi_array.spice
.param grouped_array=0
.include spice/interpolator.spice

.param period=2.304n
.param vcm={vdd-0.25} vswing=0.35

vvdd vvdd 0 {vdd}
vrail vrail 0 {vdd}
vinterp vinterp 0 {vdd}

* divider-like phases, 100 ohm per side, 50 ps edges
vp0 sp0 0 pulse({vcm-vswing/2} {vcm+vswing/2} 0 50p 50p {period/2-50p} {period})
vp4 sp4 0 pulse({vcm+vswing/2} {vcm-vswing/2} 0 50p 50p {period/2-50p} {period})
vp1 sp1 0 pulse({vcm-vswing/2} {vcm+vswing/2} 288p 50p 50p {period/2-50p} {period})
vp5 sp5 0 pulse({vcm+vswing/2} {vcm-vswing/2} 288p 50p 50p {period/2-50p} {period})
vp2 sp2 0 pulse({vcm-vswing/2} {vcm+vswing/2} 576p 50p 50p {period/2-50p} {period})
vp6 sp6 0 pulse({vcm+vswing/2} {vcm-vswing/2} 576p 50p 50p {period/2-50p} {period})
vp3 sp3 0 pulse({vcm-vswing/2} {vcm+vswing/2} 864p 50p 50p {period/2-50p} {period})
vp7 sp7 0 pulse({vcm+vswing/2} {vcm-vswing/2} 864p 50p 50p {period/2-50p} {period})
rp0 sp0 p0 100
rp4 sp4 p180 100
rp1 sp1 p45 100
rp5 sp5 p225 100
rp2 sp2 p90 100
rp6 sp6 p270 100
rp3 sp3 p135 100
rp7 sp7 p315 100

* bias cell stand-in: one ideal 20 uA per block
ib0 vrail ib0 20u
ib1 vrail ib1 20u
ib2 vrail ib2 20u
ib3 vrail ib3 20u
iba vrail iba 20u
ibb vrail ibb 20u
ibi vinterp ibi 20u
ibl vvdd ibl 20u

* amplitude buffers at TRIM = 2
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xbuf0 vrail 0 p0 p180 b0p b0n ib0 trim1 trim0 amp_buffer
xbuf1 vrail 0 p45 p225 b1p b1n ib1 trim1 trim0 amp_buffer
xbuf2 vrail 0 p90 p270 b2p b2n ib2 trim1 trim0 amp_buffer
xbuf3 vrail 0 p135 p315 b3p b3n ib3 trim1 trim0 amp_buffer

* buffer-to-multiplexer wire estimates
cwb0p b0p 0 40f
cwb0n b0n 0 40f
cwb1p b1p 0 40f
cwb1n b1n 0 40f
cwb2p b2p 0 40f
cwb2n b2n 0 40f
cwb3p b3p 0 40f
cwb3n b3n 0 40f

* octant 1: multiplexer A on input 2 (P90), B on input 1 (P45)
vsel_on sel_on 0 {vdd}
vsel_off sel_off 0 0
xmuxa vrail 0 b0p b0n b1p b1n b2p b2n b3p b3n b0n b0p b1n b1p b2n b2p b3n b3p
+ sel_off sel_off sel_on sel_off sel_off sel_off sel_off sel_off ap an iba mux8
xmuxb vrail 0 b0p b0n b1p b1n b2p b2n b3p b3n b0n b0p b1n b1p b2n b2p b3n b3p
+ sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off bp bn ibb mux8

* steering, code 71 or 72
* At 71 the binary groups 0 to 2 sit on rail A and every thermometer group on B. At 72 the
* first thermometer group goes to A and the binary groups come back to B, 15 units in all.
.param code72=0
vup up 0 {code72*vdd}
vdown down 0 {(1-code72)*vdd}
xinterp vinterp 0 ap an bp bn up up up down sel_on sel_on sel_on sel_on sel_on sel_on sel_on
+ ibi pip pin interpolator

* output converter as the load
xlc vvdd 0 pip pin outp outn ibl level_out
cloadp outp 0 50f
cloadn outn 0 50f

.option klu reltol=1e-3

.control
save v(pip) v(pin)

* Each code starts from its own operating point, so both runs see the same start-up
* kick of the bias nodes, and the difference of their crossings is the step alone.
* A 14 ps step read the sigma within 0.001 LSB of a 10 ps step at ss_cold.
tran 14p 7n
let dpi = v(pip) - v(pin)
meas tran t71 when dpi=0 rise=last from=4.6n to=6.95n
set first = "$&t71"
alterparam code72=1
reset
tran 14p 7n
let dpi = v(pip) - v(pin)
meas tran t72 when dpi=0 rise=last from=4.6n to=6.95n

let gap = t72 - $first
let periods = floor(gap/2.304e-9 + 0.5)
let gap_ps = (gap - periods*2.304e-9)*1e12
let dnl_lsb = gap_ps/4.5 - 1
print gap_ps dnl_lsb
.endc

.end
