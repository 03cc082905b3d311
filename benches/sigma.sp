sigma: one interpolator unit against the mean unit of the array, DC

.include build/sim/pi_array.spice

vvdd vdd 0 {vdd}

* eight-unit diode, each finger its own instance so the mirror error averages
ibias vdd vbn 200u
xd0 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd1 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd2 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd3 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd4 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd5 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd6 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1
xd7 vbn vbn 0 0 sg13_lv_nmos w=22u l=1.2u ng=1 m=1

* rails held fully switched: rail A sends its units to OUTN, rail B to OUTP
vap ap 0 {vdd-0.2}
van an 0 {vdd-0.7}
vbp bp 0 {vdd-0.7}
vbn_rail bn 0 {vdd-0.2}

* group 0 alone on rail A, every other group on rail B, idle sources held at the
* outputs' level so that the idle pairs pass no current into the outputs
von vdd outn 0
vop vdd outp 0
vhi hi 0 {vdd}
vlo lo 0 0
xarray 0 vbn ap an bp bn outp outn
+ lo hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo hi pi_array

.control
op
let unit = i(von)
let total = i(von) + i(vop)
let unit_ratio = 64*unit/total
let unit_ua = unit*1e6
let mean_ua = total/64*1e6
print unit_ratio unit_ua mean_ua
.endc

.end
