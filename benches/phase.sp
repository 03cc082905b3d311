phase: the eight phases at the multiplexer outputs, from the stage-3 ring through the buffers

.include spice/divider.spice
.include build/sim/pi_array.spice
.param grouped_array=0
.include spice/interpolator.spice

.param period=2.304n
.param segment={3*period}
.param tfirst={8*period}

vdd vdd 0 {vdd}

* 868 MHz I and Q, 100 ohm per side, 50 ps edges
vip ip_source 0 pulse(0.75 1.15 1n 50p 50p 526p 1152p)
vin in_source 0 pulse(1.15 0.75 1n 50p 50p 526p 1152p)
vqp qp_source 0 pulse(0.75 1.15 1.288n 50p 50p 526p 1152p)
vqn qn_source 0 pulse(1.15 0.75 1.288n 50p 50p 526p 1152p)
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

* selects step through the inputs, one segment each, making before they break
* A takes inputs 0, 2, 4, 6 and B takes 1, 3, 5, 7.
.param overlap=100p
vs0 s0 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+50p} 0)
vs2 s2 0 pwl(0 0 {tfirst-overlap} 0 {tfirst-overlap+50p} {vdd} {tfirst+segment} {vdd} {tfirst+segment+50p} 0)
vs4 s4 0 pwl(0 0 {tfirst+segment-overlap} 0 {tfirst+segment-overlap+50p} {vdd}
+ {tfirst+2*segment} {vdd} {tfirst+2*segment+50p} 0)
vs6 s6 0 pwl(0 0 {tfirst+2*segment-overlap} 0 {tfirst+2*segment-overlap+50p} {vdd})
xmuxa vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ s0 0 s2 0 s4 0 s6 0 rap ran ib_muxa mux8
xmuxb vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ 0 s0 0 s2 0 s4 0 s6 rbp rbn ib_muxb mux8

* interpolator at code 32 as the rails' load, thermometer groups 3 to 6 on B
vlow low 0 0
vhigh high 0 {vdd}
xpi vdd 0 rap ran rbp rbn low low low high high high high low low low low ib_pi pip pin interpolator
xlco vdd 0 pip pin outp outn ib_lco level_out
coutp outp 0 50f
coutn outn 0 50f

* defined ring start
.ic v(p0)={vdd} v(p180)={vdd-0.3} v(p45)={vdd} v(p225)={vdd-0.3}
.ic v(p90)={vdd} v(p270)={vdd-0.3} v(p135)={vdd} v(p315)={vdd-0.3}

.option klu reltol=1e-3

* A 14 ps step read every seed within 0.03 ps of a 10 ps step at tt.
.control
save v(rap) v(ran) v(rbp) v(rbn) v(p0) v(p180)
tran 14p 39.2n
let da = v(rap) - v(ran)
let db = v(rbp) - v(rbn)
let dp = v(p0) - v(p180)

* last rising crossing of each rail at the end of each segment
* Segment k holds inputs 2k on A and 2k+1 on B. The first lasts eight periods,
* until the ring's coupling capacitors settle. A rail is still 65 ps off one period
* after its select moves and 0.2 ps off after two, so each later segment lasts three.
* Each window is a little longer than a period, so it always holds a crossing.
meas tran ta0 when da=0 rise=last from=16.0n to=18.4n
meas tran tb0 when db=0 rise=last from=16.0n to=18.4n
meas tran tp0 when dp=0 rise=last from=16.0n to=18.4n
meas tran ta1 when da=0 rise=last from=22.9n to=25.32n
meas tran tb1 when db=0 rise=last from=22.9n to=25.32n
meas tran tp1 when dp=0 rise=last from=22.9n to=25.32n
meas tran ta2 when da=0 rise=last from=29.8n to=32.23n
meas tran tb2 when db=0 rise=last from=29.8n to=32.23n
meas tran tp2 when dp=0 rise=last from=29.8n to=32.23n
meas tran ta3 when da=0 rise=last from=36.7n to=39.15n
meas tran tb3 when db=0 rise=last from=36.7n to=39.15n
meas tran tp3 when dp=0 rise=last from=36.7n to=39.15n

* each input's offset from its ideal place, modulo the period against input 0
* Each crossing is read against the ring's own P0 in the same segment, so the
* ring's drift against the I and Q sources while its coupling capacitors
* settle does not show as spacing error.
let ra0 = ta0 - tp0
let rb0 = tb0 - tp0
let ra1 = ta1 - tp1
let rb1 = tb1 - tp1
let ra2 = ta2 - tp2
let rb2 = tb2 - tp2
let ra3 = ta3 - tp3
let rb3 = tb3 - tp3
compose offsets values ra0 rb0 ra1 rb1 ra2 rb2 ra3 rb3
let ideal = vector(8)*288e-12
let relative = offsets - ideal - offsets[0]
let wrapped = relative - 2.304e-9*floor(relative/2.304e-9 + 0.5)

* Multiplexer A carries the even phases and B the odd ones, so an offset between
* the two alternates the octants' spans and counts in the spacing error. It is also
* printed apart, with the error within each multiplexer's own four phases.
compose even values wrapped[0] wrapped[2] wrapped[4] wrapped[6]
compose odd values wrapped[1] wrapped[3] wrapped[5] wrapped[7]
let mux_offset_ps = (mean(even) - mean(odd))*1e12
let deviation_even = (even - mean(even))*1e12
let deviation_odd = (odd - mean(odd))*1e12
let within_even = vecmax(abs(deviation_even))
let within_odd = vecmax(abs(deviation_odd))
let within_mux_ps = within_even
if within_odd > within_even
  let within_mux_ps = within_odd
end
let deviation = (wrapped - mean(wrapped))*1e12
let spacing_error_ps = vecmax(abs(deviation))
echo "* deviation of inputs 0 to 7 in ps: $&deviation"
print mux_offset_ps within_mux_ps spacing_error_ps
.endc

.end
