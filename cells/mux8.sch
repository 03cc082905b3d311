v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML 8-to-1 multiplexer that weights the selected phase and its two neighbours 1 : 1.41 : 1, so the third and fifth harmonics of the square bus cancel on the rail} -200 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -180 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -180 -500 0 0 {name=p3 lab=IN0P}
C {devices/ipin.sym} -180 -470 0 0 {name=p4 lab=IN0N}
C {devices/ipin.sym} -180 -440 0 0 {name=p5 lab=IN1P}
C {devices/ipin.sym} -180 -410 0 0 {name=p6 lab=IN1N}
C {devices/ipin.sym} -180 -380 0 0 {name=p7 lab=IN2P}
C {devices/ipin.sym} -180 -350 0 0 {name=p8 lab=IN2N}
C {devices/ipin.sym} -180 -320 0 0 {name=p9 lab=IN3P}
C {devices/ipin.sym} -180 -290 0 0 {name=p10 lab=IN3N}
C {devices/ipin.sym} -180 -260 0 0 {name=p11 lab=IN4P}
C {devices/ipin.sym} -180 -230 0 0 {name=p12 lab=IN4N}
C {devices/ipin.sym} -180 -200 0 0 {name=p13 lab=IN5P}
C {devices/ipin.sym} -180 -170 0 0 {name=p14 lab=IN5N}
C {devices/ipin.sym} -180 -140 0 0 {name=p15 lab=IN6P}
C {devices/ipin.sym} -180 -110 0 0 {name=p16 lab=IN6N}
C {devices/ipin.sym} -180 -80 0 0 {name=p17 lab=IN7P}
C {devices/ipin.sym} -180 -50 0 0 {name=p18 lab=IN7N}
C {devices/ipin.sym} -180 -20 0 0 {name=p19 lab=S0}
C {devices/ipin.sym} -180 10 0 0 {name=p20 lab=S1}
C {devices/ipin.sym} -180 40 0 0 {name=p21 lab=S2}
C {devices/ipin.sym} -180 70 0 0 {name=p22 lab=S3}
C {devices/ipin.sym} -180 100 0 0 {name=p23 lab=S4}
C {devices/ipin.sym} -180 130 0 0 {name=p24 lab=S5}
C {devices/ipin.sym} -180 160 0 0 {name=p25 lab=S6}
C {devices/ipin.sym} -180 190 0 0 {name=p26 lab=S7}
C {devices/opin.sym} -180 220 0 0 {name=p27 lab=OUTP}
C {devices/opin.sym} -180 250 0 0 {name=p28 lab=OUTN}
C {devices/ipin.sym} -180 280 0 0 {name=p29 lab=IBIAS}
T {Drive each select from the D output of its own steer_driver. Its fast rise and slow fall turn the new input on before the old one turns off. A select also turns on the side tails of the two neighbouring inputs.} -200 -640 0 0 0.2 0.2 {}

T {rail loads and pole} 60 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 80 -400 0 0 {name=RL1 w=4e-6 l=160e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l2 lab=OUTP}
T {280 ohm: rail pole near 0.7 ns at tt and 1 ns at ss_hot on the unit gates and wiring, for the 180 degree step} 60 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 400 -400 0 0 {name=RL2 w=4e-6 l=160e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l4 lab=OUTN}
T {as RL1} 380 -350 0 0 0.15 0.15 {}

T {input 0} 60 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -140 0 0 {name=MA0 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l6 lab=IN0P}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l7 lab=SRC0}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l8 lab=VSS}
T {16/0.25: switches fully on the 0.8 V peak-to-peak bus, 4 um2 for offset} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MB0 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l10 lab=IN0N}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l11 lab=SRC0}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l12 lab=VSS}
T {as MA0} 380 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -140 0 0 {name=MSC0 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l13 lab=SRC0}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l14 lab=S0}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l15 lab=TAILC}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l16 lab=VSS}
T {centre tail switch, about 30 mV at 0.52 mA} 700 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -140 0 0 {name=MSL0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l17 lab=SRC0}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l18 lab=S7}
C {devices/lab_pin.sym} 1060 -110 0 0 {name=l19 lab=TAILL}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l20 lab=VSS}
T {side tail switch, on while input 7 is selected} 1020 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -140 0 0 {name=MSR0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -170 0 0 {name=l21 lab=SRC0}
C {devices/lab_pin.sym} 1340 -140 0 0 {name=l22 lab=S1}
C {devices/lab_pin.sym} 1380 -110 0 0 {name=l23 lab=TAILR}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l24 lab=VSS}
T {side tail switch, on while input 1 is selected} 1340 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -140 0 0 {name=MC0P0 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l25 lab=S0}
C {devices/lab_pin.sym} 1660 -140 0 0 {name=l26 lab=IN0P}
C {devices/lab_pin.sym} 1700 -110 0 0 {name=l27 lab=S0}
C {devices/lab_pin.sym} 1700 -140 0 0 {name=l28 lab=VSS}
T {1.9 um2: the on pair gate less the off one, set in simulation over corners} 1660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -140 0 0 {name=MC0N0 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l29 lab=S0}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l30 lab=IN0N}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l31 lab=S0}
C {devices/lab_pin.sym} 2020 -140 0 0 {name=l32 lab=VSS}
T {as MC0P0} 1980 -90 0 0 0.15 0.15 {}

