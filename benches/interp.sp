interp: interpolator output crossing against static phase codes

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

* multiplexers, selects set per code below
vsa0 sa0 0 {vdd}
vsa1 sa1 0 0
vsa2 sa2 0 0
vsa3 sa3 0 0
vsa4 sa4 0 0
vsa5 sa5 0 0
vsa6 sa6 0 0
vsa7 sa7 0 0
vsb0 sb0 0 0
vsb1 sb1 0 {vdd}
vsb2 sb2 0 0
vsb3 sb3 0 0
vsb4 sb4 0 0
vsb5 sb5 0 0
vsb6 sb6 0 0
vsb7 sb7 0 0
xmuxa vrail 0 b0p b0n b1p b1n b2p b2n b3p b3n b0n b0p b1n b1p b2n b2p b3n b3p
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 ap an iba mux8
xmuxb vrail 0 b0p b0n b1p b1n b2p b2n b3p b3n b0n b0p b1n b1p b2n b2p b3n b3p
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 bp bn ibb mux8

* interpolator, steering bits set per code below
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0
vs8 s8 0 0
vs9 s9 0 0
vs10 s10 0 0
xinterp vinterp 0 ap an bp bn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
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
save v(outp) v(outn) v(vvdd)
op
let supply = v(vvdd)
set vhigh = "$&supply"

* code 0
alter vsa0 dc = $vhigh
alter vsa1 dc = 0
alter vsa2 dc = 0
alter vsa3 dc = 0
alter vsa4 dc = 0
alter vsa5 dc = 0
alter vsa6 dc = 0
alter vsa7 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = $vhigh
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsb6 dc = 0
alter vsb7 dc = 0
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vs5 dc = 0
alter vs6 dc = 0
alter vs7 dc = 0
alter vs8 dc = 0
alter vs9 dc = 0
alter vs10 dc = 0
tran 5p 11.52n 6.912n
let out = v(outp) - v(outn)
meas tran tout when out=0 rise=1
set cross0 = "$&tout"

* code 16
alter vsa0 dc = $vhigh
alter vsa1 dc = 0
alter vsa2 dc = 0
alter vsa3 dc = 0
alter vsa4 dc = 0
alter vsa5 dc = 0
alter vsa6 dc = 0
alter vsa7 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = $vhigh
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsb6 dc = 0
alter vsb7 dc = 0
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = $vhigh
alter vs4 dc = $vhigh
alter vs5 dc = 0
alter vs6 dc = 0
alter vs7 dc = 0
alter vs8 dc = 0
alter vs9 dc = 0
alter vs10 dc = 0
tran 5p 11.52n 6.912n
let out = v(outp) - v(outn)
meas tran tout when out=0 rise=1
set cross16 = "$&tout"

* code 32
alter vsa0 dc = $vhigh
alter vsa1 dc = 0
alter vsa2 dc = 0
alter vsa3 dc = 0
alter vsa4 dc = 0
alter vsa5 dc = 0
alter vsa6 dc = 0
alter vsa7 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = $vhigh
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsb6 dc = 0
alter vsb7 dc = 0
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = $vhigh
alter vs4 dc = $vhigh
alter vs5 dc = $vhigh
alter vs6 dc = $vhigh
alter vs7 dc = 0
alter vs8 dc = 0
alter vs9 dc = 0
alter vs10 dc = 0
tran 5p 11.52n 6.912n
let out = v(outp) - v(outn)
meas tran tout when out=0 rise=1
set cross32 = "$&tout"

* code 48
alter vsa0 dc = $vhigh
alter vsa1 dc = 0
alter vsa2 dc = 0
alter vsa3 dc = 0
alter vsa4 dc = 0
alter vsa5 dc = 0
alter vsa6 dc = 0
alter vsa7 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = $vhigh
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsb6 dc = 0
alter vsb7 dc = 0
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = $vhigh
alter vs4 dc = $vhigh
alter vs5 dc = $vhigh
alter vs6 dc = $vhigh
alter vs7 dc = $vhigh
alter vs8 dc = $vhigh
alter vs9 dc = 0
alter vs10 dc = 0
tran 5p 11.52n 6.912n
let out = v(outp) - v(outn)
meas tran tout when out=0 rise=1
set cross48 = "$&tout"

* code 63
alter vsa0 dc = $vhigh
alter vsa1 dc = 0
alter vsa2 dc = 0
alter vsa3 dc = 0
alter vsa4 dc = 0
alter vsa5 dc = 0
alter vsa6 dc = 0
alter vsa7 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = $vhigh
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsb6 dc = 0
alter vsb7 dc = 0
alter vs0 dc = $vhigh
alter vs1 dc = $vhigh
alter vs2 dc = $vhigh
alter vs3 dc = $vhigh
alter vs4 dc = $vhigh
alter vs5 dc = $vhigh
alter vs6 dc = $vhigh
alter vs7 dc = $vhigh
alter vs8 dc = $vhigh
alter vs9 dc = $vhigh
alter vs10 dc = 0
tran 5p 11.52n 6.912n
let out = v(outp) - v(outn)
meas tran tout when out=0 rise=1
set cross63 = "$&tout"

* code 64
alter vsa0 dc = 0
alter vsa1 dc = 0
alter vsa2 dc = $vhigh
alter vsa3 dc = 0
alter vsa4 dc = 0
alter vsa5 dc = 0
alter vsa6 dc = 0
alter vsa7 dc = 0
alter vsb0 dc = 0
alter vsb1 dc = $vhigh
alter vsb2 dc = 0
alter vsb3 dc = 0
alter vsb4 dc = 0
alter vsb5 dc = 0
alter vsb6 dc = 0
alter vsb7 dc = 0
alter vs0 dc = $vhigh
alter vs1 dc = $vhigh
alter vs2 dc = $vhigh
alter vs3 dc = $vhigh
alter vs4 dc = $vhigh
alter vs5 dc = $vhigh
alter vs6 dc = $vhigh
alter vs7 dc = $vhigh
alter vs8 dc = $vhigh
alter vs9 dc = $vhigh
alter vs10 dc = $vhigh
tran 5p 11.52n 6.912n
let out = v(outp) - v(outn)
meas tran tout when out=0 rise=1
set cross64 = "$&tout"

* crossing against code 0, in ideal LSB of 4.5 ps
let lsb = 4.5e-12
let phase_c16_lsb = ($cross16 - $cross0)/lsb
let phase_c32_lsb = ($cross32 - $cross0)/lsb
let phase_c48_lsb = ($cross48 - $cross0)/lsb
let phase_c63_lsb = ($cross63 - $cross0)/lsb
let phase_c64_lsb = ($cross64 - $cross0)/lsb
let step_63_64_lsb = ($cross64 - $cross63)/lsb
let inl_c16_lsb = ($cross16 - $cross0)/lsb - 16*($cross64 - $cross0)/lsb/64
let inl_c32_lsb = ($cross32 - $cross0)/lsb - 32*($cross64 - $cross0)/lsb/64
let inl_c48_lsb = ($cross48 - $cross0)/lsb - 48*($cross64 - $cross0)/lsb/64
print phase_c16_lsb phase_c32_lsb phase_c48_lsb phase_c63_lsb phase_c64_lsb step_63_64_lsb inl_c16_lsb inl_c32_lsb inl_c48_lsb
.endc

.end
