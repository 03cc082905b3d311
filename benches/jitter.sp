ratiophase jitter: estimate from .noise at each stage's crossing, slopes from a ring-to-output transient

* estimate from .noise at each stage's crossing
* ngspice has no periodic noise and its devices are silent in transient, so every
* stage copy below is held in DC at the operating point of its own crossing.

.include spice/divider.spice
* each steering group of the array as one unit, as this bench draws no mismatch
* The drawn array is read too, because ngspice looks up the subcircuits of both
* branches of the interpolator's .if, and this command's netlist holds pi_unit alone.
.include build/sim/pi_array.spice
.param grouped_array=1
.include spice/interpolator.spice

.param ckhigh={vdd-0.05} cklow={vdd-0.45}

vdd vdd 0 {vdd}
vlo lo 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0

* slope chain: stage-3 ring to the output converter
* The command runs this part and the noise copies as two decks, so neither
* carries the other's devices.
.option klu

* 868 MHz I and Q, 100 ohm per side, 50 ps edges
vip ips 0 pulse({cklow} {ckhigh} 0.2n 50p 50p 526p 1152p)
vin ins 0 pulse({ckhigh} {cklow} 0.2n 50p 50p 526p 1152p)
vqp qps 0 pulse({cklow} {ckhigh} 0.488n 50p 50p 526p 1152p)
vqn qns 0 pulse({ckhigh} {cklow} 0.488n 50p 50p 526p 1152p)
rip ips ip 100
rin ins in 100
rqp qps qp 100
rqn qns qn 100

xtbias vdd 0 vdd tib_div tib_buf0 tib_buf1 tib_buf2 tib_buf3 tib_muxa tib_muxb tib_pi
+ tib_lco tib_lck tib_lcd1 tib_lcd2 tib_lcd3 bias

xtring vdd 0 ip in qp qn tib_div p0 p180 p45 p225 p90 p270 p135 p315 ring

* amplitude buffers at TRIM = 2
xtbuf0 vdd 0 p0 p180 b0 b180 tib_buf0 trim1 trim0 amp_buffer
xtbuf1 vdd 0 p45 p225 b45 b225 tib_buf1 trim1 trim0 amp_buffer
xtbuf2 vdd 0 p90 p270 b90 b270 tib_buf2 trim1 trim0 amp_buffer
xtbuf3 vdd 0 p135 p315 b135 b315 tib_buf3 trim1 trim0 amp_buffer

* phase bus wire estimate, as in phase_path
cwb0 b0 0 40f
cwb180 b180 0 40f
cwb45 b45 0 40f
cwb225 b225 0 40f
cwb90 b90 0 40f
cwb270 b270 0 40f
cwb135 b135 0 40f
cwb315 b315 0 40f

* octant 0: A on input 0, B on input 1
xtmuxa vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ vdd 0 0 0 0 0 0 0 rap ran tib_muxa mux8
xtmuxb vdd 0 b0 b180 b45 b225 b90 b270 b135 b315 b180 b0 b225 b45 b270 b90 b315 b135
+ 0 vdd 0 0 0 0 0 0 rbp rbn tib_muxb mux8

* steering: code 0, then code 32 from 12.25 ns (thermometer groups 3 to 6 on B)
vtmid tmid 0 pwl(0 0 12.25n 0 12.3n {vdd})
xtpi vdd 0 rap ran rbp rbn lo lo lo tmid tmid tmid tmid lo lo lo lo tib_pi pip pin interpolator

xtlco vdd 0 pip pin outp outn tib_lco level_out
cloadp outp 0 50f
cloadn outn 0 50f

* logic clock converter and dummies on the phase pairs
xtlck vdd 0 p0 p180 clk434 clk434b tib_lck level_conv
xtlcd1 vdd 0 p45 p225 dummy1p dummy1n tib_lcd1 level_conv
xtlcd2 vdd 0 p90 p270 dummy2p dummy2n tib_lcd2 level_conv
xtlcd3 vdd 0 p135 p315 dummy3p dummy3n tib_lcd3 level_conv

* defined ring start
.ic v(p0)={vdd} v(p180)={vdd-0.3} v(p45)={vdd} v(p225)={vdd-0.3}
.ic v(p90)={vdd} v(p270)={vdd-0.3} v(p135)={vdd} v(p315)={vdd-0.3}

