v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Interpolator unit, 25 uA steered between rail A and rail B} -200 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -560 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -180 -530 0 0 {name=p2 lab=VBN}
C {devices/ipin.sym} -180 -500 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -180 -470 0 0 {name=p4 lab=DB}
C {devices/ipin.sym} -180 -440 0 0 {name=p5 lab=AP}
C {devices/ipin.sym} -180 -410 0 0 {name=p6 lab=AN}
C {devices/ipin.sym} -180 -380 0 0 {name=p7 lab=BP}
C {devices/ipin.sym} -180 -350 0 0 {name=p8 lab=BN}
C {devices/opin.sym} -180 -320 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -180 -290 0 0 {name=p10 lab=OUTN}
C {devices/ipin.sym} -180 -260 0 0 {name=p11 lab=VHOLD}

T {tail} 60 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MT l=1.2u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l1 lab=T}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l4 lab=VSS}
T {26 um2 for 1.5% at -40 C, 2I/gm = 0.12 V at 25 uA} 60 -350 0 0 0.15 0.15 {}

T {steering switches} 60 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -140 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l5 lab=SA}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l6 lab=DB}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l8 lab=VSS}
T {under 20 mV at 25 uA} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l9 lab=SB}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l12 lab=VSS}
T {under 20 mV at 25 uA} 380 -90 0 0 0.15 0.15 {}

T {rail pairs} 60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=MA1 l=1.4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 60 120 0 0 {name=l14 lab=AP}
C {devices/lab_pin.sym} 100 150 0 0 {name=l15 lab=SA}
C {devices/lab_pin.sym} 100 120 0 0 {name=l16 lab=VSS}
T {3 um2 for offset} 60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MA2 l=1.4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l18 lab=AN}
C {devices/lab_pin.sym} 420 150 0 0 {name=l19 lab=SA}
C {devices/lab_pin.sym} 420 120 0 0 {name=l20 lab=VSS}
T {3 um2 for offset} 380 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MB1 l=1.4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 700 120 0 0 {name=l22 lab=BP}
C {devices/lab_pin.sym} 740 150 0 0 {name=l23 lab=SB}
C {devices/lab_pin.sym} 740 120 0 0 {name=l24 lab=VSS}
T {3 um2 for offset} 700 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=MB2 l=1.4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l26 lab=BN}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l27 lab=SB}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l28 lab=VSS}
T {3 um2 for offset} 1020 170 0 0 0.15 0.15 {}

T {rail load compensation} 60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 380 0 0 {name=MCA1 l=1.7u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l29 lab=DB}
C {devices/lab_pin.sym} 60 380 0 0 {name=l30 lab=AP}
C {devices/lab_pin.sym} 100 410 0 0 {name=l31 lab=DB}
C {devices/lab_pin.sym} 100 380 0 0 {name=l32 lab=VSS}
T {1.7 um2: stands in for the A pair gates while the unit is on B} 60 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MCA2 l=1.7u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l33 lab=DB}
C {devices/lab_pin.sym} 380 380 0 0 {name=l34 lab=AN}
C {devices/lab_pin.sym} 420 410 0 0 {name=l35 lab=DB}
C {devices/lab_pin.sym} 420 380 0 0 {name=l36 lab=VSS}
T {1.7 um2: stands in for the A pair gates while the unit is on B} 380 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MCB1 l=1.7u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l37 lab=D}
C {devices/lab_pin.sym} 700 380 0 0 {name=l38 lab=BP}
C {devices/lab_pin.sym} 740 410 0 0 {name=l39 lab=D}
C {devices/lab_pin.sym} 740 380 0 0 {name=l40 lab=VSS}
T {1.7 um2: stands in for the B pair gates while the unit is on A} 700 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=MCB2 l=1.7u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l41 lab=D}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l42 lab=BN}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l43 lab=D}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l44 lab=VSS}
T {1.7 um2: stands in for the B pair gates while the unit is on A} 1020 430 0 0 0.15 0.15 {}
T {overlap dummies} 60 550 0 0 0.3 0.3 {}
T {Each output sees the gate-drain overlap of both polarities of each rail, so the fundamental of the idle rail cancels at each output and only its common mode is left. Half width with source and drain on the output, so two overlap edges match one pair drain. Minimum length keeps their gate load off the rails.} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 700 0 0 {name=MAD1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 0 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 60 700 0 0 {name=l46 lab=AP}
C {devices/lab_pin.sym} 100 730 0 0 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 100 700 0 0 {name=l48 lab=VSS}
T {matches MA1 onto OUTP} 60 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MAD2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} 380 700 0 0 {name=l50 lab=AN}
C {devices/lab_pin.sym} 420 730 0 0 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} 420 700 0 0 {name=l52 lab=VSS}
T {matches MA2 onto OUTN} 380 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=MBD1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 700 700 0 0 {name=l54 lab=BP}
C {devices/lab_pin.sym} 740 730 0 0 {name=l55 lab=OUTP}
C {devices/lab_pin.sym} 740 700 0 0 {name=l56 lab=VSS}
T {matches MB1 onto OUTP} 700 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MBD2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l57 lab=OUTN}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l58 lab=BN}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l59 lab=OUTN}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l60 lab=VSS}
T {matches MB2 onto OUTN} 1020 750 0 0 0.15 0.15 {}
T {idle source hold} 1360 -230 0 0 0.3 0.3 {}
T {While a pair is idle its shared source is held at VHOLD, which the interpolator sets about 0.1 V over the outputs. Left floating, that node sank below the outputs at 125 C on fast devices, and the idle pair then conducted between the outputs as the idle rail steered it.} 1360 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -60 0 0 {name=MHA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l61 lab=VHOLD}
C {devices/lab_pin.sym} 1360 -60 0 0 {name=l62 lab=DB}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l63 lab=SA}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l64 lab=VHOLD}
T {0.3/0.5 um, on while DB is low; small, to load SA and DB little} 1360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=MHB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l65 lab=VHOLD}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l66 lab=D}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l67 lab=SB}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l68 lab=VHOLD}
T {as MHA, on while D is low} 1680 -10 0 0 0.15 0.15 {}