T {input 1} 60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=MA1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 60 120 0 0 {name=l34 lab=IN1P}
C {devices/lab_pin.sym} 100 150 0 0 {name=l35 lab=SRC1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l36 lab=VSS}
T {as MA0} 60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MB1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l38 lab=IN1N}
C {devices/lab_pin.sym} 420 150 0 0 {name=l39 lab=SRC1}
C {devices/lab_pin.sym} 420 120 0 0 {name=l40 lab=VSS}
T {as MA0} 380 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MSC1 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l41 lab=SRC1}
C {devices/lab_pin.sym} 700 120 0 0 {name=l42 lab=S1}
C {devices/lab_pin.sym} 740 150 0 0 {name=l43 lab=TAILC}
C {devices/lab_pin.sym} 740 120 0 0 {name=l44 lab=VSS}
T {as MSC0} 700 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=MSL1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l45 lab=SRC1}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l46 lab=S0}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l47 lab=TAILL}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l48 lab=VSS}
T {side tail switch, on while input 0 is selected} 1020 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 120 0 0 {name=MSR1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l49 lab=SRC1}
C {devices/lab_pin.sym} 1340 120 0 0 {name=l50 lab=S2}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l51 lab=TAILR}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l52 lab=VSS}
T {side tail switch, on while input 2 is selected} 1340 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=MC1P1 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 90 0 0 {name=l53 lab=S1}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l54 lab=IN1P}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l55 lab=S1}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l56 lab=VSS}
T {as MC0P0} 1660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MC1N1 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l57 lab=S1}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l58 lab=IN1N}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l59 lab=S1}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l60 lab=VSS}
T {as MC0P0} 1980 170 0 0 0.15 0.15 {}

T {input 2} 60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 380 0 0 {name=MA2 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 60 380 0 0 {name=l62 lab=IN2P}
C {devices/lab_pin.sym} 100 410 0 0 {name=l63 lab=SRC2}
C {devices/lab_pin.sym} 100 380 0 0 {name=l64 lab=VSS}
T {as MA0} 60 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MB2 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 380 380 0 0 {name=l66 lab=IN2N}
C {devices/lab_pin.sym} 420 410 0 0 {name=l67 lab=SRC2}
C {devices/lab_pin.sym} 420 380 0 0 {name=l68 lab=VSS}
T {as MA0} 380 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MSC2 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l69 lab=SRC2}
C {devices/lab_pin.sym} 700 380 0 0 {name=l70 lab=S2}
C {devices/lab_pin.sym} 740 410 0 0 {name=l71 lab=TAILC}
C {devices/lab_pin.sym} 740 380 0 0 {name=l72 lab=VSS}
T {as MSC0} 700 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=MSL2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l73 lab=SRC2}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l74 lab=S1}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l75 lab=TAILL}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l76 lab=VSS}
T {side tail switch, on while input 1 is selected} 1020 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 380 0 0 {name=MSR2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l77 lab=SRC2}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l78 lab=S3}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l79 lab=TAILR}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l80 lab=VSS}
T {side tail switch, on while input 3 is selected} 1340 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 380 0 0 {name=MC2P2 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l81 lab=S2}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l82 lab=IN2P}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l83 lab=S2}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l84 lab=VSS}
T {as MC0P0} 1660 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=MC2N2 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l85 lab=S2}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l86 lab=IN2N}
C {devices/lab_pin.sym} 2020 410 0 0 {name=l87 lab=S2}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l88 lab=VSS}
T {as MC0P0} 1980 430 0 0 0.15 0.15 {}

