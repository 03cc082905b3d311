v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -580 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -550 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=IBIAS}
T {Bias} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -200 0 0 {name=MB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 -230 0 0 {name=l8 sel=true lab=IBIAS}
C {lab_pin.sym} -200 -170 0 0 {name=l9 sel=true lab=VSS}
C {lab_pin.sym} -240 -200 0 0 {name=l10 sel=true lab=IBIAS}
C {lab_pin.sym} -200 -200 0 0 {name=l11 sel=true lab=VSS}
T {2/2: IBIAS diode, about 0.55 V at 20 uA} -180 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RF
w=0.5e-6
l=4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -230 0 0 {name=l12 sel=true lab=IBIAS}
C {lab_pin.sym} 300 -170 0 0 {name=l13 sel=true lab=NG}
T {rppd 2.1 kohm: 41 tail units load NG, so the filter stays near the 4 ns of the clock converter} 320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -50 0 0 {name=CF
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -80 0 0 {name=l14 sel=true lab=NG}
C {lab_pin.sym} 300 -20 0 0 {name=l15 sel=true lab=VSS}
T {cmim 12 x 12, 0.22 pF: filter time constant} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 0 {name=MTA
l=2u
w=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 70 0 0 {name=l16 sel=true lab=TA}
C {lab_pin.sym} -200 130 0 0 {name=l17 sel=true lab=VSS}
C {lab_pin.sym} -240 100 0 0 {name=l18 sel=true lab=NG}
C {lab_pin.sym} -200 100 0 0 {name=l19 sel=true lab=VSS}
T {3 x MB: 60 uA for each comparator, as in level_conv: 40 uA slewed its mirror and put the duty over 52% at 0.3 V} -180 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=MTB
l=2u
w=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 70 0 0 {name=l20 sel=true lab=TB}
C {lab_pin.sym} 100 130 0 0 {name=l21 sel=true lab=VSS}
C {lab_pin.sym} 60 100 0 0 {name=l22 sel=true lab=NG}
C {lab_pin.sym} 100 100 0 0 {name=l23 sel=true lab=VSS}
T {as MTA} 120 80 0 0 0.2 0.2 {}
T {Comparator A} -300 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -950 0 0 {name=MP1A
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -200 -920 0 0 {name=l24 sel=true lab=DA}
C {lab_pin.sym} -200 -980 0 0 {name=l25 sel=true lab=VDD}
C {lab_pin.sym} -240 -950 0 0 {name=l26 sel=true lab=DA}
C {lab_pin.sym} -200 -950 0 0 {name=l27 sel=true lab=VDD}
T {4/0.25 mirror: half the load of 8 um, Vsg still keeps the pair saturated at ss_cold} -180 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -950 0 0 {name=MP2A
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -920 0 0 {name=l28 sel=true lab=YA}
C {lab_pin.sym} 100 -980 0 0 {name=l29 sel=true lab=VDD}
C {lab_pin.sym} 60 -950 0 0 {name=l30 sel=true lab=DA}
C {lab_pin.sym} 100 -950 0 0 {name=l31 sel=true lab=VDD}
T {as MP1A} 120 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -800 0 0 {name=M1A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 -830 0 0 {name=l32 sel=true lab=DA}
C {lab_pin.sym} -200 -770 0 0 {name=l33 sel=true lab=TA}
C {lab_pin.sym} -240 -800 0 0 {name=l34 sel=true lab=P2P}
C {lab_pin.sym} -200 -800 0 0 {name=l35 sel=true lab=VSS}
T {4/0.13: the preamplifier gives the swing, so a small pair loads it least} -180 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -800 0 0 {name=M2A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -830 0 0 {name=l36 sel=true lab=YA}
C {lab_pin.sym} 100 -770 0 0 {name=l37 sel=true lab=TA}
C {lab_pin.sym} 60 -800 0 0 {name=l38 sel=true lab=P2N}
C {lab_pin.sym} 100 -800 0 0 {name=l39 sel=true lab=VSS}
T {as M1A} 120 -820 0 0 0.2 0.2 {}
T {Comparator B} 500 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -950 0 0 {name=MP1B
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -920 0 0 {name=l40 sel=true lab=DB}
C {lab_pin.sym} 600 -980 0 0 {name=l41 sel=true lab=VDD}
C {lab_pin.sym} 560 -950 0 0 {name=l42 sel=true lab=DB}
C {lab_pin.sym} 600 -950 0 0 {name=l43 sel=true lab=VDD}
T {as MP1A} 620 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -950 0 0 {name=MP2B
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -920 0 0 {name=l44 sel=true lab=YB}
C {lab_pin.sym} 900 -980 0 0 {name=l45 sel=true lab=VDD}
C {lab_pin.sym} 860 -950 0 0 {name=l46 sel=true lab=DB}
C {lab_pin.sym} 900 -950 0 0 {name=l47 sel=true lab=VDD}
T {as MP1A} 920 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -800 0 0 {name=M1B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -830 0 0 {name=l48 sel=true lab=DB}
C {lab_pin.sym} 600 -770 0 0 {name=l49 sel=true lab=TB}
C {lab_pin.sym} 560 -800 0 0 {name=l50 sel=true lab=P2N}
C {lab_pin.sym} 600 -800 0 0 {name=l51 sel=true lab=VSS}
T {as M1A} 620 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -800 0 0 {name=M2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -830 0 0 {name=l52 sel=true lab=YB}
C {lab_pin.sym} 900 -770 0 0 {name=l53 sel=true lab=TB}
C {lab_pin.sym} 860 -800 0 0 {name=l54 sel=true lab=P2P}
C {lab_pin.sym} 900 -800 0 0 {name=l55 sel=true lab=VSS}
T {as M1A} 920 -820 0 0 0.2 0.2 {}
T {Each comparator sets its edge where P2P crosses P2N, and every stage is DC-coupled, so a phase step leaves no slow offset behind.} -300 -650 0 0 0.2 0.2 {}
T {OUTP chain} 1500 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -650 0 0 {name=MA2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -620 0 0 {name=l56 sel=true lab=CP}
C {lab_pin.sym} 1620 -680 0 0 {name=l57 sel=true lab=VDD}
C {lab_pin.sym} 1580 -650 0 0 {name=l58 sel=true lab=YA}
C {lab_pin.sym} 1620 -650 0 0 {name=l59 sel=true lab=VDD}
T {4/0.13: threshold raised for duty, because this converter sees a larger and faster comparator swing than level_conv} 1640 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -530 0 0 {name=l60 sel=true lab=CP}
C {lab_pin.sym} 1620 -470 0 0 {name=l61 sel=true lab=VSS}
C {lab_pin.sym} 1580 -500 0 0 {name=l62 sel=true lab=YA}
C {lab_pin.sym} 1620 -500 0 0 {name=l63 sel=true lab=VSS}
T {1/0.13} 1640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -650 0 0 {name=MA3P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -620 0 0 {name=l64 sel=true lab=OUTP}
C {lab_pin.sym} 1920 -680 0 0 {name=l65 sel=true lab=VDD}
C {lab_pin.sym} 1880 -650 0 0 {name=l66 sel=true lab=CP}
C {lab_pin.sym} 1920 -650 0 0 {name=l67 sel=true lab=VDD}
T {6/0.13 driver into 50 fF} 1940 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=MA3N
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 0 0 {name=l68 sel=true lab=OUTP}
C {lab_pin.sym} 1920 -470 0 0 {name=l69 sel=true lab=VSS}
C {lab_pin.sym} 1880 -500 0 0 {name=l70 sel=true lab=CP}
C {lab_pin.sym} 1920 -500 0 0 {name=l71 sel=true lab=VSS}
T {4.5/0.13: ratio trimmed for duty over corners} 1940 -520 0 0 0.2 0.2 {}
T {OUTN chain} 1500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MB2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -120 0 0 {name=l72 sel=true lab=CN}
C {lab_pin.sym} 1620 -180 0 0 {name=l73 sel=true lab=VDD}
C {lab_pin.sym} 1580 -150 0 0 {name=l74 sel=true lab=YB}
C {lab_pin.sym} 1620 -150 0 0 {name=l75 sel=true lab=VDD}
T {as MA2P} 1640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l76 sel=true lab=CN}
C {lab_pin.sym} 1620 30 0 0 {name=l77 sel=true lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l78 sel=true lab=YB}
C {lab_pin.sym} 1620 0 0 0 {name=l79 sel=true lab=VSS}
T {as MA2N} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MB3P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -120 0 0 {name=l80 sel=true lab=OUTN}
C {lab_pin.sym} 1920 -180 0 0 {name=l81 sel=true lab=VDD}
C {lab_pin.sym} 1880 -150 0 0 {name=l82 sel=true lab=CN}
C {lab_pin.sym} 1920 -150 0 0 {name=l83 sel=true lab=VDD}
T {as MA3P} 1940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MB3N
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 0 0 {name=l84 sel=true lab=OUTN}
C {lab_pin.sym} 1920 30 0 0 {name=l85 sel=true lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l86 sel=true lab=CN}
C {lab_pin.sym} 1920 0 0 0 {name=l87 sel=true lab=VSS}
T {as MA3N} 1940 -20 0 0 0.2 0.2 {}
T {Cross-coupled pair} 1500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MXP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 280 0 0 {name=l88 sel=true lab=CN}
C {lab_pin.sym} 1620 220 0 0 {name=l89 sel=true lab=VDD}
C {lab_pin.sym} 1580 250 0 0 {name=l90 sel=true lab=CP}
C {lab_pin.sym} 1620 250 0 0 {name=l91 sel=true lab=VDD}
T {1/0.13: weaker than stage 2, holds CP and CN complementary} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MXN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l92 sel=true lab=CN}
C {lab_pin.sym} 1620 430 0 0 {name=l93 sel=true lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l94 sel=true lab=CP}
C {lab_pin.sym} 1620 400 0 0 {name=l95 sel=true lab=VSS}
T {0.5/0.13} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=MXP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 280 0 0 {name=l96 sel=true lab=CP}
C {lab_pin.sym} 1920 220 0 0 {name=l97 sel=true lab=VDD}
C {lab_pin.sym} 1880 250 0 0 {name=l98 sel=true lab=CN}
C {lab_pin.sym} 1920 250 0 0 {name=l99 sel=true lab=VDD}
T {as MXP1} 1940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MXN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 370 0 0 {name=l100 sel=true lab=CP}
C {lab_pin.sym} 1920 430 0 0 {name=l101 sel=true lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=l102 sel=true lab=CN}
C {lab_pin.sym} 1920 400 0 0 {name=l103 sel=true lab=VSS}
T {as MXN1} 1940 380 0 0 0.2 0.2 {}
T {The two comparators see the same input with opposite sign, so forcing CP and CN complementary sets the duty cycle to 50%.} 1500 500 0 0 0.2 0.2 {}
T {Preamplifiers} -1300 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1300 -950 0 0 {name=R1P
w=0.5e-6
l=92e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1300 -980 0 0 {name=l296 sel=true lab=VDD}
C {lab_pin.sym} -1300 -920 0 0 {name=l297 sel=true lab=P1P}
T {rsil 1.3 kohm: drops 0.42 V at ss_hot, which leaves the second pair 0.24 V across its tail} -1280 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1100 -950 0 0 {name=R1N
w=0.5e-6
l=92e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -1100 -980 0 0 {name=l298 sel=true lab=VDD}
C {lab_pin.sym} -1100 -920 0 0 {name=l299 sel=true lab=P1N}
T {as R1P} -1080 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -800 0 0 {name=MQ1P
l=0.13u
w=56u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1300 -830 0 0 {name=l300 sel=true lab=P1N}
C {lab_pin.sym} -1300 -770 0 0 {name=l301 sel=true lab=T1}
C {lab_pin.sym} -1340 -800 0 0 {name=l302 sel=true lab=INP}
C {lab_pin.sym} -1300 -800 0 0 {name=l303 sel=true lab=VSS}
T {56/0.13, 7 fingers: 3.4 mS at ss_hot near weak inversion, 32 fF on each input with MN1P and MN1N} -1280 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -800 0 0 {name=MQ1N
l=0.13u
w=56u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1100 -830 0 0 {name=l304 sel=true lab=P1P}
C {lab_pin.sym} -1100 -770 0 0 {name=l305 sel=true lab=T1}
C {lab_pin.sym} -1140 -800 0 0 {name=l306 sel=true lab=INN}
C {lab_pin.sym} -1100 -800 0 0 {name=l307 sel=true lab=VSS}
T {as MQ1P} -1080 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -650 0 0 {name=MT1
l=2u
w=2u
ng=1
m=28
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1300 -680 0 0 {name=l308 sel=true lab=T1}
C {lab_pin.sym} -1300 -620 0 0 {name=l309 sel=true lab=VSS}
C {lab_pin.sym} -1340 -650 0 0 {name=l310 sel=true lab=NG}
C {lab_pin.sym} -1300 -650 0 0 {name=l311 sel=true lab=VSS}
T {28 x MB: 560 uA, the first pair sets the input noise} -1280 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -900 -950 0 0 {name=R2P
w=0.5e-6
l=206e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -900 -980 0 0 {name=l312 sel=true lab=VDD}
C {lab_pin.sym} -900 -920 0 0 {name=l313 sel=true lab=P2P}
T {rsil 2.9 kohm: gain near 3 into the comparators} -880 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -700 -950 0 0 {name=R2N
w=0.5e-6
l=206e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -700 -980 0 0 {name=l314 sel=true lab=VDD}
C {lab_pin.sym} -700 -920 0 0 {name=l315 sel=true lab=P2N}
T {as R2P} -680 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -800 0 0 {name=MQ2P
l=0.13u
w=24u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -900 -830 0 0 {name=l316 sel=true lab=P2N}
C {lab_pin.sym} -900 -770 0 0 {name=l317 sel=true lab=T2}
C {lab_pin.sym} -940 -800 0 0 {name=l318 sel=true lab=P1P}
C {lab_pin.sym} -900 -800 0 0 {name=l319 sel=true lab=VSS}
T {24/0.13, 3 fingers: 70 uA a side, its noise is divided by the first gain} -880 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -800 0 0 {name=MQ2N
l=0.13u
w=24u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -700 -830 0 0 {name=l320 sel=true lab=P2P}
C {lab_pin.sym} -700 -770 0 0 {name=l321 sel=true lab=T2}
C {lab_pin.sym} -740 -800 0 0 {name=l322 sel=true lab=P1N}
C {lab_pin.sym} -700 -800 0 0 {name=l323 sel=true lab=VSS}
T {as MQ2P} -680 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -650 0 0 {name=MT2
l=2u
w=2u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -900 -680 0 0 {name=l324 sel=true lab=T2}
C {lab_pin.sym} -900 -620 0 0 {name=l325 sel=true lab=VSS}
C {lab_pin.sym} -940 -650 0 0 {name=l326 sel=true lab=NG}
C {lab_pin.sym} -900 -650 0 0 {name=l327 sel=true lab=VSS}
T {7 x MB: 140 uA} -880 -670 0 0 0.2 0.2 {}
T {Output converter only. Its input noise over the interpolator slope is the largest jitter term, so the first pair takes most of the current. The clock converter and its dummies stay level_conv.} -1300 -550 0 0 0.2 0.2 {}
T {Neutralisation} -1700 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1720 -950 0 0 {name=MN1P
l=0.13u
w=28u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1700 -980 0 0 {name=l400 sel=true lab=P1P}
C {lab_pin.sym} -1700 -920 0 0 {name=l401 sel=true lab=P1P}
C {lab_pin.sym} -1740 -950 0 0 {name=l402 sel=true lab=INP}
C {lab_pin.sym} -1700 -950 0 0 {name=l403 sel=true lab=VSS}
T {28/0.13, source and drain on P1P: its two overlap edges match the drain edge of MQ1P, so the gain no longer multiplies that overlap at INP} -1680 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1720 -800 0 0 {name=MN1N
l=0.13u
w=28u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1700 -830 0 0 {name=l404 sel=true lab=P1N}
C {lab_pin.sym} -1700 -770 0 0 {name=l405 sel=true lab=P1N}
C {lab_pin.sym} -1740 -800 0 0 {name=l406 sel=true lab=INN}
C {lab_pin.sym} -1700 -800 0 0 {name=l407 sel=true lab=VSS}
T {as MN1P, gate INN and both ends on P1N} -1680 -820 0 0 0.2 0.2 {}
