model rails: buffers, multiplexers, interpolator and output converter at static codes 0, 32, 63 and 64, and one unit pair's DC transfer

* each steering group of the array as one unit, as this deck draws no mismatch
.param grouped_array=1
.include spice/interpolator.spice

.param period=2.304n
.param vcm={vdd-0.25} vswing=0.35

vdd vdd 0 {vdd}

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

* bias cell, with the outputs of the blocks left out into diodes
xbias vdd 0 vdd ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_muxa ib_muxb ib_pi
+ ib_lco ib_lck ib_lcd1 ib_lcd2 ib_lcd3 bias
xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xlck_load ib_lck ib_lck 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xlcd1_load ib_lcd1 ib_lcd1 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xlcd2_load ib_lcd2 ib_lcd2 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xlcd3_load ib_lcd3 ib_lcd3 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1

* amplitude buffers at TRIM = 2, and the phase bus's wire estimate
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xbuf0 vdd 0 p0 p180 b0 b180 ib_buf0 trim1 trim0 amp_buffer
xbuf1 vdd 0 p45 p225 b45 b225 ib_buf1 trim1 trim0 amp_buffer
xbuf2 vdd 0 p90 p270 b90 b270 ib_buf2 trim1 trim0 amp_buffer
xbuf3 vdd 0 p135 p315 b135 b315 ib_buf3 trim1 trim0 amp_buffer
cw_b0 b0 0 40f
cw_b180 b180 0 40f
cw_b45 b45 0 40f
cw_b225 b225 0 40f
cw_b90 b90 0 40f
cw_b270 b270 0 40f
cw_b135 b135 0 40f
cw_b315 b315 0 40f

* selects through their drivers: A moves from input 0 to input 2 for code 64, one
* hold after the extra unit has moved, and then on to input 4, so these three holds
* differ only in the input that the idle multiplexer A couples into the output
.param switch64={21*period} switch_idle4={25*period}
vla0 la0 0 pwl(0 {vdd} {switch64} {vdd} {switch64+50p} 0)
vla2 la2 0 pwl(0 0 {switch64} 0 {switch64+50p} {vdd} {switch_idle4} {vdd} {switch_idle4+50p} 0)
vla4 la4 0 pwl(0 0 {switch_idle4} 0 {switch_idle4+50p} {vdd})
vlb1 lb1 0 {vdd}
xdsa0 vdd 0 la0 sa0 sa0b steer_driver
xdsa2 vdd 0 la2 sa2 sa2b steer_driver
xdsa4 vdd 0 la4 sa4 sa4b steer_driver
xdsb1 vdd 0 lb1 sb1 sb1b steer_driver
xmuxa vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ sa0 0 sa2 0 sa4 0 0 0 ap an ib_muxa mux8
xmuxb vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ 0 sb1 0 0 0 0 0 0 bp bn ib_muxb mux8

* steering bits: code 0 to period 9, 32 to 13, 63 to 18, then the extra unit on B
* After a move of 30 or more units the output phase still moved by 3 ps between
* the second and third period, and by about a tenth of that each period after,
* so codes 32 and 63 are read in the fourth and fifth period of their holds. Code 0
* is read in its ninth period, after the bias has settled at ss_hot.
.param switch32={9*period} switch63={13*period} switch_extra={18*period}
vst32 st32 0 pwl(0 0 {switch32} 0 {switch32+50p} {vdd})
vst63 st63 0 pwl(0 0 {switch63} 0 {switch63+50p} {vdd})
vst64 st64 0 pwl(0 0 {switch_extra} 0 {switch_extra+50p} {vdd})
xpi vdd 0 ap an bp bn st63 st63 st63 st32 st32 st32 st32 st63 st63 st63 st64 ib_pi pip pin interpolator
xlco vdd 0 pip pin outp outn ib_lco level_out
coutp outp 0 50f
coutn outn 0 50f

* one unit pair for its DC transfer: rails about a common mode, drains held
vucm ucm 0 {vdd-0.25}
vud ud 0 0
buap uap 0 v = v(ucm) + v(ud)/2
buan uan 0 v = v(ucm) - v(ud)/2
bubp ubp 0 v = v(ucm)
bubn ubn 0 v = v(ucm)
vuvbn uvbn 0 0.5
vuon uon 0 {vdd-0.2}
vuop uop 0 {vdd-0.2}
vuhi uhi 0 {vdd}
vuhold uhold 0 {vdd}
xunit 0 uvbn 0 uhi uap uan ubp ubn uop uon uhold pi_unit

* A 14 ps step with reltol 1e-3 read the model's DNL over codes 62 to 72 within
* 0.003 LSB, its INL without mismatch within 0.006 LSB and the rails' third
* harmonic within 0.03 dB of a 10 ps step with reltol 1e-4 at tt, in 57% of the
* CPU time, and a 20 ps step the agreement and the INL without mismatch within
* 0.004 LSB of the 14 ps step, in 82%.
.option klu reltol=1e-3

.control
save v(ap) v(an) v(bp) v(bn) v(pip) v(pin) v(outp) v(outn) v(xpi.vbn) v(xpi.vhold) i(vuop) i(vuon)
tran 20p 64.742n

* rail common mode, unit bias, output common mode and hold level while code 32 is held
let rails = (v(ap) + v(an) + v(bp) + v(bn))/4
let outputs = (v(pip) + v(pin))/2
meas tran rail_cm avg rails from=27.648n to=29.952n
meas tran unit_bias avg v(xpi.vbn) from=27.648n to=29.952n
meas tran output_cm avg outputs from=27.648n to=29.952n
meas tran hold_level avg v(xpi.vhold) from=27.648n to=29.952n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rails.txt v(ap) v(an) v(bp) v(bn) v(pip) v(pin) v(outp) v(outn)
echo "* rail common mode $&rail_cm V, unit bias $&unit_bias V, output common mode $&output_cm V, hold level $&hold_level V"

set cm = "$&rail_cm"
set bias = "$&unit_bias"
set drains = "$&output_cm"
set hold = "$&hold_level"
alter vucm dc = $cm
alter vuvbn dc = $bias
alter vuon dc = $drains
alter vuop dc = $drains
alter vuhold dc = $hold
* 20 mV steps read the model's INL within 0.012 LSB of 10 mV steps at tt and ss_hot
dc vud -0.6 0.6 0.02
wrdata pair.txt i(vuop) i(vuon)
.endc

.end
