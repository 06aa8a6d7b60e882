v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 260 0 0 {name=p5 lab=vcm}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vbp}
C {opin.sym} -300 340 0 0 {name=p7 lab=vctl}
T {resistive sense} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 360 0 0 {name=R1
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 330 2 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 390 2 0 {name=l2 sig_type=std_logic lab=sense}
T {20 kohm each: no sense capacitor on the outputs,
ten times the output resistance} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=R2
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 330 2 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 390 2 0 {name=l4 sig_type=std_logic lab=sense}
T {error amplifier} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=M1_1
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 850 2 0 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 80 880 0 0 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 910 2 0 {name=l7 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 120 880 2 0 {name=l8 sig_type=std_logic lab=vss}
T {narrow: enough Vgs to keep ctail below vctl by a
Vdsat at fast_hot. Four 0.75 um units a side
at 25 uA a side: the random offset falls with area} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M1_2
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 850 2 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 380 880 0 0 {name=l10 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 910 2 0 {name=l11 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 420 880 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=M1_3
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 850 2 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 880 0 0 {name=l14 sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 910 2 0 {name=l15 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 720 880 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=M1_4
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 850 2 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 880 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 910 2 0 {name=l19 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1020 880 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M2_1
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 850 2 0 {name=l21 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1280 880 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 910 2 0 {name=l23 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1320 880 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=M2_2
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 850 2 0 {name=l25 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1580 880 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 910 2 0 {name=l27 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1620 880 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1140 0 0 {name=M2_3
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1110 2 0 {name=l29 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 80 1140 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 1170 2 0 {name=l31 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 120 1140 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=M2_4
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1110 2 0 {name=l33 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 380 1140 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 1170 2 0 {name=l35 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 420 1140 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=M3_1
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1370 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1400 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 1430 2 0 {name=l39 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 1400 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {13 uA/um, between the widths that null the
output common-mode error at slow_cold and at
fast_hot. Four 0.475 um units a side} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=M3_2
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 1430 2 0 {name=l43 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 1400 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=M3_3
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1370 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1400 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 1430 2 0 {name=l47 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 1400 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M3_4
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1400 0 0 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 1430 2 0 {name=l51 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 1400 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=M4_1
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1370 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1400 0 0 {name=l54 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1320 1430 2 0 {name=l55 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1320 1400 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M4_2
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1370 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l58 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1620 1430 2 0 {name=l59 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 1400 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1660 0 0 {name=M4_3
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1630 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1660 0 0 {name=l62 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 1690 2 0 {name=l63 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 120 1660 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1660 0 0 {name=M4_4
l=0.2u
w=0.475u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1630 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1660 0 0 {name=l66 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 1690 2 0 {name=l67 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 420 1660 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1920 0 0 {name=M5_1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1890 2 0 {name=l69 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 80 1920 0 0 {name=l70 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 120 1950 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1920 2 0 {name=l72 sig_type=std_logic lab=vss}
T {50 uA at low density: saturated with
0.15 V across it at slow_hot. Twelve 2 um units} 40 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1920 0 0 {name=M5_2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1890 2 0 {name=l73 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 380 1920 0 0 {name=l74 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 1950 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1920 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1920 0 0 {name=M5_3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1890 2 0 {name=l77 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 680 1920 0 0 {name=l78 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 720 1950 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1920 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1920 0 0 {name=M5_4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1890 2 0 {name=l81 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 980 1920 0 0 {name=l82 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1020 1950 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1920 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1920 0 0 {name=M5_5
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1890 2 0 {name=l85 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1280 1920 0 0 {name=l86 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1320 1950 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1920 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1920 0 0 {name=M5_6
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1890 2 0 {name=l89 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1580 1920 0 0 {name=l90 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1620 1950 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1920 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2180 0 0 {name=M5_7
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 2150 2 0 {name=l93 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 80 2180 0 0 {name=l94 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 120 2210 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2180 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2180 0 0 {name=M5_8
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2150 2 0 {name=l97 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 380 2180 0 0 {name=l98 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 2210 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2180 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2180 0 0 {name=M5_9
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2150 2 0 {name=l101 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 680 2180 0 0 {name=l102 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 720 2210 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2180 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2180 0 0 {name=M5_10
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2150 2 0 {name=l105 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 980 2180 0 0 {name=l106 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1020 2210 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2180 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2180 0 0 {name=M5_11
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2150 2 0 {name=l109 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1280 2180 0 0 {name=l110 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1320 2210 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2180 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2180 0 0 {name=M5_12
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2150 2 0 {name=l113 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1580 2180 0 0 {name=l114 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1620 2210 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2180 2 0 {name=l116 sig_type=std_logic lab=vss}
T {tail reference} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2700 0 0 {name=M6_1
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2670 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2700 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 2730 2 0 {name=l119 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 120 2700 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {half a pmos unit, 25 uA, in two} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=M6_2
l=0.2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2670 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2700 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 2730 2 0 {name=l123 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 2700 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2960 0 0 {name=M7_1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 2930 2 0 {name=l125 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 80 2960 0 0 {name=l126 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 120 2990 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2960 2 0 {name=l128 sig_type=std_logic lab=vss}
T {half the tail} 40 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2960 0 0 {name=M7_2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2930 2 0 {name=l129 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 380 2960 0 0 {name=l130 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 2990 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2960 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2960 0 0 {name=M7_3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2930 2 0 {name=l133 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 680 2960 0 0 {name=l134 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 720 2990 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2960 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2960 0 0 {name=M7_4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2930 2 0 {name=l137 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 980 2960 0 0 {name=l138 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1020 2990 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2960 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2960 0 0 {name=M7_5
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2930 2 0 {name=l141 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1280 2960 0 0 {name=l142 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1320 2990 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2960 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2960 0 0 {name=M7_6
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2930 2 0 {name=l145 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1580 2960 0 0 {name=l146 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1620 2990 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2960 2 0 {name=l148 sig_type=std_logic lab=vss}
T {dominant pole} 40 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 3480 0 0 {name=C1
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 3450 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 3510 2 0 {name=l150 sig_type=std_logic lab=vctl}
T {6.8 pF in five 30 um squares, to vdd: the load gates
follow the loads' sources, so supply ripple does not
reach the output common mode} 40 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3480 0 0 {name=C2
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 3450 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3510 2 0 {name=l152 sig_type=std_logic lab=vctl}
C {sg13g2_pr/cap_cmim.sym} 700 3480 0 0 {name=C3
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 3450 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 3510 2 0 {name=l154 sig_type=std_logic lab=vctl}
C {sg13g2_pr/cap_cmim.sym} 1000 3480 0 0 {name=C4
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 3450 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 3510 2 0 {name=l156 sig_type=std_logic lab=vctl}
C {sg13g2_pr/cap_cmim.sym} 1300 3480 0 0 {name=C5
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 3450 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 3510 2 0 {name=l158 sig_type=std_logic lab=vctl}
