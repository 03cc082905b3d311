v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSU}
C {opin.sym} -400 -500 0 0 {name=p4 lab=IB0}
C {opin.sym} -400 -470 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 -440 0 0 {name=p6 lab=IB2}
C {opin.sym} -400 -410 0 0 {name=p7 lab=IB3}
C {opin.sym} -400 -380 0 0 {name=p8 lab=IB4}
C {opin.sym} -400 -350 0 0 {name=p9 lab=IB5}
C {opin.sym} -400 -320 0 0 {name=p10 lab=IB6}
C {opin.sym} -400 -290 0 0 {name=p11 lab=IB7}
C {opin.sym} -400 -260 0 0 {name=p12 lab=IB8}
C {opin.sym} -400 -230 0 0 {name=p13 lab=IB9}
C {opin.sym} -400 -200 0 0 {name=p14 lab=IB10}
C {opin.sym} -400 -170 0 0 {name=p15 lab=IB11}
C {opin.sym} -400 -140 0 0 {name=p16 lab=IB12}
T {Core} -100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 0 {name=l17 sel=true lab=PB}
C {lab_pin.sym} 20 -530 0 0 {name=l18 sel=true lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l19 sel=true lab=PB}
C {lab_pin.sym} 20 -500 0 0 {name=l20 sel=true lab=VDD}
T {24/2 as every output: long L for output resistance} 40 -520 0 0 0.2 0.2 {}
T {PB carries 31 gates of 48 um2 (the divider output alone is 16) on this 20 uA diode,
near 33 ns by the estimate that gave 17 ns for 16 gates. Its kick is the outputs'
gate-drain overlap times their drains' movement, under 1 fC when the divider's VB
moves 8 mV at start, and PB stayed within 0.1 mV through the top bench.} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MP2
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -470 0 0 {name=l21 sel=true lab=NB}
C {lab_pin.sym} 320 -530 0 0 {name=l22 sel=true lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l23 sel=true lab=PB}
C {lab_pin.sym} 320 -500 0 0 {name=l24 sel=true lab=VDD}
T {24/2: matches MP1} 340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN2
l=4u
w=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l25 sel=true lab=PB}
C {lab_pin.sym} 20 -270 0 0 {name=l26 sel=true lab=NS}
C {lab_pin.sym} -20 -300 0 0 {name=l27 sel=true lab=NB}
C {lab_pin.sym} 20 -300 0 0 {name=l28 sel=true lab=VSS}
T {4 x MN1: beta ratio K = 4} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MN1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l29 sel=true lab=NB}
C {lab_pin.sym} 320 -270 0 0 {name=l30 sel=true lab=VSS}
C {lab_pin.sym} 280 -300 0 0 {name=l31 sel=true lab=NB}
C {lab_pin.sym} 320 -300 0 0 {name=l32 sel=true lab=VSS}
T {8/4: moderate inversion at 20 uA, long L for supply rejection} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 -150 0 0 {name=R1
w=0.5e-6
l=262.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -180 0 0 {name=l33 sel=true lab=NS}
C {lab_pin.sym} 20 -120 0 0 {name=l34 sel=true lab=NM}
C {sg13g2_pr/rppd.sym} 20 -50 0 0 {name=R2
w=1e-6
l=9.43e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -80 0 0 {name=l99 sel=true lab=NM}
C {lab_pin.sym} 20 -20 0 0 {name=l100 sel=true lab=VSS}
T {rsil 3.7 kohm in series with rppd 2.5 kohm: 20 uA at K = 4.
Six tenths rsil. rsil alone gave 15.9 uA at ss_hot, mostly from its
sheet corner, and the low-TC rppd share gives back current when hot.} 40 -170 0 0 0.2 0.2 {}
T {Start-up} 600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MS1
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -470 0 0 {name=l35 sel=true lab=SENSE}
C {lab_pin.sym} 720 -530 0 0 {name=l36 sel=true lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l37 sel=true lab=PB}
C {lab_pin.sym} 720 -500 0 0 {name=l38 sel=true lab=VDD}
T {24/2: reference copy, holds SENSE high once running} 740 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MS2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l39 sel=true lab=SENSE}
C {lab_pin.sym} 720 -270 0 0 {name=l40 sel=true lab=VSS}
C {lab_pin.sym} 680 -300 0 0 {name=l41 sel=true lab=VDD}
C {lab_pin.sym} 720 -300 0 0 {name=l42 sel=true lab=VSS}
T {0.15/10: weak pull-down, about 1 uA} 740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MS3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -470 0 0 {name=l43 sel=true lab=NB}
C {lab_pin.sym} 1020 -530 0 0 {name=l44 sel=true lab=VSU}
C {lab_pin.sym} 980 -500 0 0 {name=l45 sel=true lab=SENSE}
C {lab_pin.sym} 1020 -500 0 0 {name=l46 sel=true lab=VSU}
T {0.3/0.5: kick into NB, off with SENSE high} 1040 -520 0 0 0.2 0.2 {}
T {Outputs} 1300 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MO0
l=2u
w=24u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -470 0 0 {name=l47 sel=true lab=IB0}
C {lab_pin.sym} 1420 -530 0 0 {name=l48 sel=true lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=l49 sel=true lab=PB}
C {lab_pin.sym} 1420 -500 0 0 {name=l50 sel=true lab=VDD}
T {m=16: 320 uA for the divider's sixteen-unit clock-pair diode} 1440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -500 0 0 {name=MO1
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -470 0 0 {name=l51 sel=true lab=IB1}
C {lab_pin.sym} 1670 -530 0 0 {name=l52 sel=true lab=VDD}
C {lab_pin.sym} 1630 -500 0 0 {name=l53 sel=true lab=PB}
C {lab_pin.sym} 1670 -500 0 0 {name=l54 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 1690 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=MO2
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -470 0 0 {name=l55 sel=true lab=IB2}
C {lab_pin.sym} 1920 -530 0 0 {name=l56 sel=true lab=VDD}
C {lab_pin.sym} 1880 -500 0 0 {name=l57 sel=true lab=PB}
C {lab_pin.sym} 1920 -500 0 0 {name=l58 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 1940 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -500 0 0 {name=MO3
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2170 -470 0 0 {name=l59 sel=true lab=IB3}
C {lab_pin.sym} 2170 -530 0 0 {name=l60 sel=true lab=VDD}
C {lab_pin.sym} 2130 -500 0 0 {name=l61 sel=true lab=PB}
C {lab_pin.sym} 2170 -500 0 0 {name=l62 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2190 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MO4
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -470 0 0 {name=l63 sel=true lab=IB4}
C {lab_pin.sym} 2420 -530 0 0 {name=l64 sel=true lab=VDD}
C {lab_pin.sym} 2380 -500 0 0 {name=l65 sel=true lab=PB}
C {lab_pin.sym} 2420 -500 0 0 {name=l66 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -500 0 0 {name=MO5
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2670 -470 0 0 {name=l67 sel=true lab=IB5}
C {lab_pin.sym} 2670 -530 0 0 {name=l68 sel=true lab=VDD}
C {lab_pin.sym} 2630 -500 0 0 {name=l69 sel=true lab=PB}
C {lab_pin.sym} 2670 -500 0 0 {name=l70 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2690 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -500 0 0 {name=MO6
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -470 0 0 {name=l71 sel=true lab=IB6}
C {lab_pin.sym} 2920 -530 0 0 {name=l72 sel=true lab=VDD}
C {lab_pin.sym} 2880 -500 0 0 {name=l73 sel=true lab=PB}
C {lab_pin.sym} 2920 -500 0 0 {name=l74 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2940 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MO7
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -220 0 0 {name=l75 sel=true lab=IB7}
C {lab_pin.sym} 1420 -280 0 0 {name=l76 sel=true lab=VDD}
C {lab_pin.sym} 1380 -250 0 0 {name=l77 sel=true lab=PB}
C {lab_pin.sym} 1420 -250 0 0 {name=l78 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 1440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -250 0 0 {name=MO8
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -220 0 0 {name=l79 sel=true lab=IB8}
C {lab_pin.sym} 1670 -280 0 0 {name=l80 sel=true lab=VDD}
C {lab_pin.sym} 1630 -250 0 0 {name=l81 sel=true lab=PB}
C {lab_pin.sym} 1670 -250 0 0 {name=l82 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 1690 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -250 0 0 {name=MO9
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -220 0 0 {name=l83 sel=true lab=IB9}
C {lab_pin.sym} 1920 -280 0 0 {name=l84 sel=true lab=VDD}
C {lab_pin.sym} 1880 -250 0 0 {name=l85 sel=true lab=PB}
C {lab_pin.sym} 1920 -250 0 0 {name=l86 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 1940 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -250 0 0 {name=MO10
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2170 -220 0 0 {name=l87 sel=true lab=IB10}
C {lab_pin.sym} 2170 -280 0 0 {name=l88 sel=true lab=VDD}
C {lab_pin.sym} 2130 -250 0 0 {name=l89 sel=true lab=PB}
C {lab_pin.sym} 2170 -250 0 0 {name=l90 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2190 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=MO11
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -220 0 0 {name=l91 sel=true lab=IB11}
C {lab_pin.sym} 2420 -280 0 0 {name=l92 sel=true lab=VDD}
C {lab_pin.sym} 2380 -250 0 0 {name=l93 sel=true lab=PB}
C {lab_pin.sym} 2420 -250 0 0 {name=l94 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -250 0 0 {name=MO12
l=2u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2670 -220 0 0 {name=l95 sel=true lab=IB12}
C {lab_pin.sym} 2670 -280 0 0 {name=l96 sel=true lab=VDD}
C {lab_pin.sym} 2630 -250 0 0 {name=l97 sel=true lab=PB}
C {lab_pin.sym} 2670 -250 0 0 {name=l98 sel=true lab=VDD}
T {24/2 as MP1: 20 uA} 2690 -270 0 0 0.2 0.2 {}
