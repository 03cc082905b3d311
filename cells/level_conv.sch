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
T {Input pair} -300 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -200 -600 0 0 {name=R1
w=0.5e-6
l=280e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -630 0 0 {name=l8 sel=true lab=VDD}
C {lab_pin.sym} -200 -570 0 0 {name=l9 sel=true lab=XN}
T {rsil 3.9 kohm: 0.47 V drop at balance, slicer drive at ss_cold} -180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 -600 0 0 {name=R2
w=0.5e-6
l=280e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -630 0 0 {name=l10 sel=true lab=VDD}
C {lab_pin.sym} 100 -570 0 0 {name=l11 sel=true lab=XP}
T {rsil 3.9 kohm: as R1} 120 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -450 0 0 {name=M1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 -480 0 0 {name=l12 sel=true lab=XN}
C {lab_pin.sym} -200 -420 0 0 {name=l13 sel=true lab=TAIL}
C {lab_pin.sym} -240 -450 0 0 {name=l14 sel=true lab=INP}
C {lab_pin.sym} -200 -450 0 0 {name=l15 sel=true lab=VSS}
T {16/0.13: gm for gain and edge slope at 0.15 V input} -180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -450 0 0 {name=M2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -480 0 0 {name=l16 sel=true lab=XP}
C {lab_pin.sym} 100 -420 0 0 {name=l17 sel=true lab=TAIL}
C {lab_pin.sym} 60 -450 0 0 {name=l18 sel=true lab=INN}
C {lab_pin.sym} 100 -450 0 0 {name=l19 sel=true lab=VSS}
T {16/0.13: as M1} 120 -470 0 0 0.2 0.2 {}
T {Bias} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -200 0 0 {name=MB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 -230 0 0 {name=l20 sel=true lab=IBIAS}
C {lab_pin.sym} -200 -170 0 0 {name=l21 sel=true lab=VSS}
C {lab_pin.sym} -240 -200 0 0 {name=l22 sel=true lab=IBIAS}
C {lab_pin.sym} -200 -200 0 0 {name=l23 sel=true lab=VSS}
T {2/2: IBIAS diode, about 0.55 V at 20 uA} -180 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=MT
l=2u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -230 0 0 {name=l24 sel=true lab=TAIL}
C {lab_pin.sym} 100 -170 0 0 {name=l25 sel=true lab=VSS}
C {lab_pin.sym} 60 -200 0 0 {name=l26 sel=true lab=NG}
C {lab_pin.sym} 100 -200 0 0 {name=l27 sel=true lab=VSS}
T {12 x MB: 240 uA tail, W/L of 1 for low gm} 120 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RF
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -230 0 0 {name=l28 sel=true lab=IBIAS}
C {lab_pin.sym} 300 -170 0 0 {name=l29 sel=true lab=NG}
T {rppd 50 kohm with CF: 3 MHz filter on the tail gate} 320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -50 0 0 {name=CF
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -80 0 0 {name=l30 sel=true lab=NG}
C {lab_pin.sym} 300 -20 0 0 {name=l31 sel=true lab=VSS}
T {cmim 26 x 26, 1 pF: kT/C at the tail gate} 320 -70 0 0 0.2 0.2 {}
T {The tail noise is common mode and each slicer is single-ended, so it is filtered to keep it off the edges.} -300 0 0 0 0.2 0.2 {}
T {Slicer bias} 500 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -650 0 0 {name=MRP
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -620 0 0 {name=l32 sel=true lab=VM}
C {lab_pin.sym} 620 -680 0 0 {name=l33 sel=true lab=VDD}
C {lab_pin.sym} 580 -650 0 0 {name=l34 sel=true lab=VM}
C {lab_pin.sym} 620 -650 0 0 {name=l35 sel=true lab=VDD}
T {replica of the slicers} 640 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MRN
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -530 0 0 {name=l36 sel=true lab=VM}
C {lab_pin.sym} 620 -470 0 0 {name=l37 sel=true lab=VSS}
C {lab_pin.sym} 580 -500 0 0 {name=l38 sel=true lab=VM}
C {lab_pin.sym} 620 -500 0 0 {name=l39 sel=true lab=VSS}
T {replica of the slicers} 640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -600 0 0 {name=RBP
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -630 0 0 {name=l40 sel=true lab=VM}
C {lab_pin.sym} 900 -570 0 0 {name=l41 sel=true lab=AP}
T {rppd 50 kohm: 30 MHz corner with CP} 920 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RBN
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -630 0 0 {name=l42 sel=true lab=VM}
C {lab_pin.sym} 1200 -570 0 0 {name=l43 sel=true lab=AN}
T {rppd 50 kohm: as RBP} 1220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CP
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -430 0 0 {name=l44 sel=true lab=XN}
C {lab_pin.sym} 900 -370 0 0 {name=l45 sel=true lab=AP}
T {cmim 8 x 8: ten times the slicer input} 920 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CN
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -430 0 0 {name=l46 sel=true lab=XP}
C {lab_pin.sym} 1200 -370 0 0 {name=l47 sel=true lab=AN}
T {cmim 8 x 8: as CP} 1220 -420 0 0 0.2 0.2 {}
T {OUTP chain} 1500 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -650 0 0 {name=MA1P
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -620 0 0 {name=l48 sel=true lab=BP}
C {lab_pin.sym} 1620 -680 0 0 {name=l49 sel=true lab=VDD}
C {lab_pin.sym} 1580 -650 0 0 {name=l50 sel=true lab=AP}
C {lab_pin.sym} 1620 -650 0 0 {name=l51 sel=true lab=VDD}
T {2/0.25 slicer: L for gain when cold} 1640 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MA1N
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -530 0 0 {name=l52 sel=true lab=BP}
C {lab_pin.sym} 1620 -470 0 0 {name=l53 sel=true lab=VSS}
C {lab_pin.sym} 1580 -500 0 0 {name=l54 sel=true lab=AP}
C {lab_pin.sym} 1620 -500 0 0 {name=l55 sel=true lab=VSS}
T {1/0.25 slicer} 1640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -650 0 0 {name=MA2P
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -620 0 0 {name=l56 sel=true lab=CP}
C {lab_pin.sym} 1920 -680 0 0 {name=l57 sel=true lab=VDD}
C {lab_pin.sym} 1880 -650 0 0 {name=l58 sel=true lab=BP}
C {lab_pin.sym} 1920 -650 0 0 {name=l59 sel=true lab=VDD}
T {same L and ratio as the slicer, so the same threshold} 1940 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=MA2N
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 0 0 {name=l60 sel=true lab=CP}
C {lab_pin.sym} 1920 -470 0 0 {name=l61 sel=true lab=VSS}
C {lab_pin.sym} 1880 -500 0 0 {name=l62 sel=true lab=BP}
C {lab_pin.sym} 1920 -500 0 0 {name=l63 sel=true lab=VSS}
T {as MA1N} 1940 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -650 0 0 {name=MA3P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -620 0 0 {name=l64 sel=true lab=OUTP}
C {lab_pin.sym} 2220 -680 0 0 {name=l65 sel=true lab=VDD}
C {lab_pin.sym} 2180 -650 0 0 {name=l66 sel=true lab=CP}
C {lab_pin.sym} 2220 -650 0 0 {name=l67 sel=true lab=VDD}
T {6/0.13 driver into 50 fF} 2240 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -500 0 0 {name=MA3N
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -530 0 0 {name=l68 sel=true lab=OUTP}
C {lab_pin.sym} 2220 -470 0 0 {name=l69 sel=true lab=VSS}
C {lab_pin.sym} 2180 -500 0 0 {name=l70 sel=true lab=CP}
C {lab_pin.sym} 2220 -500 0 0 {name=l71 sel=true lab=VSS}
T {3.5/0.13: ratio trimmed for duty over corners} 2240 -520 0 0 0.2 0.2 {}
T {OUTN chain} 1500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MB1P
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -120 0 0 {name=l72 sel=true lab=BN}
C {lab_pin.sym} 1620 -180 0 0 {name=l73 sel=true lab=VDD}
C {lab_pin.sym} 1580 -150 0 0 {name=l74 sel=true lab=AN}
C {lab_pin.sym} 1620 -150 0 0 {name=l75 sel=true lab=VDD}
T {as MA1P} 1640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB1N
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l76 sel=true lab=BN}
C {lab_pin.sym} 1620 30 0 0 {name=l77 sel=true lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l78 sel=true lab=AN}
C {lab_pin.sym} 1620 0 0 0 {name=l79 sel=true lab=VSS}
T {as MA1N} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MB2P
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -120 0 0 {name=l80 sel=true lab=CN}
C {lab_pin.sym} 1920 -180 0 0 {name=l81 sel=true lab=VDD}
C {lab_pin.sym} 1880 -150 0 0 {name=l82 sel=true lab=BN}
C {lab_pin.sym} 1920 -150 0 0 {name=l83 sel=true lab=VDD}
T {as MA2P} 1940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MB2N
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 0 0 {name=l84 sel=true lab=CN}
C {lab_pin.sym} 1920 30 0 0 {name=l85 sel=true lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l86 sel=true lab=BN}
C {lab_pin.sym} 1920 0 0 0 {name=l87 sel=true lab=VSS}
T {as MA2N} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MB3P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -120 0 0 {name=l88 sel=true lab=OUTN}
C {lab_pin.sym} 2220 -180 0 0 {name=l89 sel=true lab=VDD}
C {lab_pin.sym} 2180 -150 0 0 {name=l90 sel=true lab=CN}
C {lab_pin.sym} 2220 -150 0 0 {name=l91 sel=true lab=VDD}
T {as MA3P} 2240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MB3N
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 0 {name=l92 sel=true lab=OUTN}
C {lab_pin.sym} 2220 30 0 0 {name=l93 sel=true lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l94 sel=true lab=CN}
C {lab_pin.sym} 2220 0 0 0 {name=l95 sel=true lab=VSS}
T {as MA3N} 2240 -20 0 0 0.2 0.2 {}
T {Cross-coupled pair} 1500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=MXP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 280 0 0 {name=l96 sel=true lab=CN}
C {lab_pin.sym} 1920 220 0 0 {name=l97 sel=true lab=VDD}
C {lab_pin.sym} 1880 250 0 0 {name=l98 sel=true lab=CP}
C {lab_pin.sym} 1920 250 0 0 {name=l99 sel=true lab=VDD}
T {1/0.13: weaker than stage 2, holds CP and CN complementary} 1940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MXN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 370 0 0 {name=l100 sel=true lab=CN}
C {lab_pin.sym} 1920 430 0 0 {name=l101 sel=true lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=l102 sel=true lab=CP}
C {lab_pin.sym} 1920 400 0 0 {name=l103 sel=true lab=VSS}
T {0.5/0.13} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=MXP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 280 0 0 {name=l104 sel=true lab=CP}
C {lab_pin.sym} 2220 220 0 0 {name=l105 sel=true lab=VDD}
C {lab_pin.sym} 2180 250 0 0 {name=l106 sel=true lab=CN}
C {lab_pin.sym} 2220 250 0 0 {name=l107 sel=true lab=VDD}
T {as MXP1} 2240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MXN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 370 0 0 {name=l108 sel=true lab=CP}
C {lab_pin.sym} 2220 430 0 0 {name=l109 sel=true lab=VSS}
C {lab_pin.sym} 2180 400 0 0 {name=l110 sel=true lab=CN}
C {lab_pin.sym} 2220 400 0 0 {name=l111 sel=true lab=VSS}
T {as MXN1} 2240 380 0 0 0.2 0.2 {}
T {Both chains see the same waveform half a period apart, so forcing CP and CN complementary sets the duty cycle to 50%.} 1500 500 0 0 0.2 0.2 {}
