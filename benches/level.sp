level converter, 434 MHz CML input at 0.15 V and 0.3 V differential peak, 50 fF loads

.param f0=434e6 vcm=0.95 rsrc=300

* Interpolator stand-in: sine around its common mode, through its load resistance
vpa spa 0 sin({vcm} 0.075 {f0} 0 0 0)
vna sna 0 sin({vcm} 0.075 {f0} 0 0 180)
rpa spa inpa {rsrc}
rna sna inna {rsrc}
vpb spb 0 sin({vcm} 0.15 {f0} 0 0 0)
vnb snb 0 sin({vcm} 0.15 {f0} 0 0 180)
rpb spb inpb {rsrc}
rnb snb innb {rsrc}

* Divider P0/P180 pair for the clock converter
vpc spc 0 sin({vcm} 0.175 {f0} 0 0 0)
vnc snc 0 sin({vcm} 0.175 {f0} 0 0 180)
rpc spc inpc {rsrc}
rnc snc innc {rsrc}

* Supplies, one per converter so that each current is read alone
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vbias vbias 0 {vdd}

* IBIAS from an ideal 20 uA source, standing in for one bias cell output
iba vbias iba 20u
ibb vbias ibb 20u
ibc vbias ibc 20u

xa vdda 0 inpa inna outpa outna iba level_conv
xb vddb 0 inpb innb outpb outnb ibb level_conv
cpa outpa 0 50f
cna outna 0 50f
cpb outpb 0 50f
cnb outnb 0 50f

* Clock converter into the logic: a kit buffer input plus 10 fF of wire
xc vddc 0 inpc innc clk clkn ibc level_conv
xclkbuf clkbuf clk vddc 0 sg13g2_buf_1
cclk clk 0 10f
cclkn clkn 0 10f

.control
save v(clk) v(inpa) v(inna) v(inpb) v(innb) v(outpa) v(outna) v(outpb) v(outnb) i(vdda) i(vddb) v(vdda)
tran 2p 45n

meas tran supply AVG v(vdda) FROM=1n TO=2n
let half = supply/2
let low = supply*0.2
let high = supply*0.8

* 0.15 V input: duty at VDD/2, one period from the 16th rising edge
meas tran t_period_a TRIG v(outpa) VAL=$&half RISE=16 TARG v(outpa) VAL=$&half RISE=17
meas tran t_rise_pa WHEN v(outpa)=$&half RISE=16
meas tran t_fall_pa WHEN v(outpa)=$&half FALL=16
meas tran t_fall_pa2 WHEN v(outpa)=$&half FALL=17
let tfall = t_fall_pa2
if t_fall_pa > t_rise_pa
  let tfall = t_fall_pa
end
let duty_pct = (tfall - t_rise_pa)/t_period_a*100
print duty_pct
meas tran t_rise_na WHEN v(outna)=$&half RISE=16
meas tran t_fall_na WHEN v(outna)=$&half FALL=16
meas tran t_fall_na2 WHEN v(outna)=$&half FALL=17
let tfall = t_fall_na2
if t_fall_na > t_rise_na
  let tfall = t_fall_na
end
let duty_pct = (tfall - t_rise_na)/t_period_a*100
print duty_pct
meas tran t_in_a WHEN v(inpa)=v(inna) RISE=16
meas tran t_out_a WHEN v(outpa)=$&half RISE=16
meas tran t_out_a2 WHEN v(outpa)=$&half RISE=17
let tout = t_out_a2
if t_out_a > t_in_a
  let tout = t_out_a
end
let delay_ps = (tout - t_in_a)*1e12
print delay_ps
meas tran t_20_a WHEN v(outpa)=$&low RISE=16
meas tran t_80_a WHEN v(outpa)=$&high RISE=16
let rise_ps = (t_80_a - t_20_a)*1e12
print rise_ps
meas tran i_a AVG i(vdda) FROM=30n TO=39.2166n
let current_ma = -i_a*1e3
print current_ma

* 0.3 V input
meas tran t_period_b TRIG v(outpb) VAL=$&half RISE=16 TARG v(outpb) VAL=$&half RISE=17
meas tran t_rise_pb WHEN v(outpb)=$&half RISE=16
meas tran t_fall_pb WHEN v(outpb)=$&half FALL=16
meas tran t_fall_pb2 WHEN v(outpb)=$&half FALL=17
let tfall = t_fall_pb2
if t_fall_pb > t_rise_pb
  let tfall = t_fall_pb
end
let duty_pct = (tfall - t_rise_pb)/t_period_b*100
print duty_pct
meas tran t_rise_nb WHEN v(outnb)=$&half RISE=16
meas tran t_fall_nb WHEN v(outnb)=$&half FALL=16
meas tran t_fall_nb2 WHEN v(outnb)=$&half FALL=17
let tfall = t_fall_nb2
if t_fall_nb > t_rise_nb
  let tfall = t_fall_nb
end
let duty_pct = (tfall - t_rise_nb)/t_period_b*100
print duty_pct
meas tran t_in_b WHEN v(inpb)=v(innb) RISE=16
meas tran t_out_b WHEN v(outpb)=$&half RISE=16
meas tran t_out_b2 WHEN v(outpb)=$&half RISE=17
let tout = t_out_b2
if t_out_b > t_in_b
  let tout = t_out_b
end
let delay_ps = (tout - t_in_b)*1e12
print delay_ps
meas tran t_20_b WHEN v(outpb)=$&low RISE=16
meas tran t_80_b WHEN v(outpb)=$&high RISE=16
let rise_ps = (t_80_b - t_20_b)*1e12
print rise_ps
meas tran i_b AVG i(vddb) FROM=30n TO=39.2166n
let current_ma = -i_b*1e3
print current_ma

* CLK434
meas tran t_period_c TRIG v(clk) VAL=$&half RISE=16 TARG v(clk) VAL=$&half RISE=17
meas tran t_rise_c WHEN v(clk)=$&half RISE=16
meas tran t_fall_c WHEN v(clk)=$&half FALL=16
meas tran t_fall_c2 WHEN v(clk)=$&half FALL=17
let tfall = t_fall_c2
if t_fall_c > t_rise_c
  let tfall = t_fall_c
end
let clk_duty_pct = (tfall - t_rise_c)/t_period_c*100
print clk_duty_pct
.endc

.end
