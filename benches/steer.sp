steer: steering driver from a kit buffer into a group of eight units

vvdd vdd 0 {vdd}

* logic bit through the kit buffer
vin a 0 pulse(0 {vdd} 0.5n 50p 50p 2n 4n)
xbuf in a vdd 0 sg13g2_buf_1
xdrive vdd 0 in d db steer_driver
* drawn wiring of the heaviest group, group 8 (D8 475 fF and DB8 518 fF,
* of which 208 fF between them)
cwd d 0 267f
cwdb db 0 310f
cwddb d db 208f

* eight units from a 25 uA diode, rails held at a static split, idle sources held
* as the interpolator holds them at tt
vhold hold 0 {vdd-0.21}
ibias vdd vbn 25u
xdiode vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
vap ap 0 {vdd-0.15}
van an 0 {vdd-0.25}
xu0 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu1 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu2 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu3 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu4 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu5 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu6 0 vbn d db ap an an ap vdd vdd hold pi_unit
xu7 0 vbn d db ap an an ap vdd vdd hold pi_unit

.control
save v(d) v(db) v(in) v(xu0.t) v(vdd)
tran 2p 10n
let supply = v(vdd)[0]
let half = supply/2
meas tran t_in_rise when v(in)=half rise=1
meas tran t_in_fall when v(in)=half fall=1
meas tran t_cross_rise when v(d)=v(db) cross=1
meas tran t_cross_fall when v(d)=v(db) cross=2
meas tran cross_rise_v find v(d) at=t_cross_rise
meas tran cross_fall_v find v(d) at=t_cross_fall
meas tran tail_min_v min v(xu0.t) from=0.4n to=10n
meas tran tail_rest_v find v(xu0.t) at=0.4n
meas tran d_rise when v(d)=half rise=1
meas tran db_fall when v(db)=half fall=1
let overlap_ps = (db_fall - d_rise)*1e12

* switch delay, input to the D and DB crossing, worse edge
let switch_delay_ps = (t_cross_rise - t_in_rise)*1e12
if (t_cross_fall - t_in_fall)*1e12 > switch_delay_ps
  let switch_delay_ps = (t_cross_fall - t_in_fall)*1e12
end

* crossing level over the supply, lower edge; above one half both switches conduct
let cross_fraction = cross_rise_v/supply
if cross_fall_v/supply < cross_fraction
  let cross_fraction = cross_fall_v/supply
end
print cross_rise_v cross_fall_v tail_min_v tail_rest_v overlap_ps
print switch_delay_ps cross_fraction
.endc

.end
