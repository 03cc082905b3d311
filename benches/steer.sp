steer: steering driver from a kit buffer into a group of eight units

vvdd vdd 0 {vdd}

* logic bit through the kit buffer
vin a 0 pulse(0 {vdd} 0.5n 50p 50p 2n 4n)
xbuf in a vdd 0 sg13g2_buf_1
xdrive vdd 0 in d db steer_driver
cwd d 0 10f
cwdb db 0 10f

* eight units from a 25 uA diode, rails held at a static split
ibias vdd vbn 25u
xdiode vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
vap ap 0 {vdd-0.15}
van an 0 {vdd-0.25}
xu0 0 vbn d db ap an an ap vdd vdd pi_unit
xu1 0 vbn d db ap an an ap vdd vdd pi_unit
xu2 0 vbn d db ap an an ap vdd vdd pi_unit
xu3 0 vbn d db ap an an ap vdd vdd pi_unit
xu4 0 vbn d db ap an an ap vdd vdd pi_unit
xu5 0 vbn d db ap an an ap vdd vdd pi_unit
xu6 0 vbn d db ap an an ap vdd vdd pi_unit
xu7 0 vbn d db ap an an ap vdd vdd pi_unit

.control
save v(d) v(db) v(in) v(xu0.t)
tran 2p 5n
meas tran t_cross_rise when v(d)=v(db) cross=1
meas tran t_cross_fall when v(d)=v(db) cross=2
meas tran cross_rise_v find v(d) at=t_cross_rise
meas tran cross_fall_v find v(d) at=t_cross_fall
meas tran tail_min_v min v(xu0.t) from=0.4n to=5n
meas tran tail_rest_v find v(xu0.t) at=0.4n
meas tran d_rise when v(d)=0.6 rise=1
meas tran db_fall when v(db)=0.6 fall=1
let overlap_ps = (db_fall - d_rise)*1e12
print cross_rise_v cross_fall_v tail_min_v tail_rest_v overlap_ps
.endc

.end