* The converter input starts balanced, so the first carrier edges are inside the
* measured window at every corner.
.ic v(pip)={vdd-0.35} v(pin)={vdd-0.35}

* clock-pair bias copies: the whole divider twice, its clock-pair bias VB 1 mV apart
* The command runs this part as its own transient. The ring of the slope chain is no
* stand-in here, because its ideal clocks hide VB. With 40 fF on every phase, a ring on
* them moved 0.16 ps per mV at ss_hot and the whole divider 1.3 ps per mV.
.option klu
.param vb_step=1m

xvbbias vdd 0 vdd vbref vbspare1 vbspare2 vbspare3 vbspare4 vbspare5 vbspare6
+ vbspare7 vbspare8 vbspare9 vbspare10 vbspare11 vbspare12 bias
evbstep vbfollow 0 vbref 0 1
vvbstep vbstep vbfollow {vb_step}

* clock as in the whole-circuit benches, 100 ohm per side for each copy
vckp ckp_source 0 pulse(0.525 0.675 1n 50p 50p 94p 288p)
vckn ckn_source 0 pulse(0.675 0.525 1n 50p 50p 94p 288p)
rckpref ckp_source ckpref 100
rcknref ckn_source cknref 100
rckpstep ckp_source ckpstep 100
rcknstep ckn_source cknstep 100

xdivref vdd 0 ckpref cknref vbref ref0 ref180 ref45 ref225 ref90 ref270 ref135 ref315 divider
xdivstep vdd 0 ckpstep cknstep vbstep step0 step180 step45 step225 step90 step270 step135 step315 divider

* next-stage load estimate, as in the divider bench
.subckt phase_load p
xbuffer 0 p 0 0 sg13_lv_nmos w=8u l=0.26u ng=1 m=1
xconverters 0 p 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
cwire p 0 20f
.ends phase_load
xlref0 ref0 phase_load
xlref180 ref180 phase_load
xlref45 ref45 phase_load
xlref225 ref225 phase_load
xlref90 ref90 phase_load
xlref270 ref270 phase_load
xlref135 ref135 phase_load
xlref315 ref315 phase_load
xlstep0 step0 phase_load
xlstep180 step180 phase_load
xlstep45 step45 phase_load
xlstep225 step225 phase_load
xlstep90 step90 phase_load
xlstep270 step270 phase_load
xlstep135 step135 phase_load
xlstep315 step315 phase_load

* defined start, as in the whole-circuit benches
.ic v(xdivref.s1m)={vdd} v(xdivref.s1mb)={vdd-0.3} v(xdivref.s1s)={vdd} v(xdivref.s1sb)={vdd-0.3}
.ic v(xdivref.s2ip)={vdd} v(xdivref.s2in)={vdd-0.3} v(xdivref.s2q)={vdd} v(xdivref.s2qb)={vdd-0.3}
.ic v(ref0)={vdd} v(ref180)={vdd-0.3} v(ref45)={vdd} v(ref225)={vdd-0.3}
.ic v(ref90)={vdd} v(ref270)={vdd-0.3} v(ref135)={vdd} v(ref315)={vdd-0.3}
.ic v(xdivstep.s1m)={vdd} v(xdivstep.s1mb)={vdd-0.3} v(xdivstep.s1s)={vdd} v(xdivstep.s1sb)={vdd-0.3}
.ic v(xdivstep.s2ip)={vdd} v(xdivstep.s2in)={vdd-0.3} v(xdivstep.s2q)={vdd} v(xdivstep.s2qb)={vdd-0.3}
.ic v(step0)={vdd} v(step180)={vdd-0.3} v(step45)={vdd} v(step225)={vdd-0.3}
.ic v(step90)={vdd} v(step270)={vdd-0.3} v(step135)={vdd} v(step315)={vdd-0.3}

* noise copies, each held at its crossing and loaded by its real next stage
* KLU breaks .noise
.option sparse
* The DC levels below are starting values. The control block sets them from
* the transient before each noise run.

xdbias vdd 0 vdd dib_ring dib_lbuf dib_llck dib_buf dib_muxa dib_muxb dib_pi dib_lco
+ dib_8 dib_9 dib_10 dib_11 dib_12 bias

