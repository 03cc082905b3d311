rail: divider phases through the amplitude buffers and both multiplexers into the interpolator

.include build/sim/pi_array.spice
.param grouped_array=0
.include spice/interpolator.spice

.param period=2.304n
.param vcm={vdd-0.25} vswing=0.35

vvdd vvdd 0 {vdd}
vrail vrail 0 {vdd}
vinterp vinterp 0 {vdd}

* divider-like phases, 100 ohm per side, 50 ps edges
* Phase P(45k) lags P0 by 288k ps, and P(45k+180) is its complement.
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

* amplitude buffers at TRIM = 2
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xbuf0 vrail 0 p0 p180 b0p b0n ib0 trim1 trim0 amp_buffer
xbuf1 vrail 0 p45 p225 b1p b1n ib1 trim1 trim0 amp_buffer
xbuf2 vrail 0 p90 p270 b2p b2n ib2 trim1 trim0 amp_buffer
xbuf3 vrail 0 p135 p315 b3p b3n ib3 trim1 trim0 amp_buffer

* buffer-to-multiplexer wire estimates
cwb0p b0p 0 20f
cwb0n b0n 0 20f
cwb1p b1p 0 20f
cwb1n b1n 0 20f
cwb2p b2p 0 20f
cwb2n b2n 0 20f
cwb3p b3p 0 20f
cwb3n b3n 0 20f

* multiplexers, A on input 0 and B on input 1
vsel_on sel_on 0 {vdd}
vsel_off sel_off 0 0
xmuxa vrail 0 b0p b0n b1p b1n b2p b2n b3p b3n b0n b0p b1n b1p b2n b2p b3n b3p
+ sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off ap an iba mux8
xmuxb vrail 0 b0p b0n b1p b1n b2p b2n b3p b3n b0n b0p b1n b1p b2n b2p b3n b3p
+ sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off bp bn ibb mux8

* interpolator at 32 units on B (thermometer groups 3 to 6)
xinterp vinterp 0 ap an bp bn sel_off sel_off sel_off sel_on sel_on sel_on sel_on sel_off sel_off sel_off sel_off
+ ibi outp outn interpolator

* level converter estimate: W = 4 um pair and 20 fF wire per side
xlcp vvdd outp lcs 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlcn vvdd outn lcs 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
ilc lcs 0 100u
cwp outp 0 20f
cwn outn 0 20f

* KLU factors this matrix about ten times faster than the default solver.
.option klu

.control
save v(ap) v(an) v(bp) v(bn) i(vrail) i(vinterp)
tran 5p 13.824n 6.912n
linearize v(ap) v(an) v(bp) v(bn) i(vrail) i(vinterp)

* harmonics over the last three carrier periods
let w = 2*pi/2.304e-9
let ra = v(ap) - v(an)
let rb = v(bp) - v(bn)
let a1 = sqrt(mean(ra*cos(w*time))^2 + mean(ra*sin(w*time))^2)
let a3 = sqrt(mean(ra*cos(3*w*time))^2 + mean(ra*sin(3*w*time))^2)
let b1 = sqrt(mean(rb*cos(w*time))^2 + mean(rb*sin(w*time))^2)
let b3 = sqrt(mean(rb*cos(3*w*time))^2 + mean(rb*sin(3*w*time))^2)
let h3a = 20*log10(a3/a1)
let h3b = 20*log10(b3/b1)
let h3_db = h3a
if h3b > h3a
  let h3_db = h3b
end

* slope across the rising zero crossing
meas tran ta when ra=0 rise=1
meas tran tb when rb=0 rise=1
let ta1 = ta - 10p
let ta2 = ta + 10p
let tb1 = tb - 10p
let tb2 = tb + 10p
meas tran va1 find ra at=$&ta1
meas tran va2 find ra at=$&ta2
meas tran vb1 find rb at=$&tb1
meas tran vb2 find rb at=$&tb2
let slope_a = (va2 - va1)/20
let slope_b = (vb2 - vb1)/20
let slope_mv_ps = slope_a*1e3
if slope_b < slope_a
  let slope_mv_ps = slope_b*1e3
end
* supply currents and levels
let current_ma = -mean(i(vrail))*1e3
let interp_ma = -mean(i(vinterp))*1e3
let amplitude_a = 2*a1
let amplitude_b = 2*b1
let rail_cm = mean(v(ap) + v(an))/2

print h3a h3b h3_db slope_mv_ps current_ma interp_ma amplitude_a amplitude_b rail_cm
.endc

.end
