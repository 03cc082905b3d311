* supplies, reset, trim and the code source of the whole-circuit testbenches
* The including deck names its code sequence and instantiates the IP.
.include spice/divider.spice
.include spice/interpolator.spice
.include spice/ratiophase.spice
* The controller's outputs move at the routed block's latest clock-to-output delay, from
* the Liberty corner of this supply (1.08 V slow, 1.2 V typical, 1.32 V fast).
.include build/flow/controller_delay.sp
.param controller_delay={vdd < 1.14 ? controller_delay_slow : vdd > 1.26 ? controller_delay_fast : controller_delay_typ}
.model phase_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/phase_ctrl_cosim.so" delay={controller_delay}

* XSPICE devices cut the truncation tolerance to 1, which triples the step count of
* these runs for no gain in phase accuracy, so it is set back to the usual 7.
.option xtrtol=7

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reset asserted by an edge, so the co-simulated controller sees it, and released
* once the divider runs
vrstn rstn_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 5n 0 5.05n {vdd})
rrstn rstn_source rstn 100
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0

* code source, a state machine stepped by UPD
aupd [upd] [d_upd] code_in
.model code_in adc_bridge(in_low=0.4 in_high=0.7 rise_delay=10p fall_delay=10p)
vhold hold 0 0
ahold [hold] [d_hold] code_in
acode [d_hold] d_upd d_hold [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] code_source
acodeout [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [code8 code7 code6 code5 code4 code3 code2 code1 code0] code_out
.model code_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)

* each output into 50 fF
cloadp outp 0 50f
cloadn outn 0 50f
cupd upd 0 20f

.save v(outp) v(outn) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.save i(vdd) i(vddd) v(vdd)