* ring latch A1 (both of its instances), transparent, at a balanced input
* Its input pair P315/P135 is held by ideal sources and its clock-pair gates
* are held at their transparent levels, so the other three latches only load it.
vlck lck 0 {vdd-0.25}
xlatch vdd 0 lck lck lck lck dib_ring lp0 lp180 lp45 lp225 lp90 lp270 lp135 lp315 ring
vlin315 lp315 0 dc {vdd-0.2} ac 1
vlin135 lp135 0 {vdd-0.2}
vlgck xlatch.xa1.gck 0 0.7
vlgckb xlatch.xa1.gckb 0 0.5
vlgck2 xlatch.xa1b.gck 0 0.7
vlgckb2 xlatch.xa1b.gckb 0 0.5
xlbuf vdd 0 lp0 lp180 lb0 lb180 dib_lbuf trim1 trim0 amp_buffer
clb0 lb0 0 40f
clb180 lb180 0 40f
xllck vdd 0 lp0 lp180 lclk lclkb dib_llck level_conv

* clock-pair bias VB, made by the bias cell and the ring's diode
* The ring above carries 16 of the divider's 40 gate-bias branches, and these four
* latches carry the 24 of stages 1 and 2, all with their clocks at AC ground.
vvbclock vbclock 0 dc {vdd-0.25} ac 1
xvbstage1m vdd 0 vbclock vbclock vbclock vbclock vbq1 vbq1b dib_ring cml_latch m=4
xvbstage1s vdd 0 vbclock vbclock vbclock vbclock vbq2 vbq2b dib_ring cml_latch m=4
xvbstage2m vdd 0 vbclock vbclock vbclock vbclock vbq3 vbq3b dib_ring cml_latch m=2
xvbstage2s vdd 0 vbclock vbclock vbclock vbclock vbq4 vbq4b dib_ring cml_latch m=2

* Stages from the buffer on sit in one DC chain. Each stage input is switched
* by noiseless resistors between its driver and an ideal source, so a noise run
* sees one stage alone while its real next stage stays connected.
.param ron=1m roff=1e12

* buffer
vdbinp dbinp 0 dc {vdd-0.2} ac 1
vdbinn dbinn 0 {vdd-0.2}
xdbuf vdd 0 dbinp dbinn db0 db180 dib_buf trim1 trim0 amp_buffer

* multiplexer inputs
rsbufp db0 mb0 {ron} noisy=0
rsbufn db180 mb180 {ron} noisy=0
rsmuxp vmb mb0 {roff} noisy=0
rsmuxn vmb mb180 {roff} noisy=0
vdmb vmb 0 dc {vdd-0.2} ac 1
vdbus dbus 0 {vdd-0.2}
cdb0 mb0 0 40f
cdb180 mb180 0 40f

xdmuxa vdd 0 mb0 mb180 dbus dbus dbus dbus dbus dbus mb180 mb0 dbus dbus dbus dbus dbus dbus
+ vdd 0 0 0 0 0 0 0 drap dran dib_muxa mux8
xdmuxb vdd 0 mb0 mb180 dbus dbus dbus dbus dbus dbus mb180 mb0 dbus dbus dbus dbus dbus dbus
+ 0 vdd 0 0 0 0 0 0 drbp drbn dib_muxb mux8

* interpolator rails
rsrap drap pap {ron} noisy=0
rsran dran pan {ron} noisy=0
rsrbp drbp pbp {ron} noisy=0
rsrbn drbn pbn {ron} noisy=0
rspap vpap pap {roff} noisy=0
rspan vpan pan {roff} noisy=0
rspbp vpbp pbp {roff} noisy=0
rspbn vpbn pbn {roff} noisy=0
vdpap vpap 0 dc {vdd-0.2} ac 1
vdpan vpan 0 {vdd-0.2}
vdpbp vpbp 0 {vdd-0.2}
vdpbn vpbn 0 {vdd-0.2}

vdmid dmid 0 0
xdpi vdd 0 pap pan pbp pbn lo lo lo dmid dmid dmid dmid lo lo lo lo dib_pi dpip dpin interpolator

* output converter
rspip dpip lcp {ron} noisy=0
rspin dpin lcn {ron} noisy=0
rslcp vlcp lcp {roff} noisy=0
rslcn vlcn lcn {roff} noisy=0
vdlcp vlcp 0 dc {vdd-0.25} ac 1
vdlcn vlcn 0 {vdd-0.25}
xdlc vdd 0 lcp lcn dop don dib_lco level_out
cdop dop 0 50f
cdon don 0 50f

