ratiophase boundary: codes 62 to 66 across the octant boundary, ring to output with static code bits

.include spice/divider.spice
.include build/sim/pi_array.spice
.param grouped_array=0
.include spice/interpolator.spice

* supplies
vdd vdd 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0

* 868 MHz I and Q, 100 ohm per side, 50 ps edges
* I rises at 1.025 ns in the middle of its edge, which starts the phase grid.
vip ip_source 0 pulse(0.75 1.15 1n 50p 50p 526p 1152p)
vin in_source 0 pulse(1.15 0.75 1n 50p 50p 526p 1152p)
vqp qp_source 0 pulse(0.75 1.15 1.288n 50p 50p 526p 1152p)
vqn qn_source 0 pulse(1.15 0.75 1.288n 50p 50p 526p 1152p)
rip ip_source ip 100
rin in_source in 100
rqp qp_source qp 100
rqn qn_source qn 100

* bias and ring
xbias vdd 0 vdd ib_div ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_muxa ib_muxb ib_pi
+ ib_lco ib_lck ib_lcd1 ib_lcd2 ib_lcd3 bias
xring vdd 0 ip in qp qn ib_div p0 p180 p45 p225 p90 p270 p135 p315 ring

* amplitude buffers at TRIM = 2
xbuf0 vdd 0 p0 p180 b0 b180 ib_buf0 trim1 trim0 amp_buffer
xbuf1 vdd 0 p45 p225 b45 b225 ib_buf1 trim1 trim0 amp_buffer
xbuf2 vdd 0 p90 p270 b90 b270 ib_buf2 trim1 trim0 amp_buffer
xbuf3 vdd 0 p135 p315 b135 b315 ib_buf3 trim1 trim0 amp_buffer

* phase bus wire estimate, as in phase_path
cw_b0 b0 0 40f
cw_b180 b180 0 40f
cw_b45 b45 0 40f
cw_b225 b225 0 40f
cw_b90 b90 0 40f
cw_b270 b270 0 40f
cw_b135 b135 0 40f
cw_b315 b315 0 40f

* code schedule
* The dnl testbench holds code 63 from about 35.5 ns. The same times are used
* here, so the bias nodes have drifted as far when each code is read.
.param tsw0=35.5n thold=9.216n tedge=50p
.param tsw1={tsw0+thold} tsw2={tsw0+2*thold} tsw3={tsw0+3*thold}

* code bits, as the controller's outputs
*        62  63  64  65  66
* SA0     1   1   0   0   0
* SA2     0   0   1   1   1
* S0      0   1   1   0   1
* S1      1   1   1   1   0
* S10     0   0   1   1   1
* S2 to S9 stay at 1, and multiplexer B stays on input 1.
vl_sa0 l_sa0 0 pwl(0 {vdd} {tsw1} {vdd} {tsw1+tedge} 0)
vl_sa2 l_sa2 0 pwl(0 0 {tsw1} 0 {tsw1+tedge} {vdd})
vl_sb1 l_sb1 0 {vdd}
vl_st0 l_st0 0 pwl(0 0 {tsw0} 0 {tsw0+tedge} {vdd} {tsw2} {vdd} {tsw2+tedge} 0 {tsw3} 0 {tsw3+tedge} {vdd})
vl_st1 l_st1 0 pwl(0 {vdd} {tsw3} {vdd} {tsw3+tedge} 0)
vl_st10 l_st10 0 pwl(0 0 {tsw1} 0 {tsw1+tedge} {vdd})
vl_high l_high 0 {vdd}
vl_low l_low 0 0

