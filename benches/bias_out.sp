bias cell output compliance, one output swept from 0.3 V to VDD - 0.3 V

vdd vdd 0 {vdd}
vout out 0 0.5

xbias vdd 0 vdd o0 out o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 bias

* block diodes on the other outputs, and one as the reference load
* output 0 carries sixteen units, for the divider
xd0 o0 o0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
xd2 o2 o2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd3 o3 o3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd4 o4 o4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd5 o5 o5 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd6 o6 o6 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd7 o7 o7 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd8 o8 o8 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd9 o9 o9 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd10 o10 o10 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd11 o11 o11 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vmd o12 o12m 0
xd12 o12m o12m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
save i(vout) i(vmd) i(vdd) v(vdd) v(o12)
dc vout 0.3 1.1 0.01
let vtop = v(vdd)[0] - 0.3
meas dc idiode FIND i(vmd) AT=0.5
meas dc isupply FIND i(vdd) AT=0.5
meas dc vdiode FIND v(o12) AT=0.5
let supply_ua = -isupply*1e6
meas dc i_low MIN i(vout) FROM=0.3 TO=$&vtop
meas dc i_high MAX i(vout) FROM=0.3 TO=$&vtop
let iout_min_ua = i_low*1e6
let iout_max_ua = i_high*1e6
let iout_diode_ua = idiode*1e6
let compliance_pct = 100*(i_high - i_low)/idiode
print supply_ua iout_diode_ua iout_min_ua iout_max_ua compliance_pct
.endc

.end