* poly resistor noise check: each kit resistor against a plain resistor of its value,
* each into a noiseless 100 kohm
vchk chk 0 dc 0.1 ac 1
xrchk_sil chk csil 0 rsil w=1e-6 l=20e-6 m=1 b=0
rlsil csil 0 100k noisy=0
xrchk_ppd chk cppd 0 rppd w=1e-6 l=4e-6 m=1 b=0
rlppd cppd 0 100k noisy=0
rref chk cref 1k
rlref cref 0 100k noisy=0

.control
save v(vdd) v(p0) v(p180) v(b0) v(b180) v(rap) v(ran) v(rbp) v(rbn) v(pip) v(pin)
save v(xtlco.ya) v(xtlco.yb) v(xtlco.cp) v(xtlco.cn) v(xtring.xa1.gck) v(xtring.xa1.gckb)
option numdgt=9

* Results are kept as variables, because vectors stay in the plot of their analysis.
* Slopes are read from 9.6 ns. At ss_hot the interpolator output still carries an
* offset from its balanced start until about 8 ns, and the converter misses a window
* that starts at 5 ns. Code 32 is read from 16 ns, 3.7 ns after its steering moves.
let tstart = 9.6n
let tstop = 12.2n
let tstart32 = 16n
let tstop32 = 18.6n
let half = 5p

* one transient, code 0 and then code 32
* A 14 ps step read the sum within 0.2% of a 10 ps step at ss_hot, and 10 ps
* read every stage term within 0.3% of a 4 ps step at tt.
tran 14p 18.6n
let dlat = v(p0) - v(p180)
let dbuf = v(b0) - v(b180)
let dra = v(rap) - v(ran)
let dpi = v(pip) - v(pin)
let dlc = v(pip) - v(pin)
let dinv = v(xtlco.ya) - v(xtlco.yb)
let dslice = v(xtlco.cp) - v(xtlco.cn)
let vsup = v(vdd)[0]
set vsup = "$&vsup"

* slope of each node at its rising crossing
foreach node dlat dbuf dra dpi dlc dinv dslice
  meas tran t_$node when $node=0 rise=1 from=$&tstart to=$&tstop
  let t1 = t_$node - half
  let t2 = t_$node + half
  meas tran v1_$node find $node at=$&t1
  meas tran v2_$node find $node at=$&t2
  let slope = (v2_$node - v1_$node)/(2*half)
  set slope0_$node = "$&slope"
  let tcross = t_$node
  set cross0_$node = "$&tcross"
end

meas tran cm_latch find v(p0) at=$cross0_dlat
meas tran gck_high max v(xtring.xa1.gck) from=$&tstart to=$&tstop
meas tran gckb_low min v(xtring.xa1.gckb) from=$&tstart to=$&tstop
meas tran cm_buffer find v(b0) at=$cross0_dbuf
meas tran rap0 find v(rap) at=$cross0_dra
meas tran ran0 find v(ran) at=$cross0_dra
meas tran rbp0 find v(rbp) at=$cross0_dra
meas tran rbn0 find v(rbn) at=$cross0_dra
meas tran cm_pi find v(pip) at=$cross0_dpi
set cm_latch = "$&cm_latch"
set gck_high = "$&gck_high"
set gckb_low = "$&gckb_low"
set cm_buffer = "$&cm_buffer"
set rap0 = "$&rap0"
set ran0 = "$&ran0"
set rbp0 = "$&rbp0"
set rbn0 = "$&rbn0"
set cm_pi = "$&cm_pi"

* code 32
let dra = v(rap) - v(ran)
let drb = v(rbp) - v(rbn)
let dsum = dra + drb
let dpi = v(pip) - v(pin)
let dlc = v(pip) - v(pin)
let dinv = v(xtlco.ya) - v(xtlco.yb)
let dslice = v(xtlco.cp) - v(xtlco.cn)

foreach node dpi dlc dinv dslice
  meas tran t_$node when $node=0 rise=1 from=$&tstart32 to=$&tstop32
  let t1 = t_$node - half
  let t2 = t_$node + half
  meas tran v1_$node find $node at=$&t1
  meas tran v2_$node find $node at=$&t2
  let slope = (v2_$node - v1_$node)/(2*half)
  set slope32_$node = "$&slope"