T {input 3} 60 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 640 0 0 {name=MA3 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 610 0 0 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 60 640 0 0 {name=l90 lab=IN3P}
C {devices/lab_pin.sym} 100 670 0 0 {name=l91 lab=SRC3}
C {devices/lab_pin.sym} 100 640 0 0 {name=l92 lab=VSS}
T {as MA0} 60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MB3 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 380 640 0 0 {name=l94 lab=IN3N}
C {devices/lab_pin.sym} 420 670 0 0 {name=l95 lab=SRC3}
C {devices/lab_pin.sym} 420 640 0 0 {name=l96 lab=VSS}
T {as MA0} 380 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MSC3 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 0 {name=l97 lab=SRC3}
C {devices/lab_pin.sym} 700 640 0 0 {name=l98 lab=S3}
C {devices/lab_pin.sym} 740 670 0 0 {name=l99 lab=TAILC}
C {devices/lab_pin.sym} 740 640 0 0 {name=l100 lab=VSS}
T {as MSC0} 700 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MSL3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l101 lab=SRC3}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l102 lab=S2}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l103 lab=TAILL}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l104 lab=VSS}
T {side tail switch, on while input 2 is selected} 1020 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 640 0 0 {name=MSR3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 610 0 0 {name=l105 lab=SRC3}
C {devices/lab_pin.sym} 1340 640 0 0 {name=l106 lab=S4}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l107 lab=TAILR}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l108 lab=VSS}
T {side tail switch, on while input 4 is selected} 1340 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MC3P3 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l109 lab=S3}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l110 lab=IN3P}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l111 lab=S3}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l112 lab=VSS}
T {as MC0P0} 1660 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MC3N3 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l113 lab=S3}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l114 lab=IN3N}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l115 lab=S3}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l116 lab=VSS}
T {as MC0P0} 1980 690 0 0 0.15 0.15 {}

T {input 4} 60 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 900 0 0 {name=MA4 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l117 lab=OUTN}
C {devices/lab_pin.sym} 60 900 0 0 {name=l118 lab=IN4P}
C {devices/lab_pin.sym} 100 930 0 0 {name=l119 lab=SRC4}
C {devices/lab_pin.sym} 100 900 0 0 {name=l120 lab=VSS}
T {as MA0} 60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MB4 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} 380 900 0 0 {name=l122 lab=IN4N}
C {devices/lab_pin.sym} 420 930 0 0 {name=l123 lab=SRC4}
C {devices/lab_pin.sym} 420 900 0 0 {name=l124 lab=VSS}
T {as MA0} 380 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MSC4 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l125 lab=SRC4}
C {devices/lab_pin.sym} 700 900 0 0 {name=l126 lab=S4}
C {devices/lab_pin.sym} 740 930 0 0 {name=l127 lab=TAILC}
C {devices/lab_pin.sym} 740 900 0 0 {name=l128 lab=VSS}
T {as MSC0} 700 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MSL4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l129 lab=SRC4}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l130 lab=S3}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l131 lab=TAILL}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l132 lab=VSS}
T {side tail switch, on while input 3 is selected} 1020 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 900 0 0 {name=MSR4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l133 lab=SRC4}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l134 lab=S5}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l135 lab=TAILR}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l136 lab=VSS}
T {side tail switch, on while input 5 is selected} 1340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=MC4P4 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l137 lab=S4}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l138 lab=IN4P}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l139 lab=S4}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l140 lab=VSS}
T {as MC0P0} 1660 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MC4N4 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l141 lab=S4}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l142 lab=IN4N}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l143 lab=S4}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l144 lab=VSS}
T {as MC0P0} 1980 950 0 0 0.15 0.15 {}

