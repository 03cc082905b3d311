v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML amplitude buffer, tail 0.3 to 0.45 mA by TRIM, unfiltered output} -200 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -180 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -180 -500 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -180 -470 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -180 -440 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -180 -410 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -180 -380 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -180 -350 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -180 -320 0 0 {name=p9 lab=TRIM0}

T {loads} 60 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 80 -400 0 0 {name=RL1 w=1e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l2 lab=OUTP}
T {1 kohm: 0.4 V per side at 0.4 mA, and the bus edge is this load on the bus capacitance} 60 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 400 -400 0 0 {name=RL2 w=1e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l4 lab=OUTN}
T {1 kohm: 0.4 V per side at 0.4 mA, and the bus edge is this load on the bus capacitance} 380 -350 0 0 0.15 0.15 {}


T {input pair} 60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=M1 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l11 lab=OUTN}
C {devices/lab_pin.sym} 60 120 0 0 {name=l12 lab=INP}
C {devices/lab_pin.sym} 100 150 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 100 120 0 0 {name=l14 lab=VSS}
T {8/0.26: 2.1 um2 for offset, which moves the bus edges by the offset over the ring slope} 60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M2 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l16 lab=INN}
C {devices/lab_pin.sym} 420 150 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 420 120 0 0 {name=l18 lab=VSS}
T {8/0.26: 2.1 um2 for offset, which moves the bus edges by the offset over the ring slope} 380 170 0 0 0.15 0.15 {}

T {bias mirror, 10 uA per finger} 60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 380 0 0 {name=MB l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 60 380 0 0 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 100 410 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 100 380 0 0 {name=l22 lab=VSS}
T {diode, m=2 for 20 uA} 60 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MT l=0.5u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 380 380 0 0 {name=l24 lab=IBIAS}
C {devices/lab_pin.sym} 420 410 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 420 380 0 0 {name=l26 lab=VSS}
T {0.3 mA always on} 380 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MT0 l=0.5u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l27 lab=T0}
C {devices/lab_pin.sym} 700 380 0 0 {name=l28 lab=IBIAS}
C {devices/lab_pin.sym} 740 410 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 740 380 0 0 {name=l30 lab=VSS}
T {TRIM0 leg, 50 uA} 700 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=MT1 l=0.5u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l31 lab=T1}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l32 lab=IBIAS}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l34 lab=VSS}
T {TRIM1 leg, 100 uA} 1020 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 380 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l36 lab=TRIM0}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l37 lab=T0}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l38 lab=VSS}
T {trim switch, under 40 mV at 0.1 mA} 1340 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 380 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l40 lab=TRIM1}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l41 lab=T1}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l42 lab=VSS}
T {trim switch, under 40 mV at 0.1 mA} 1660 430 0 0 0.15 0.15 {}