end

* The output crosses a delay after the rail sum does. The rails are read where
* their sum crosses, so that the DC copy sits at its balance.
meas tran t_sum when dsum=0 rise=1 from=$&tstart32 to=$&tstop32
meas tran rap32 find v(rap) at=$&t_sum
meas tran ran32 find v(ran) at=$&t_sum
meas tran rbp32 find v(rbp) at=$&t_sum
meas tran rbn32 find v(rbn) at=$&t_sum
set rap32 = "$&rap32"
set ran32 = "$&ran32"
set rbp32 = "$&rbp32"
set rbn32 = "$&rbn32"

echo "* crossing levels and slopes from the transient"
let slope_latch_mv_ps = $slope0_dlat*1e-9
let slope_buffer_mv_ps = $slope0_dbuf*1e-9
let slope_mux_mv_ps = $slope0_dra*1e-9
let slope_pi0_mv_ps = $slope0_dpi*1e-9
let slope_pi32_mv_ps = $slope32_dpi*1e-9
let slope_lc0_mv_ps = $slope0_dlc*1e-9
let slope_lc32_mv_ps = $slope32_dlc*1e-9
let slope_inv0_mv_ps = $slope0_dinv*1e-9
let slope_inv32_mv_ps = $slope32_dinv*1e-9
let slope_slice0_mv_ps = $slope0_dslice*1e-9
let slope_slice32_mv_ps = $slope32_dslice*1e-9
print slope_latch_mv_ps slope_buffer_mv_ps slope_mux_mv_ps slope_pi0_mv_ps slope_pi32_mv_ps
print slope_lc0_mv_ps slope_lc32_mv_ps slope_inv0_mv_ps slope_inv32_mv_ps slope_slice0_mv_ps slope_slice32_mv_ps
echo "* levels in V: latch common mode $cm_latch, clock gates $gck_high and $gckb_low"
echo "* levels in V: buffer common mode $cm_buffer, interpolator common mode $cm_pi"
echo "* levels in V: code 0 rails $rap0 $ran0 $rbp0 $rbn0"
echo "* levels in V: code 32 rails $rap32 $ran32 $rbp32 $rbn32"

* clock-pair bias runs
* Each phase pair of the stepped divider is read against the reference divider in
* the last ring period. The four pairs settle over about 25 ns, in both directions,
* and a longer run costs 0.5 s per ns. At 16.5 ns their mean read 1.97, 0.51, 0.55
* and 0.86 ps per mV at ss_hot, tt, ss_cold and ff_cold, where 40 ns read 1.88, 0.58,
* 0.51 and 0.84 (the sign changes between corners). At 40 ns and ss_hot a step of
* -1 mV read 3% more per mV than the +1 mV used here.
save v(vbref) v(vbstep) v(ref0) v(ref180) v(ref45) v(ref225) v(ref90) v(ref270) v(ref135) v(ref315)
save v(step0) v(step180) v(step45) v(step225) v(step90) v(step270) v(step135) v(step315)
option numdgt=9
let vb_start = 14.2n
let vb_stop = 16.5n
tran 20p 16.5n
let step = (v(vbstep)[0] - v(vbref)[0])*1e3
set vb_step_mv = "$&step"
let dref0 = v(ref0) - v(ref180)
let dstep0 = v(step0) - v(step180)
let dref45 = v(ref45) - v(ref225)
let dstep45 = v(step45) - v(step225)
let dref90 = v(ref90) - v(ref270)
let dstep90 = v(step90) - v(step270)
let dref135 = v(ref135) - v(ref315)
let dstep135 = v(step135) - v(step315)
foreach phase 0 45 90 135
  meas tran tref$phase when dref$phase=0 rise=1 from=$&vb_start to=$&vb_stop
  meas tran tstep$phase when dstep$phase=0 rise=1 from=$&vb_start to=$&vb_stop
  let shift = (tstep$phase - tref$phase)*1e12
  set vb_shift$phase = "$&shift"
end

* noise runs, code 0 first
* The transient's save list would leave the noise and op plots empty.
delete all

