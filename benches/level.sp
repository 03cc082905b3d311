level converter, 434 MHz CML input at 0.15 V and 0.3 V differential peak and from an interpolator stand-in, 50 fF loads

.param vcm=0.95 rsrc=300

* Interpolator stand-in, a sine through its load resistance. Its sign flips
* at a rising zero crossing (t_step), which moves every later edge by half
* a period, as a 180 degree code step does.
.param period=2304p t_step={6*period}
bpa spa 0 v = {vcm} + 0.075*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
bna sna 0 v = {vcm} - 0.075*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
rpa spa inpa {rsrc}
rna sna inna {rsrc}
bpb spb 0 v = {vcm} + 0.15*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
bnb snb 0 v = {vcm} - 0.15*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
rpb spb inpb {rsrc}
rnb snb innb {rsrc}

bpe spe 0 v = {vcm} + 0.075*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
bne sne 0 v = {vcm} - 0.075*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
rpe spe inpe {rsrc}
rne sne inne {rsrc}
bpf spf 0 v = {vcm} + 0.15*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
bnf snf 0 v = {vcm} - 0.15*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
rpf spf inpf {rsrc}
rnf snf innf {rsrc}

* Interpolator output as the drawn array leaves it at ss_cold: the units as current
* sinks into their 350 ohm rsil loads, with 0.9 pF a side and 137 fF across for the
* extracted wiring and the unit drains. That gives 36 mV peak and 0.10 mV/ps at the
* crossing, as the top bench at ss_cold showed with the extracted array.
xrlpd vddl inpd 0 rsil w=2e-6 l=98.7e-6 m=1 b=0
xrlnd vddl innd 0 rsil w=2e-6 l=98.7e-6 m=1 b=0
cgpd inpd 0 0.9p
cgnd innd 0 0.9p
cxd inpd innd 137f
bipd inpd 0 i = 0.53m + 0.085m*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)
bind innd 0 i = 0.53m - 0.085m*sin(2*pi*time/{period})*(time < {t_step} ? 1 : -1)

* Divider P0/P180 pair for the clock converter
vpc spc 0 sin({vcm} 0.175 {1/period} 0 0 0)
vnc snc 0 sin({vcm} 0.175 {1/period} 0 0 180)
rpc spc inpc {rsrc}
rnc snc innc {rsrc}

* Supplies, one per converter so that each current is read alone
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}
vdde vdde 0 {vdd}
vddf vddf 0 {vdd}
vbias vbias 0 {vdd}

* IBIAS from an ideal 20 uA source, standing in for one bias cell output
iba vbias iba 20u
ibb vbias ibb 20u
ibc vbias ibc 20u
ibd vbias ibd 20u
ibe vbias ibe 20u
ibf vbias ibf 20u

xa vdda 0 inpa inna outpa outna iba level_conv
xb vddb 0 inpb innb outpb outnb ibb level_conv
cpa outpa 0 50f
cna outna 0 50f
cpb outpb 0 50f
cnb outnb 0 50f
* output converters: on the interpolator stand-in, and at 0.15 V and 0.3 V
xd vddd 0 inpd innd outpd outnd ibd level_out
xe vdde 0 inpe inne outpe outne ibe level_out
xf vddf 0 inpf innf outpf outnf ibf level_out
cpe outpe 0 50f
cne outne 0 50f
cpf outpf 0 50f
cnf outnf 0 50f
cpd outpd 0 50f
cnd outnd 0 50f

* Clock converter into a kit buffer input plus 10 fF of wire
xc vddc 0 inpc innc clk clkn ibc level_conv
xclkbuf clkbuf clk vddc 0 sg13g2_buf_1
cclk clk 0 10f
cclkn clkn 0 10f

