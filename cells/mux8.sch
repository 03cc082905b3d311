v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML 8-to-1 multiplexer with a linear input stage, output is the shaped rail} -200 -640 0 0 0.3 0.3 {}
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
T {Drive each select from the D output of its own steer_driver. Its fast rise and slow fall turn the new input on before the old one turns off.} -200 -610 0 0 0.2 0.2 {}

T {rail loads and pole} 60 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 80 -400 0 0 {name=RL1 w=4e-6 l=114e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l1 lab=VCM}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l2 lab=OUTP}
T {200 ohm: rail pole with the unit gates, 0.6 ns at ss_hot} 60 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 400 -400 0 0 {name=RL2 w=4e-6 l=114e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l4 lab=OUTN}
T {200 ohm: rail pole with the unit gates, 0.6 ns at ss_hot} 380 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 240 -400 0 0 {name=RCM w=4e-6 l=57e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 -430 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l174 lab=VCM}
T {100 ohm shared: the common mode of a 400 ohm load, which the unit pairs and the idle holds are set for} 220 -330 0 0 0.15 0.15 {}
T {The rail decays from its old phase with this pole after a select change, and where in the carrier cycle the select moves sets how far it starts off. At 400 ohm a 180 degree step was 3.6 LSB off after one update at ss_hot.} 60 -540 0 0 0.15 0.15 {}

T {input 0} 60 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -140 0 0 {name=MA0 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l6 lab=IN0P}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l7 lab=SRC0}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l8 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MB0 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l10 lab=IN0N}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l11 lab=SRC0}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l12 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -140 0 0 {name=MS0 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l13 lab=SRC0}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l14 lab=S0}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l16 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 -90 0 0 0.15 0.15 {}

