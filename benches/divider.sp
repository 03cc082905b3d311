ratiophase divider: 3.472 GHz at 300 mV to eight phases of 434 MHz

.include spice/divider.spice

.param tck=288p tedge=50p swing=0.3 clkcm=0.6

* supply, with a sense source for the divider alone
VDD VDDS 0 {vdd}
VSENSE VDDS VDD 0

* 320 uA from an ideal source, standing in for the bias cell output
IBIAS VDD IBIAS 320u

* input clock, 300 mV differential peak-to-peak, through 100 ohm per side
VCKP CKPS 0 PULSE({clkcm-swing/4} {clkcm+swing/4} 0 {tedge} {tedge} {tck/2-tedge} {tck})
VCKN CKNS 0 PULSE({clkcm+swing/4} {clkcm-swing/4} 0 {tedge} {tedge} {tck/2-tedge} {tck})
RCKP CKPS CKP 100
RCKN CKNS CKN 100

XDUT VDD 0 CKP CKN IBIAS P0 P180 P45 P225 P90 P270 P135 P315 divider

* next-stage load estimate on every phase
* Each side carries an amplitude-buffer gate (8/0.26 um), two level-converter
* gates (8/0.13 um each) and 20 fF of estimated wire.
XLB0 0 P0 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC0 0 P0 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB180 0 P180 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC180 0 P180 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB45 0 P45 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC45 0 P45 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB225 0 P225 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC225 0 P225 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB90 0 P90 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC90 0 P90 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB270 0 P270 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC270 0 P270 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB135 0 P135 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC135 0 P135 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XLB315 0 P315 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
XLC315 0 P315 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
CW0 P0 0 20f
CW180 P180 0 20f
CW45 P45 0 20f
CW225 P225 0 20f
CW90 P90 0 20f
CW270 P270 0 20f
CW135 P135 0 20f
CW315 P315 0 20f

* defined start, one state per latch
.ic v(xdut.s1m)={vdd} v(xdut.s1mb)={vdd-0.3} v(xdut.s1s)={vdd} v(xdut.s1sb)={vdd-0.3}
.ic v(xdut.s2ip)={vdd} v(xdut.s2in)={vdd-0.3} v(xdut.s2q)={vdd} v(xdut.s2qb)={vdd-0.3}
.ic v(p0)={vdd} v(p180)={vdd-0.3} v(p45)={vdd} v(p225)={vdd-0.3}
.ic v(p90)={vdd} v(p270)={vdd-0.3} v(p135)={vdd} v(p315)={vdd-0.3}

.control
save v(p0) v(p180) v(p45) v(p225) v(p90) v(p270) v(p135) v(p315) i(vsense)
let tck = 288p
let tstart = 20n
let tstop = 32n
* A 2 ps step read every row within 0.01 ps and 0.02 mV of a 1 ps step at ss_hot,
* and a 4 ps step the same phases to the 0.01 ps printed and the swing within 0.05 mV
* of the 2 ps step there.
tran 4p 32n
let d0 = v(p0) - v(p180)
let d45 = v(p45) - v(p225)
let d90 = v(p90) - v(p270)
let d135 = v(p135) - v(p315)
let d180 = -d0
let d225 = -d45
let d270 = -d90
let d315 = -d135

* supply current
meas tran ivdd avg i(vsense) from=$&tstart to=$&tstop
let current_ma = ivdd * 1e3
echo "current_ma = $&current_ma"

* swing and common mode of each pair
let swing = 10
foreach pair d0 d45 d90 d135
  meas tran top max $pair from=$&tstart to=$&tstop
  meas tran bottom min $pair from=$&tstart to=$&tstop
  let amplitude = (top - bottom) / 2
  if amplitude < swing
    let swing = amplitude
  end
end
let swing_mv = swing * 1e3
echo "swing_mv = $&swing_mv"
meas tran cm0 avg v(p0) from=$&tstart to=$&tstop
let cm_mv = cm0 * 1e3
echo "cm_mv = $&cm_mv"

* rising crossings of the eight phases, three carrier periods
let ideal = $&tck * 1e12
let worst = 0
let origin = $&tstart
let period = 0
while period < 3
  meas tran t0 when d0=0 rise=1 from=$&origin
  let last = t0
  let index = 0
  foreach phase d45 d90 d135 d180 d225 d270 d315 d0
    let after = last + 10e-12
    meas tran tk when $phase=0 rise=1 from=$&after
    let step = (tk - last) * 1e12
    if period = 0 & index = 0
      let lag45_ps = step
    end
    let index = index + 1
    if abs(step - ideal) > worst
      let worst = abs(step - ideal)
    end
    let last = tk
  end
  let origin = last - 10e-12
  let period = period + 1
end
echo "lag45_ps = $&lag45_ps"
let spacing_error_ps = worst
echo "spacing_error_ps = $&spacing_error_ps"

* differential edge, 20 to 80 percent
let low = -0.6 * swing
let high = 0.6 * swing
meas tran edge1 when d0=$&low rise=1 from=$&tstart
meas tran edge2 when d0=$&high rise=1 from=$&edge1
let edge_ps = (edge2 - edge1) * 1e12
echo "edge_ps = $&edge_ps"
.endc

.end