alter vlin315 dc = $cm_latch
alter vlin135 dc = $cm_latch
alter vlgck dc = $gck_high
alter vlgckb dc = $gckb_low
alter vdbinp dc = $cm_latch
alter vdbinn dc = $cm_latch
alter vdmb dc = $cm_buffer
alter vdbus dc = $cm_buffer
alter vdlcp dc = $cm_pi
alter vdlcn dc = $cm_pi

* ring latch
noise v(lp0,lp180) vlin315 dec 20 10k 1g
set n_latch = "$&onoise_total"
op
let offset = (v(lp0) - v(lp180))*1e3
set offset_latch_mv = "$&offset"

* clock-pair bias VB, its output noise alone
* VB is read where it is made, so the gate-bias resistors' pole near 60 MHz is
* not credited, and most of VB's noise lies above it. The held clock is only the
* input that .noise asks for.
noise v(dib_ring) vvbclock dec 20 10k 1g
set n_clock_bias = "$&onoise_total"

* buffer, into both multiplexers
noise v(db0,db180) vdbinp dec 20 10k 1g
set n_buffer = "$&onoise_total"
op
let offset = (v(db0) - v(db180))*1e3
set offset_buffer_mv = "$&offset"

* multiplexer A, its selected input from the ideal source, into the interpolator at code 0
alter rsbufp = 1e12
alter rsbufn = 1e12
alter rsmuxp = 1e-3
alter rsmuxn = 1e-3
noise v(drap,dran) vdmb dec 20 10k 1g
set n_mux = "$&onoise_total"
op
let offset = (v(drap) - v(dran))*1e3
set offset_mux_mv = "$&offset"

* interpolator at code 0, rails from the ideal sources, into the converter
alter rsrap = 1e12
alter rsran = 1e12
alter rsrbp = 1e12
alter rsrbn = 1e12
alter rspap = 1e-3
alter rspan = 1e-3
alter rspbp = 1e-3
alter rspbn = 1e-3
alter vdpap dc = $rap0
alter vdpan dc = $ran0
alter vdpbp dc = $rbp0
alter vdpbn dc = $rbn0
noise v(dpip,dpin) vdpap dec 20 10k 1g
set n_pi0 = "$&onoise_total"
op
let offset = (v(dpip) - v(dpin))*1e3
set offset_pi0_mv = "$&offset"

* interpolator at code 32
alter @vdmid[dc] = $vsup
alter vdpap dc = $rap32
alter vdpan dc = $ran32
alter vdpbp dc = $rbp32
alter vdpbn dc = $rbn32
noise v(dpip,dpin) vdpap dec 20 10k 1g
set n_pi32 = "$&onoise_total"
op
let offset = (v(dpip) - v(dpin))*1e3
set offset_pi32_mv = "$&offset"

* converter, referred to its input
* Its two preamplifiers are linear, but the comparators behind them slew through
* their crossing, so their output noise at the balanced point over the output slope
* overstates the jitter. The converter, preamplifiers included, is taken as its
* input-referred noise over the input slope, and the two figures at its comparator
* and inverter outputs are printed as upper bounds only.
alter rspip = 1e12
alter rspin = 1e12
alter rslcp = 1e-3
alter rslcn = 1e-3
noise v(xdlc.ya,xdlc.yb) vdlcp dec 20 10k 1g
set n_lc = "$&inoise_total"
set n_inv = "$&onoise_total"
noise v(xdlc.cp,xdlc.cn) vdlcp dec 20 10k 1g
set n_slice = "$&onoise_total"
op
let offset = (v(lcp) - v(lcn))*1e3
set offset_lc_mv = "$&offset"
let offset = (v(xdlc.ya) - v(xdlc.yb))*1e3
set offset_inv_mv = "$&offset"

* poly resistors against a plain resistor of the same value, at 1 MHz
let r_sil_ohm = 100k*(v(chk) - v(csil))/v(csil)
let r_ppd_ohm = 100k*(v(chk) - v(cppd))/v(cppd)
set r_sil_ohm = "$&r_sil_ohm"
set r_ppd_ohm = "$&r_ppd_ohm"
noise v(csil) vchk lin 1 1meg 1meg
set e_sil = "$&onoise_spectrum"
noise v(cppd) vchk lin 1 1meg 1meg
set e_ppd = "$&onoise_spectrum"
alter rref = $r_sil_ohm
noise v(cref) vchk lin 1 1meg 1meg
set e_ref_sil = "$&onoise_spectrum"
alter rref = $r_ppd_ohm
noise v(cref) vchk lin 1 1meg 1meg
set e_ref_ppd = "$&onoise_spectrum"

