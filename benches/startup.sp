bias start-up from the zero-current state, 1 ns and 100 us supply ramps

.param tdel=10n tfast=1n tslow=100u

* supply ramps
vddf vddf 0 pwl(0 0 {tdel} 0 {tdel+tfast} {vdd})
vdds vdds 0 pwl(0 0 {tdel} 0 {tdel+tslow} {vdd})

* start-up device supply, through ammeters
vsuf vddf suf 0
vsus vdds sus 0

* fast ramp, the reference read on output 1 (output 0 carries sixteen units)
xfast vddf 0 suf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 bias
xdf0 f0 f0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
vmf f1 f1m 0
xdf1 f1m f1m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf2 f2 f2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf3 f3 f3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf4 f4 f4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf5 f5 f5 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf6 f6 f6 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf7 f7 f7 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf8 f8 f8 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf9 f9 f9 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf10 f10 f10 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf11 f11 f11 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdf12 f12 f12 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* slow ramp
xslow vdds 0 sus s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 bias
xds0 s0 s0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
vms s1 s1m 0
xds1 s1m s1m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds2 s2 s2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds3 s3 s3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds4 s4 s4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds5 s5 s5 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds6 s6 s6 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds7 s7 s7 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds8 s8 s8 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds9 s9 s9 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds10 s10 s10 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds11 s11 s11 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xds12 s12 s12 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* Forced zero state: NB is held at VSS through the ramp and let go once the
* supply has settled. The copy with start-up must run 2 us later, and the
* copy with VSU grounded must stay at zero, for each ramp.
.model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e12
vholdf holdf 0 pwl(0 1 {tdel+tfast} 1 {tdel+tfast+1n} 0)
vholds holds 0 pwl(0 1 {tdel+tslow} 1 {tdel+tslow+1n} 0)

xkf vddf 0 vddf kf0 kf1 kf2 kf3 kf4 kf5 kf6 kf7 kf8 kf9 kf10 kf11 kf12 bias
skf xkf.nb 0 holdf 0 clamp
xd0kf kf0 kf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
vmkf kf1 kf1m 0
xdkf kf1m kf1m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xzf vddf 0 0 zf0 zf1 zf2 zf3 zf4 zf5 zf6 zf7 zf8 zf9 zf10 zf11 zf12 bias
szf xzf.nb 0 holdf 0 clamp
xd0zf zf0 zf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
vmzf zf1 zf1m 0
xdzf zf1m zf1m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

xks vdds 0 vdds ks0 ks1 ks2 ks3 ks4 ks5 ks6 ks7 ks8 ks9 ks10 ks11 ks12 bias
sks xks.nb 0 holds 0 clamp
xd0ks ks0 ks0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
vmks ks1 ks1m 0
xdks ks1m ks1m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xzs vdds 0 0 zs0 zs1 zs2 zs3 zs4 zs5 zs6 zs7 zs8 zs9 zs10 zs11 zs12 bias
szs xzs.nb 0 holds 0 clamp
xd0zs zs0 zs0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=16
vmzs zs1 zs1m 0
xdzs zs1m zs1m 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
save i(vmf) i(vms) i(vsuf) i(vsus) i(vmkf) i(vmzf) i(vmks) i(vmzs)
tran 1n 102.2u 0 20n
let iref_f = i(vmf)*1e6
let kick_f = i(vsuf)*1e6
let iref_s = i(vms)*1e6
let kick_s = i(vsus)*1e6
let forced_f = i(vmkf)*1e6
let zero_f = i(vmzf)*1e6
let forced_s = i(vmks)*1e6
let zero_s = i(vmzs)*1e6

* 1 ns ramp, read 2 us after the supply settles
meas tran iref_ua FIND iref_f AT=2.011u
meas tran kick_ua FIND kick_f AT=2.011u
meas tran kick_peak_ua MAX kick_f FROM=0 TO=2.011u
meas tran forced_iref_ua FIND forced_f AT=2.011u
meas tran forced_nostart_ua FIND zero_f AT=2.011u

* 100 us ramp
meas tran iref_ua FIND iref_s AT=102.01u
meas tran kick_ua FIND kick_s AT=102.01u
meas tran kick_peak_ua MAX kick_s FROM=0 TO=102.01u
meas tran forced_iref_ua FIND forced_s AT=102.01u
meas tran forced_nostart_ua FIND zero_s AT=102.01u
.endc

.end
