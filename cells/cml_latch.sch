v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tail-less CML D-latch, one unit of about 0.15 mA. Stages scale it with instance multiplicity m.} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -180 -440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -380 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -160 -340 0 0 {name=p4 lab=DB}
C {devices/ipin.sym} -160 -300 0 0 {name=p5 lab=CK}
C {devices/ipin.sym} -160 -260 0 0 {name=p6 lab=CKB}
C {devices/opin.sym} -120 -200 0 0 {name=p7 lab=Q}
C {devices/opin.sym} -120 -160 0 0 {name=p8 lab=QB}
C {devices/ipin.sym} -160 -120 0 0 {name=p9 lab=VB}

T {loads} 80 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 100 -360 0 0 {name=RL1 w=0.5e-6 l=193e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -390 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l2 lab=QB}
C {sg13g2_pr/rsil.sym} 400 -360 0 0 {name=RL2 w=0.5e-6 l=193e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l4 lab=Q}
T {2.67 kohm: 0.4 V swing at the 0.15 mA unit current} 120 -420 0 0 0.2 0.2 {}

T {data pair} 80 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -150 0 0 {name=MD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l5 lab=QB}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l7 lab=SD}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -150 0 0 {name=MD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l10 lab=DB}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l11 lab=SD}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l12 lab=VSS}
T {4 um: a 0.4 V input switches the whole unit current} 120 -220 0 0 0.2 0.2 {}

T {cross-coupled pair} 580 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -150 0 0 {name=MX1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l15 lab=SX}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -150 0 0 {name=MX2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l18 lab=QB}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l19 lab=SX}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l20 lab=VSS}
T {4 um: matches the data pair, so the clock pair alone decides which pair wins} 620 -220 0 0 0.2 0.2 {}

T {clock pair, sources at VSS} 80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=MC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 0 {name=l21 lab=SD}
C {devices/lab_pin.sym} 160 80 0 0 {name=l22 lab=GCK}
C {devices/lab_pin.sym} 200 110 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 200 80 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 80 0 0 {name=MC2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 50 0 0 {name=l25 lab=SX}
C {devices/lab_pin.sym} 660 80 0 0 {name=l26 lab=GCKB}
C {devices/lab_pin.sym} 700 110 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 700 80 0 0 {name=l28 lab=VSS}
T {6 um against the 2 um bias diode: 60 uA each at rest, more when driven hard. The low current density deepens the clock modulation.} 220 20 0 0 0.2 0.2 {}

T {clock coupling} 80 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=CC1 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 230 0 0 {name=l29 lab=CK}
C {devices/lab_pin.sym} 100 290 0 0 {name=l30 lab=GCK}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=CC2 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 0 {name=l31 lab=CKB}
C {devices/lab_pin.sym} 400 290 0 0 {name=l32 lab=GCKB}
T {45 fF: about 80% of the clock reaches the 6 um gate} 120 310 0 0 0.2 0.2 {}

T {gate bias} 580 180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 260 0 0 {name=RB1 w=0.5e-6 l=93e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 230 0 0 {name=l33 lab=VB}
C {devices/lab_pin.sym} 700 290 0 0 {name=l34 lab=GCK}
C {sg13g2_pr/rppd.sym} 1000 260 0 0 {name=RB2 w=0.5e-6 l=93e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l35 lab=VB}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l36 lab=GCKB}
T {48 kohm: 2.6 ns with the coupling cap, a 61 MHz corner} 720 310 0 0 0.2 0.2 {}