.control
save v(clk) v(inpa) v(inna) v(inpb) v(innb) v(outpa) v(outna) v(outpb) v(outnb) i(vdda) i(vddb) v(vdda)
save v(inpd) v(innd) v(outpd) v(outnd) i(vddd)
save v(inpe) v(inne) v(outpe) v(outne) i(vdde) v(inpf) v(innf) v(outpf) v(outnf) i(vddf)
* A 4 ps step read every duty within 0.002% and every settling figure to the
* 0.01 ps printed of a 2 ps step at tt, in about half the CPU time.
tran 4p 45n

* edges are counted from 36 ns, well after the phase step
let start = 36n
meas tran supply AVG v(vdda) FROM=1n TO=2n
let half = supply/2
let low = supply*0.2
let high = supply*0.8

* 0.15 V input
meas tran t_rise_pa WHEN v(outpa)=$&half RISE=1 TD=$&start
meas tran t_next_pa WHEN v(outpa)=$&half RISE=2 TD=$&start
meas tran t_fall_pa WHEN v(outpa)=$&half FALL=1 TD=$&t_rise_pa
let duty_pct = (t_fall_pa - t_rise_pa)/(t_next_pa - t_rise_pa)*100
print duty_pct
meas tran t_rise_na WHEN v(outna)=$&half RISE=1 TD=$&start
meas tran t_next_na WHEN v(outna)=$&half RISE=2 TD=$&start
meas tran t_fall_na WHEN v(outna)=$&half FALL=1 TD=$&t_rise_na
let duty_pct = (t_fall_na - t_rise_na)/(t_next_na - t_rise_na)*100
print duty_pct
meas tran t_in_a WHEN v(inpa)=v(inna) RISE=1 TD=$&start
meas tran t_out_a WHEN v(outpa)=$&half RISE=1 TD=$&t_in_a
let delay_ps = (t_out_a - t_in_a)*1e12
print delay_ps
meas tran t_low_a WHEN v(outpa)=$&low RISE=1 TD=$&start
meas tran t_high_a WHEN v(outpa)=$&high RISE=1 TD=$&t_low_a
let rise_ps = (t_high_a - t_low_a)*1e12
print rise_ps
meas tran i_a AVG i(vdda) FROM=30n TO=39.2166n
let current_ma = -i_a*1e3
print current_ma

* 0.3 V input
meas tran t_rise_pb WHEN v(outpb)=$&half RISE=1 TD=$&start
meas tran t_next_pb WHEN v(outpb)=$&half RISE=2 TD=$&start
meas tran t_fall_pb WHEN v(outpb)=$&half FALL=1 TD=$&t_rise_pb
let duty_pct = (t_fall_pb - t_rise_pb)/(t_next_pb - t_rise_pb)*100
print duty_pct
meas tran t_rise_nb WHEN v(outnb)=$&half RISE=1 TD=$&start
meas tran t_next_nb WHEN v(outnb)=$&half RISE=2 TD=$&start
meas tran t_fall_nb WHEN v(outnb)=$&half FALL=1 TD=$&t_rise_nb
let duty_pct = (t_fall_nb - t_rise_nb)/(t_next_nb - t_rise_nb)*100
print duty_pct
meas tran t_in_b WHEN v(inpb)=v(innb) RISE=1 TD=$&start
meas tran t_out_b WHEN v(outpb)=$&half RISE=1 TD=$&t_in_b
let delay_ps = (t_out_b - t_in_b)*1e12
print delay_ps
meas tran t_low_b WHEN v(outpb)=$&low RISE=1 TD=$&start
meas tran t_high_b WHEN v(outpb)=$&high RISE=1 TD=$&t_low_b
let rise_ps = (t_high_b - t_low_b)*1e12
print rise_ps
meas tran i_b AVG i(vddb) FROM=30n TO=39.2166n
let current_ma = -i_b*1e3
print current_ma

