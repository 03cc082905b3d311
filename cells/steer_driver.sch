v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Steering driver, D and DB overlap high} -200 -640 0 0 0.3 0.3 {}
T {12 um outputs drive a group's drawn D or DB line, about 0.5 pF, so the lines cross within 1 ns at ss_hot.
At 2 um they took 6 ns at tt, longer than the code is held before it is read.} -200 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -180 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -180 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -180 -500 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -180 -470 0 0 {name=p4 lab=D}
C {devices/opin.sym} -180 -440 0 0 {name=p5 lab=DB}

T {input inverter} 60 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MNI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 lab=VSS}

T {D = NAND(INB, DB)} 60 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -140 0 0 {name=MPD1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l10 lab=INB}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l12 lab=VDD}
T {strong pull-up, fast rise} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=MPD2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l14 lab=DB}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l16 lab=VDD}
T {strong pull-up, fast rise} 380 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -140 0 0 {name=MND1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l18 lab=INB}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l19 lab=XD}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l20 lab=VSS}
T {series pull-down, slower than the pull-up} 700 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -140 0 0 {name=MND2 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l21 lab=XD}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 1060 -110 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l24 lab=VSS}
T {series pull-down, slower than the pull-up} 1020 -90 0 0 0.15 0.15 {}

T {DB = NAND(IN, D)} 60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 120 0 0 {name=MPB1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 60 120 0 0 {name=l26 lab=IN}
C {devices/lab_pin.sym} 100 150 0 0 {name=l27 lab=DB}
C {devices/lab_pin.sym} 100 120 0 0 {name=l28 lab=VDD}
T {strong pull-up, fast rise} 60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPB2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 120 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 420 150 0 0 {name=l31 lab=DB}
C {devices/lab_pin.sym} 420 120 0 0 {name=l32 lab=VDD}
T {strong pull-up, fast rise} 380 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MNB1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l33 lab=DB}
C {devices/lab_pin.sym} 700 120 0 0 {name=l34 lab=IN}
C {devices/lab_pin.sym} 740 150 0 0 {name=l35 lab=XB}
C {devices/lab_pin.sym} 740 120 0 0 {name=l36 lab=VSS}
T {series pull-down, slower than the pull-up} 700 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=MNB2 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l37 lab=XB}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l38 lab=D}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l40 lab=VSS}
T {series pull-down, slower than the pull-up} 1020 170 0 0 0.15 0.15 {}