T {input 5} 60 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1160 0 0 {name=MA5 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l145 lab=OUTN}
C {devices/lab_pin.sym} 60 1160 0 0 {name=l146 lab=IN5P}
C {devices/lab_pin.sym} 100 1190 0 0 {name=l147 lab=SRC5}
C {devices/lab_pin.sym} 100 1160 0 0 {name=l148 lab=VSS}
T {as MA0} 60 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=MB5 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l149 lab=OUTP}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l150 lab=IN5N}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l151 lab=SRC5}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l152 lab=VSS}
T {as MA0} 380 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1160 0 0 {name=MSC5 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l153 lab=SRC5}
C {devices/lab_pin.sym} 700 1160 0 0 {name=l154 lab=S5}
C {devices/lab_pin.sym} 740 1190 0 0 {name=l155 lab=TAILC}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l156 lab=VSS}
T {as MSC0} 700 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1160 0 0 {name=MSL5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l157 lab=SRC5}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l158 lab=S4}
C {devices/lab_pin.sym} 1060 1190 0 0 {name=l159 lab=TAILL}
C {devices/lab_pin.sym} 1060 1160 0 0 {name=l160 lab=VSS}
T {side tail switch, on while input 4 is selected} 1020 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1160 0 0 {name=MSR5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1130 0 0 {name=l161 lab=SRC5}
C {devices/lab_pin.sym} 1340 1160 0 0 {name=l162 lab=S6}
C {devices/lab_pin.sym} 1380 1190 0 0 {name=l163 lab=TAILR}
C {devices/lab_pin.sym} 1380 1160 0 0 {name=l164 lab=VSS}
T {side tail switch, on while input 6 is selected} 1340 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1160 0 0 {name=MC5P5 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l165 lab=S5}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l166 lab=IN5P}
C {devices/lab_pin.sym} 1700 1190 0 0 {name=l167 lab=S5}
C {devices/lab_pin.sym} 1700 1160 0 0 {name=l168 lab=VSS}
T {as MC0P0} 1660 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=MC5N5 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l169 lab=S5}
C {devices/lab_pin.sym} 1980 1160 0 0 {name=l170 lab=IN5N}
C {devices/lab_pin.sym} 2020 1190 0 0 {name=l171 lab=S5}
C {devices/lab_pin.sym} 2020 1160 0 0 {name=l172 lab=VSS}
T {as MC0P0} 1980 1210 0 0 0.15 0.15 {}