T {input 1} 60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=MA1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 60 120 0 0 {name=l18 lab=IN1P}
C {devices/lab_pin.sym} 100 150 0 0 {name=l19 lab=SRC1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l20 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MB1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l22 lab=IN1N}
C {devices/lab_pin.sym} 420 150 0 0 {name=l23 lab=SRC1}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MS1 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l25 lab=SRC1}
C {devices/lab_pin.sym} 700 120 0 0 {name=l26 lab=S1}
C {devices/lab_pin.sym} 740 150 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 740 120 0 0 {name=l28 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 170 0 0 0.15 0.15 {}

T {input 2} 60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 380 0 0 {name=MA2 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 60 380 0 0 {name=l30 lab=IN2P}
C {devices/lab_pin.sym} 100 410 0 0 {name=l31 lab=SRC2}
C {devices/lab_pin.sym} 100 380 0 0 {name=l32 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MB2 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 380 380 0 0 {name=l34 lab=IN2N}
C {devices/lab_pin.sym} 420 410 0 0 {name=l35 lab=SRC2}
C {devices/lab_pin.sym} 420 380 0 0 {name=l36 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MS2 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l37 lab=SRC2}
C {devices/lab_pin.sym} 700 380 0 0 {name=l38 lab=S2}
C {devices/lab_pin.sym} 740 410 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 740 380 0 0 {name=l40 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 430 0 0 0.15 0.15 {}

T {input 3} 60 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 640 0 0 {name=MA3 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 610 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 60 640 0 0 {name=l42 lab=IN3P}
C {devices/lab_pin.sym} 100 670 0 0 {name=l43 lab=SRC3}
C {devices/lab_pin.sym} 100 640 0 0 {name=l44 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MB3 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 380 640 0 0 {name=l46 lab=IN3N}
C {devices/lab_pin.sym} 420 670 0 0 {name=l47 lab=SRC3}
C {devices/lab_pin.sym} 420 640 0 0 {name=l48 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MS3 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 0 {name=l49 lab=SRC3}
C {devices/lab_pin.sym} 700 640 0 0 {name=l50 lab=S3}
C {devices/lab_pin.sym} 740 670 0 0 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 740 640 0 0 {name=l52 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 690 0 0 0.15 0.15 {}

T {input 4} 60 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 900 0 0 {name=MA4 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l53 lab=OUTN}
C {devices/lab_pin.sym} 60 900 0 0 {name=l54 lab=IN4P}
C {devices/lab_pin.sym} 100 930 0 0 {name=l55 lab=SRC4}
C {devices/lab_pin.sym} 100 900 0 0 {name=l56 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MB4 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 380 900 0 0 {name=l58 lab=IN4N}
C {devices/lab_pin.sym} 420 930 0 0 {name=l59 lab=SRC4}
C {devices/lab_pin.sym} 420 900 0 0 {name=l60 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MS4 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l61 lab=SRC4}
C {devices/lab_pin.sym} 700 900 0 0 {name=l62 lab=S4}
C {devices/lab_pin.sym} 740 930 0 0 {name=l63 lab=TAIL}
C {devices/lab_pin.sym} 740 900 0 0 {name=l64 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 950 0 0 0.15 0.15 {}

T {input 5} 60 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1160 0 0 {name=MA5 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 60 1160 0 0 {name=l66 lab=IN5P}
C {devices/lab_pin.sym} 100 1190 0 0 {name=l67 lab=SRC5}
C {devices/lab_pin.sym} 100 1160 0 0 {name=l68 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=MB5 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l70 lab=IN5N}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l71 lab=SRC5}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l72 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1160 0 0 {name=MS5 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l73 lab=SRC5}
C {devices/lab_pin.sym} 700 1160 0 0 {name=l74 lab=S5}
C {devices/lab_pin.sym} 740 1190 0 0 {name=l75 lab=TAIL}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l76 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 1210 0 0 0.15 0.15 {}

T {input 6} 60 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1420 0 0 {name=MA6 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 60 1420 0 0 {name=l78 lab=IN6P}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l79 lab=SRC6}
C {devices/lab_pin.sym} 100 1420 0 0 {name=l80 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1420 0 0 {name=MB6 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l82 lab=IN6N}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l83 lab=SRC6}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l84 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1420 0 0 {name=MS6 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1390 0 0 {name=l85 lab=SRC6}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l86 lab=S6}
C {devices/lab_pin.sym} 740 1450 0 0 {name=l87 lab=TAIL}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l88 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 1470 0 0 0.15 0.15 {}

T {input 7} 60 1590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1680 0 0 {name=MA7 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1650 0 0 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 60 1680 0 0 {name=l90 lab=IN7P}
C {devices/lab_pin.sym} 100 1710 0 0 {name=l91 lab=SRC7}
C {devices/lab_pin.sym} 100 1680 0 0 {name=l92 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 60 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1680 0 0 {name=MB7 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l94 lab=IN7N}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l95 lab=SRC7}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l96 lab=VSS}
T {0.25 um long: stays linear on 0.2 V} 380 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MS7 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1650 0 0 {name=l97 lab=SRC7}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l98 lab=S7}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l99 lab=TAIL}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l100 lab=VSS}
T {select, about 35 mV at 1.25 mA} 700 1730 0 0 0.15 0.15 {}

T {bias mirror, 10 uA per finger} 60 1850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1940 0 0 {name=MBD l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1910 0 0 {name=l101 lab=IBIAS}
C {devices/lab_pin.sym} 60 1940 0 0 {name=l102 lab=IBIAS}
C {devices/lab_pin.sym} 100 1970 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 100 1940 0 0 {name=l104 lab=VSS}
T {diode, m=2 for 20 uA. The node holds about 0.7 pF of tail gate, about 3 ns at tt and 4 ns at ss_hot. The first select turning on lifts TAIL and kicks it by about 50 mV through the tail's overlap, which is within 1 mV by 20 ns at ss_hot, and a 180 degree step moves it by under 0.1 mV.} 60 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1940 0 0 {name=MT l=0.5u w=1u ng=1 m=125 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1910 0 0 {name=l105 lab=TAIL}
C {devices/lab_pin.sym} 380 1940 0 0 {name=l106 lab=IBIAS}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 420 1940 0 0 {name=l108 lab=VSS}
T {1.25 mA tail, never off} 380 1990 0 0 0.15 0.15 {}

T {select-matched input load} 1100 -230 0 0 0.3 0.3 {}
T {A deselected pair floats on its source and shows its input little gate capacitance. Each input therefore carries a capacitor transistor on its own select, inverted only while the select is low, so the phase bus sees the same load for either select state.} 1100 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -140 0 0 {name=MC0P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l109 lab=S0}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=l110 lab=IN0P}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l111 lab=S0}
C {devices/lab_pin.sym} 1140 -140 0 0 {name=l112 lab=VSS}
T {1.9 um2: the on pair gate less the off one, set in simulation over corners} 1100 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -140 0 0 {name=MC0N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l113 lab=S0}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l114 lab=IN0N}
C {devices/lab_pin.sym} 1460 -110 0 0 {name=l115 lab=S0}
C {devices/lab_pin.sym} 1460 -140 0 0 {name=l116 lab=VSS}
T {as MC0P} 1420 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 120 0 0 {name=MC1P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l117 lab=S1}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l118 lab=IN1P}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l119 lab=S1}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l120 lab=VSS}
T {as MC0P} 1100 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 120 0 0 {name=MC1N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l121 lab=S1}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l122 lab=IN1N}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l123 lab=S1}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l124 lab=VSS}
T {as MC0P} 1420 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 380 0 0 {name=MC2P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 0 {name=l125 lab=S2}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l126 lab=IN2P}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l127 lab=S2}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l128 lab=VSS}
T {as MC0P} 1100 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 380 0 0 {name=MC2N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l129 lab=S2}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l130 lab=IN2N}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l131 lab=S2}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l132 lab=VSS}
T {as MC0P} 1420 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 640 0 0 {name=MC3P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 610 0 0 {name=l133 lab=S3}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l134 lab=IN3P}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l135 lab=S3}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l136 lab=VSS}
T {as MC0P} 1100 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MC3N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l137 lab=S3}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l138 lab=IN3N}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l139 lab=S3}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l140 lab=VSS}
T {as MC0P} 1420 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=MC4P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l141 lab=S4}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l142 lab=IN4P}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l143 lab=S4}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l144 lab=VSS}
T {as MC0P} 1100 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 900 0 0 {name=MC4N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l145 lab=S4}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l146 lab=IN4N}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l147 lab=S4}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l148 lab=VSS}
T {as MC0P} 1420 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1160 0 0 {name=MC5P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l149 lab=S5}
C {devices/lab_pin.sym} 1100 1160 0 0 {name=l150 lab=IN5P}
C {devices/lab_pin.sym} 1140 1190 0 0 {name=l151 lab=S5}
C {devices/lab_pin.sym} 1140 1160 0 0 {name=l152 lab=VSS}
T {as MC0P} 1100 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1160 0 0 {name=MC5N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1130 0 0 {name=l153 lab=S5}
C {devices/lab_pin.sym} 1420 1160 0 0 {name=l154 lab=IN5N}
C {devices/lab_pin.sym} 1460 1190 0 0 {name=l155 lab=S5}
C {devices/lab_pin.sym} 1460 1160 0 0 {name=l156 lab=VSS}
T {as MC0P} 1420 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1420 0 0 {name=MC6P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l157 lab=S6}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l158 lab=IN6P}
C {devices/lab_pin.sym} 1140 1450 0 0 {name=l159 lab=S6}
C {devices/lab_pin.sym} 1140 1420 0 0 {name=l160 lab=VSS}
T {as MC0P} 1100 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1420 0 0 {name=MC6N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1390 0 0 {name=l161 lab=S6}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l162 lab=IN6N}
C {devices/lab_pin.sym} 1460 1450 0 0 {name=l163 lab=S6}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l164 lab=VSS}
T {as MC0P} 1420 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1680 0 0 {name=MC7P l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1650 0 0 {name=l165 lab=S7}
C {devices/lab_pin.sym} 1100 1680 0 0 {name=l166 lab=IN7P}
C {devices/lab_pin.sym} 1140 1710 0 0 {name=l167 lab=S7}
C {devices/lab_pin.sym} 1140 1680 0 0 {name=l168 lab=VSS}
T {as MC0P} 1100 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1680 0 0 {name=MC7N l=0.95u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l169 lab=S7}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l170 lab=IN7N}
C {devices/lab_pin.sym} 1460 1710 0 0 {name=l171 lab=S7}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l172 lab=VSS}
T {as MC0P} 1420 1730 0 0 0.15 0.15 {}