setplot const
echo "* DC offset of each copy at its crossing"
let offset_latch_mv = $offset_latch_mv
let offset_buffer_mv = $offset_buffer_mv
let offset_mux_mv = $offset_mux_mv
let offset_pi0_mv = $offset_pi0_mv
let offset_pi32_mv = $offset_pi32_mv
let offset_lc_mv = $offset_lc_mv
let offset_inv_mv = $offset_inv_mv
print offset_latch_mv offset_buffer_mv offset_mux_mv offset_pi0_mv offset_pi32_mv offset_lc_mv offset_inv_mv

echo "* poly resistor noise density over a plain resistor's, 1 MHz"
let r_sil_ohm = $r_sil_ohm
let r_ppd_ohm = $r_ppd_ohm
let rsil_noise_ratio = $e_sil/$e_ref_sil
let rppd_noise_ratio = $e_ppd/$e_ref_ppd
print r_sil_ohm r_ppd_ohm rsil_noise_ratio rppd_noise_ratio

* jitter per stage and in quadrature
echo "* estimate from .noise at each stage's crossing"
let noise_latch_uv = $n_latch*1e6
let noise_buffer_uv = $n_buffer*1e6
let noise_mux_uv = $n_mux*1e6
let noise_pi0_uv = $n_pi0*1e6
let noise_pi32_uv = $n_pi32*1e6
let noise_lc_uv = $n_lc*1e6
let noise_inv_uv = $n_inv*1e6
let noise_slice_uv = $n_slice*1e6
let noise_clock_bias_uv = $n_clock_bias*1e6
print noise_latch_uv noise_buffer_uv noise_mux_uv noise_pi0_uv noise_pi32_uv noise_lc_uv noise_inv_uv noise_slice_uv
print noise_clock_bias_uv

let slope_lc = $slope0_dlc
if $slope32_dlc < $slope0_dlc
  let slope_lc = $slope32_dlc
end
let slope_inv = abs($slope0_dinv)
if abs($slope32_dinv) < slope_inv
  let slope_inv = abs($slope32_dinv)
end
let slope_slice = abs($slope0_dslice)
if abs($slope32_dslice) < slope_slice
  let slope_slice = abs($slope32_dslice)
end

let stage_latch_ps = $n_latch/$slope0_dlat*1e12
* three divider stages, each counted as the ring latch
* The latch copy holds its clock-pair gates on ideal sources, so this term has the
* latch's own devices but neither VB nor the gate-bias resistors.
let stage_divider_ps = sqrt(3)*stage_latch_ps
let stage_buffer_ps = $n_buffer/$slope0_dbuf*1e12
let stage_mux_ps = $n_mux/$slope0_dra*1e12
let stage_interpolator_code0_ps = $n_pi0/$slope0_dpi*1e12
let stage_interpolator_mid_ps = $n_pi32/$slope32_dpi*1e12
let stage_interpolator_ps = stage_interpolator_code0_ps
if stage_interpolator_mid_ps > stage_interpolator_code0_ps
  let stage_interpolator_ps = stage_interpolator_mid_ps
end
let stage_converter_ps = $n_lc/slope_lc*1e12
let converter_comparator_bound_ps = $n_inv/slope_inv*1e12
let converter_output_bound_ps = $n_slice/slope_slice*1e12
* VB moves every clock pair of the divider at once, so its term is the whole
* divider's delay per mV from the bias copies.
let stage_clock_bias_ps = $n_clock_bias*1e3*abs($vb_delay_ps_per_mv)
let rms_ps = sqrt(stage_divider_ps^2 + stage_clock_bias_ps^2 + stage_buffer_ps^2 + stage_mux_ps^2 + stage_interpolator_ps^2 + stage_converter_ps^2)
print stage_latch_ps stage_divider_ps stage_buffer_ps stage_mux_ps
print stage_interpolator_code0_ps stage_interpolator_mid_ps stage_interpolator_ps
print stage_converter_ps converter_comparator_bound_ps converter_output_bound_ps
print stage_clock_bias_ps
print rms_ps
.endc

.end