* interpolator stand-in
meas tran t_rise_pd WHEN v(outpd)=$&half RISE=1 TD=$&start
meas tran t_next_pd WHEN v(outpd)=$&half RISE=2 TD=$&start
meas tran t_fall_pd WHEN v(outpd)=$&half FALL=1 TD=$&t_rise_pd
let duty_pct = (t_fall_pd - t_rise_pd)/(t_next_pd - t_rise_pd)*100
print duty_pct
meas tran t_rise_nd WHEN v(outnd)=$&half RISE=1 TD=$&start
meas tran t_next_nd WHEN v(outnd)=$&half RISE=2 TD=$&start
meas tran t_fall_nd WHEN v(outnd)=$&half FALL=1 TD=$&t_rise_nd
let duty_pct = (t_fall_nd - t_rise_nd)/(t_next_nd - t_rise_nd)*100
print duty_pct
meas tran t_in_d WHEN v(inpd)=v(innd) RISE=1 TD=$&start
meas tran t_out_d WHEN v(outpd)=$&half RISE=1 TD=$&t_in_d
let delay_ps = (t_out_d - t_in_d)*1e12
print delay_ps
meas tran i_d AVG i(vddd) FROM=30n TO=39.2166n
let current_ma = -i_d*1e3
print current_ma

* output converter at 0.15 V
meas tran t_rise_pe WHEN v(outpe)=$&half RISE=1 TD=$&start
meas tran t_next_pe WHEN v(outpe)=$&half RISE=2 TD=$&start
meas tran t_fall_pe WHEN v(outpe)=$&half FALL=1 TD=$&t_rise_pe
let duty_pct = (t_fall_pe - t_rise_pe)/(t_next_pe - t_rise_pe)*100
print duty_pct
meas tran t_rise_ne WHEN v(outne)=$&half RISE=1 TD=$&start
meas tran t_next_ne WHEN v(outne)=$&half RISE=2 TD=$&start
meas tran t_fall_ne WHEN v(outne)=$&half FALL=1 TD=$&t_rise_ne
let duty_pct = (t_fall_ne - t_rise_ne)/(t_next_ne - t_rise_ne)*100
print duty_pct
meas tran t_in_e WHEN v(inpe)=v(inne) RISE=1 TD=$&start
meas tran t_out_e WHEN v(outpe)=$&half RISE=1 TD=$&t_in_e
let delay_ps = (t_out_e - t_in_e)*1e12
print delay_ps
meas tran i_e AVG i(vdde) FROM=30n TO=39.2166n
let current_ma = -i_e*1e3
print current_ma

* output converter at 0.3 V
meas tran t_rise_pf WHEN v(outpf)=$&half RISE=1 TD=$&start
meas tran t_next_pf WHEN v(outpf)=$&half RISE=2 TD=$&start
meas tran t_fall_pf WHEN v(outpf)=$&half FALL=1 TD=$&t_rise_pf
let duty_pct = (t_fall_pf - t_rise_pf)/(t_next_pf - t_rise_pf)*100
print duty_pct
meas tran t_rise_nf WHEN v(outnf)=$&half RISE=1 TD=$&start
meas tran t_next_nf WHEN v(outnf)=$&half RISE=2 TD=$&start
meas tran t_fall_nf WHEN v(outnf)=$&half FALL=1 TD=$&t_rise_nf
let duty_pct = (t_fall_nf - t_rise_nf)/(t_next_nf - t_rise_nf)*100
print duty_pct
meas tran t_in_f WHEN v(inpf)=v(innf) RISE=1 TD=$&start
meas tran t_out_f WHEN v(outpf)=$&half RISE=1 TD=$&t_in_f
let delay_ps = (t_out_f - t_in_f)*1e12
print delay_ps
meas tran i_f AVG i(vddf) FROM=30n TO=39.2166n
let current_ma = -i_f*1e3
print current_ma

* phase step
let period = 2304p
let t_step = 6*period
let t_before = t_step - 2*period
let t_check = t_step + 7n
let t_window = t_step + 9.22n