T {input 6} 60 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1420 0 0 {name=MA6 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l173 lab=OUTN}
C {devices/lab_pin.sym} 60 1420 0 0 {name=l174 lab=IN6P}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l175 lab=SRC6}
C {devices/lab_pin.sym} 100 1420 0 0 {name=l176 lab=VSS}
T {as MA0} 60 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1420 0 0 {name=MB6 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l177 lab=OUTP}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l178 lab=IN6N}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l179 lab=SRC6}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l180 lab=VSS}
T {as MA0} 380 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1420 0 0 {name=MSC6 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1390 0 0 {name=l181 lab=SRC6}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l182 lab=S6}
C {devices/lab_pin.sym} 740 1450 0 0 {name=l183 lab=TAILC}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l184 lab=VSS}
T {as MSC0} 700 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1420 0 0 {name=MSL6 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1390 0 0 {name=l185 lab=SRC6}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l186 lab=S5}
C {devices/lab_pin.sym} 1060 1450 0 0 {name=l187 lab=TAILL}
C {devices/lab_pin.sym} 1060 1420 0 0 {name=l188 lab=VSS}
T {side tail switch, on while input 5 is selected} 1020 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1420 0 0 {name=MSR6 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1390 0 0 {name=l189 lab=SRC6}
C {devices/lab_pin.sym} 1340 1420 0 0 {name=l190 lab=S7}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l191 lab=TAILR}
C {devices/lab_pin.sym} 1380 1420 0 0 {name=l192 lab=VSS}
T {side tail switch, on while input 7 is selected} 1340 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1420 0 0 {name=MC6P6 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1390 0 0 {name=l193 lab=S6}
C {devices/lab_pin.sym} 1660 1420 0 0 {name=l194 lab=IN6P}
C {devices/lab_pin.sym} 1700 1450 0 0 {name=l195 lab=S6}
C {devices/lab_pin.sym} 1700 1420 0 0 {name=l196 lab=VSS}
T {as MC0P0} 1660 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1420 0 0 {name=MC6N6 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1390 0 0 {name=l197 lab=S6}
C {devices/lab_pin.sym} 1980 1420 0 0 {name=l198 lab=IN6N}
C {devices/lab_pin.sym} 2020 1450 0 0 {name=l199 lab=S6}
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l200 lab=VSS}
T {as MC0P0} 1980 1470 0 0 0.15 0.15 {}

T {input 7} 60 1590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1680 0 0 {name=MA7 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1650 0 0 {name=l201 lab=OUTN}
C {devices/lab_pin.sym} 60 1680 0 0 {name=l202 lab=IN7P}
C {devices/lab_pin.sym} 100 1710 0 0 {name=l203 lab=SRC7}
C {devices/lab_pin.sym} 100 1680 0 0 {name=l204 lab=VSS}
T {as MA0} 60 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1680 0 0 {name=MB7 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l205 lab=OUTP}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l206 lab=IN7N}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l207 lab=SRC7}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l208 lab=VSS}
T {as MA0} 380 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MSC7 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1650 0 0 {name=l209 lab=SRC7}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l210 lab=S7}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l211 lab=TAILC}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l212 lab=VSS}
T {as MSC0} 700 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1680 0 0 {name=MSL7 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1650 0 0 {name=l213 lab=SRC7}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l214 lab=S6}
C {devices/lab_pin.sym} 1060 1710 0 0 {name=l215 lab=TAILL}
C {devices/lab_pin.sym} 1060 1680 0 0 {name=l216 lab=VSS}
T {side tail switch, on while input 6 is selected} 1020 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1680 0 0 {name=MSR7 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l217 lab=SRC7}
C {devices/lab_pin.sym} 1340 1680 0 0 {name=l218 lab=S0}
C {devices/lab_pin.sym} 1380 1710 0 0 {name=l219 lab=TAILR}
C {devices/lab_pin.sym} 1380 1680 0 0 {name=l220 lab=VSS}
T {side tail switch, on while input 0 is selected} 1340 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1680 0 0 {name=MC7P7 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1650 0 0 {name=l221 lab=S7}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l222 lab=IN7P}
C {devices/lab_pin.sym} 1700 1710 0 0 {name=l223 lab=S7}
C {devices/lab_pin.sym} 1700 1680 0 0 {name=l224 lab=VSS}
T {as MC0P0} 1660 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1680 0 0 {name=MC7N7 l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1650 0 0 {name=l225 lab=S7}
C {devices/lab_pin.sym} 1980 1680 0 0 {name=l226 lab=IN7N}
C {devices/lab_pin.sym} 2020 1710 0 0 {name=l227 lab=S7}
C {devices/lab_pin.sym} 2020 1680 0 0 {name=l228 lab=VSS}
T {as MC0P0} 1980 1730 0 0 0.15 0.15 {}

T {select-matched input load} 1660 -300 0 0 0.3 0.3 {}
T {A pair that carries no current shows its input little gate capacitance. Each input therefore carries a capacitor transistor on its own select, inverted only while the select is low, so the phase bus sees the same load whether the input is selected or not. An input that is a side input is not compensated, because capacitors on the neighbouring selects doubled the select lines load and delayed the 180 degree step.} 1660 -270 0 0 0.15 0.15 {}

T {bias mirror and tails, 10 uA per finger} 60 1930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2020 0 0 {name=MBD l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1990 0 0 {name=l229 lab=IBIAS}
C {devices/lab_pin.sym} 60 2020 0 0 {name=l230 lab=IBIAS}
C {devices/lab_pin.sym} 100 2050 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 100 2020 0 0 {name=l232 lab=VSS}
T {diode, m=2 for 20 uA. The node holds about 0.7 pF of tail gate, about 3 ns at tt and 4 ns at ss_hot.} 60 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2020 0 0 {name=MTC l=0.5u w=1u ng=1 m=52 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1990 0 0 {name=l233 lab=TAILC}
C {devices/lab_pin.sym} 380 2020 0 0 {name=l234 lab=IBIAS}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 420 2020 0 0 {name=l236 lab=VSS}
T {0.52 mA centre tail, never off} 380 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2020 0 0 {name=MTL l=0.5u w=1u ng=1 m=37 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1990 0 0 {name=l237 lab=TAILL}
C {devices/lab_pin.sym} 700 2020 0 0 {name=l238 lab=IBIAS}
C {devices/lab_pin.sym} 740 2050 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 740 2020 0 0 {name=l240 lab=VSS}
T {0.37 mA side tail: 37/52 is 1/1.405, within 0.7% of the 1/1.414 that cancels the third harmonic} 700 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2020 0 0 {name=MTR l=0.5u w=1u ng=1 m=37 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1990 0 0 {name=l241 lab=TAILR}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l242 lab=IBIAS}
C {devices/lab_pin.sym} 1060 2050 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1060 2020 0 0 {name=l244 lab=VSS}
T {as MTL} 1020 2070 0 0 0.15 0.15 {}