* kit buffers, as after the controller's bridge
xbsa0 lsa0 l_sa0 vdd 0 sg13g2_buf_1
xbsa2 lsa2 l_sa2 vdd 0 sg13g2_buf_1
xbsa4 lsa4 l_low vdd 0 sg13g2_buf_1
xbsa6 lsa6 l_low vdd 0 sg13g2_buf_1
xbsb1 lsb1 l_sb1 vdd 0 sg13g2_buf_1
xbsb3 lsb3 l_low vdd 0 sg13g2_buf_1
xbsb5 lsb5 l_low vdd 0 sg13g2_buf_1
xbsb7 lsb7 l_low vdd 0 sg13g2_buf_1
xbst0 st0 l_st0 vdd 0 sg13g2_buf_1
xbst1 st1 l_st1 vdd 0 sg13g2_buf_1
xbst10 st10 l_st10 vdd 0 sg13g2_buf_1
xbsth sth l_high vdd 0 sg13g2_buf_1

* select drivers
xdsa0 vdd 0 lsa0 sa0 sa0b steer_driver
xdsa2 vdd 0 lsa2 sa2 sa2b steer_driver
xdsa4 vdd 0 lsa4 sa4 sa4b steer_driver
xdsa6 vdd 0 lsa6 sa6 sa6b steer_driver
xdsb1 vdd 0 lsb1 sb1 sb1b steer_driver
xdsb3 vdd 0 lsb3 sb3 sb3b steer_driver
xdsb5 vdd 0 lsb5 sb5 sb5b steer_driver
xdsb7 vdd 0 lsb7 sb7 sb7b steer_driver

* multiplexers: A on even inputs, B on odd ones
xmuxa vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ sa0 0 sa2 0 sa4 0 sa6 0 rap ran ib_muxa mux8
xmuxb vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ 0 sb1 0 sb3 0 sb5 0 sb7 rbp rbn ib_muxb mux8

* interpolator and output converter
xpi vdd 0 rap ran rbp rbn st0 st1 sth sth sth sth sth sth sth sth st10 ib_pi pip pin interpolator
xlco vdd 0 pip pin outp outn ib_lco level_out
cloadp outp 0 50f
cloadn outn 0 50f

* logic clock converter and dummies on the phase pairs
xlck vdd 0 p0 p180 clk434 clk434b ib_lck level_conv
xlcd1 vdd 0 p45 p225 dummy1p dummy1n ib_lcd1 level_conv
xlcd2 vdd 0 p90 p270 dummy2p dummy2n ib_lcd2 level_conv
xlcd3 vdd 0 p135 p315 dummy3p dummy3n ib_lcd3 level_conv
xclkbuf clk434_buf clk434 vdd 0 sg13g2_buf_1

* defined ring start
.ic v(p0)={vdd} v(p180)={vdd-0.3} v(p45)={vdd} v(p225)={vdd-0.3}
.ic v(p90)={vdd} v(p270)={vdd-0.3} v(p135)={vdd} v(p315)={vdd-0.3}

.control
save v(outp) v(outn) v(pip) v(pin) v(rap) v(ran) v(rbp) v(rbn)
save v(b0) v(b180) v(b45) v(b225) v(b90) v(b270)
option numdgt=9

* The deck's parameters are not vectors, so the schedule is repeated here.
tran 5p 72.4n
let tsw0 = 35.5n
let thold = 9.216n
let period = 2304p
let grid = 1.025n
let lsb = 4.5p
let guard = 100p

let dout = v(outp) - v(outn)
let dpi = v(pip) - v(pin)
let cmpi = (v(pip) + v(pin))/2
let dra = v(rap) - v(ran)
let drb = v(rbp) - v(rbn)
let db0 = v(b0) - v(b180)
let db45 = v(b45) - v(b225)
let db90 = v(b90) - v(b270)