* Only one rising edge fits between 7 ns and 9.22 ns after the step. It is
* held against the edge nine periods later, where the phase has settled.
meas tran t_pre_a WHEN v(outpa)=v(outna) RISE=1 TD=$&t_before
meas tran t_early_a WHEN v(outpa)=v(outna) RISE=1 TD=$&t_check
meas tran t_late_a WHEN v(outpa)=v(outna) RISE=10 TD=$&t_check
let cycles = floor((t_early_a - t_pre_a)/period)
let step_shift_ps = (t_early_a - t_pre_a - cycles*period)*1e12
print step_shift_ps
let step_settle_ps = abs(t_late_a - t_early_a - 9*period)*1e12
if t_early_a > t_window
  let step_settle_ps = 1e3
end
print step_settle_ps

meas tran t_pre_b WHEN v(outpb)=v(outnb) RISE=1 TD=$&t_before
meas tran t_early_b WHEN v(outpb)=v(outnb) RISE=1 TD=$&t_check
meas tran t_late_b WHEN v(outpb)=v(outnb) RISE=10 TD=$&t_check
let cycles = floor((t_early_b - t_pre_b)/period)
let step_shift_ps = (t_early_b - t_pre_b - cycles*period)*1e12
print step_shift_ps
let step_settle_ps = abs(t_late_b - t_early_b - 9*period)*1e12
if t_early_b > t_window
  let step_settle_ps = 1e3
end
print step_settle_ps

meas tran t_pre_d WHEN v(outpd)=v(outnd) RISE=1 TD=$&t_before
meas tran t_early_d WHEN v(outpd)=v(outnd) RISE=1 TD=$&t_check
meas tran t_late_d WHEN v(outpd)=v(outnd) RISE=10 TD=$&t_check
let cycles = floor((t_early_d - t_pre_d)/period)
let step_shift_ps = (t_early_d - t_pre_d - cycles*period)*1e12
print step_shift_ps
let step_settle_ps = abs(t_late_d - t_early_d - 9*period)*1e12
if t_early_d > t_window
  let step_settle_ps = 1e3
end
print step_settle_ps

meas tran t_pre_e WHEN v(outpe)=v(outne) RISE=1 TD=$&t_before
meas tran t_early_e WHEN v(outpe)=v(outne) RISE=1 TD=$&t_check
meas tran t_late_e WHEN v(outpe)=v(outne) RISE=10 TD=$&t_check
let cycles = floor((t_early_e - t_pre_e)/period)
let step_shift_ps = (t_early_e - t_pre_e - cycles*period)*1e12
print step_shift_ps
let step_settle_ps = abs(t_late_e - t_early_e - 9*period)*1e12
if t_early_e > t_window
  let step_settle_ps = 1e3
end
print step_settle_ps

meas tran t_pre_f WHEN v(outpf)=v(outnf) RISE=1 TD=$&t_before
meas tran t_early_f WHEN v(outpf)=v(outnf) RISE=1 TD=$&t_check
meas tran t_late_f WHEN v(outpf)=v(outnf) RISE=10 TD=$&t_check
let cycles = floor((t_early_f - t_pre_f)/period)
let step_shift_ps = (t_early_f - t_pre_f - cycles*period)*1e12
print step_shift_ps
let step_settle_ps = abs(t_late_f - t_early_f - 9*period)*1e12
if t_early_f > t_window
  let step_settle_ps = 1e3
end
print step_settle_ps

* CLK434
meas tran t_rise_c WHEN v(clk)=$&half RISE=1 TD=$&start
meas tran t_next_c WHEN v(clk)=$&half RISE=2 TD=$&start
meas tran t_fall_c WHEN v(clk)=$&half FALL=1 TD=$&t_rise_c
let clk_duty_pct = (t_fall_c - t_rise_c)/(t_next_c - t_rise_c)*100
print clk_duty_pct
.endc

.end