* Each code is read at the last output rise of its hold, and every other node
* at its last rise before that one. Phases are taken against the grid modulo
* the carrier period, and steps are wrapped into half a period.
let t_out = vector(5)*0
let t_pi = t_out
let t_ra = t_out
let t_rb = t_out
let t_b0 = t_out
let t_b45 = t_out
let t_b90 = t_out
let index = 0
while index < 5
  let t_from = tsw0 + (index - 1)*thold
  let t_to = t_from + thold - guard
  meas tran out_rise when dout=0 rise=last from=$&t_from to=$&t_to
  let t_from = out_rise - period + guard
  meas tran pi_rise when dpi=0 rise=last from=$&t_from to=$&out_rise
  meas tran ra_rise when dra=0 rise=last from=$&t_from to=$&out_rise
  meas tran rb_rise when drb=0 rise=last from=$&t_from to=$&out_rise
  meas tran b0_rise when db0=0 rise=last from=$&t_from to=$&out_rise
  meas tran b45_rise when db45=0 rise=last from=$&t_from to=$&out_rise
  meas tran b90_rise when db90=0 rise=last from=$&t_from to=$&out_rise
  meas tran cm_cross find cmpi at=$&pi_rise
  let t_early = pi_rise - 10p
  let t_late = pi_rise + 10p
  meas tran pi_early find dpi at=$&t_early
  meas tran pi_late find dpi at=$&t_late
  meas tran pi_peak max dpi from=$&t_from to=$&out_rise
  meas tran cm_mean avg cmpi from=$&t_from to=$&out_rise
  meas tran cm_max max cmpi from=$&t_from to=$&out_rise
  meas tran cm_min min cmpi from=$&t_from to=$&out_rise
  let t_out[index] = out_rise
  let t_pi[index] = pi_rise
  let t_ra[index] = ra_rise
  let t_rb[index] = rb_rise
  let t_b0[index] = b0_rise
  let t_b45[index] = b45_rise
  let t_b90[index] = b90_rise
  let code = 62 + index
  let delay_ps = (out_rise - pi_rise)*1e12
  let cm_cross_mv = cm_cross*1e3
  let cm_offset_mv = (cm_cross - cm_mean)*1e3
  let cm_ripple_mv = (cm_max - cm_min)*1e3
  let pi_slope_mv_ps = (pi_late - pi_early)/20p*1e-9
  let pi_peak_mv = pi_peak*1e3
  print code delay_ps pi_slope_mv_ps pi_peak_mv cm_cross_mv cm_offset_mv cm_ripple_mv
  let index = index + 1
end

* steps from one code to the next, in LSB of 4.50 ps
let phase_out = t_out - grid - period*floor((t_out - grid)/period)
let phase_pi = t_pi - grid - period*floor((t_pi - grid)/period)
let dnl_max_lsb = 0
let index = 1
while index < 5
  let code = 62 + index
  let step = phase_out[index] - phase_out[index - 1]
  let step = step - period*floor(step/period + 0.5)
  let step_lsb = step/lsb
  let step_pi = phase_pi[index] - phase_pi[index - 1]
  let step_pi = step_pi - period*floor(step_pi/period + 0.5)
  let step_pi_lsb = step_pi/lsb
  let delay_change_ps = (step - step_pi)*1e12
  let cycles = floor((t_out[index] - t_out[index - 1])/period + 0.5)
  let shift = cycles*period
  let ra_move_ps = (t_ra[index] - t_ra[index - 1] - shift)*1e12
  let rb_move_ps = (t_rb[index] - t_rb[index - 1] - shift)*1e12
  let b0_move_ps = (t_b0[index] - t_b0[index - 1] - shift)*1e12
  let b45_move_ps = (t_b45[index] - t_b45[index - 1] - shift)*1e12
  let b90_move_ps = (t_b90[index] - t_b90[index - 1] - shift)*1e12
  print code step_lsb step_pi_lsb delay_change_ps
  print code ra_move_ps rb_move_ps b0_move_ps b45_move_ps b90_move_ps
  if abs(step_lsb - 1) > dnl_max_lsb
    let dnl_max_lsb = abs(step_lsb - 1)
  end
  let index = index + 1
end
print dnl_max_lsb
.endc

.end
