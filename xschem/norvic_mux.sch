v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=inn}
C {opin.sym} -300 260 0 0 {name=p5 lab=gp}
C {opin.sym} -300 300 0 0 {name=p6 lab=gn}
C {ipin.sym} -300 340 0 0 {name=p7 lab=in_hi}
C {ipin.sym} -300 380 0 0 {name=p8 lab=in_lo}
C {opin.sym} -300 420 0 0 {name=p9 lab=chan}
C {opin.sym} -300 460 0 0 {name=p10 lab=out_on}
C {opin.sym} -300 500 0 0 {name=p11 lab=out_b}
C {ipin.sym} -300 540 0 0 {name=p12 lab=tst_en}
C {ipin.sym} -300 580 0 0 {name=p13 lab=tst_pol}
C {ipin.sym} -300 620 0 0 {name=p14 lab=mux_sel1}
C {ipin.sym} -300 660 0 0 {name=p15 lab=mux_sel0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1
l=0.13u
w=112u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 2 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {about 30 ohm, small against the 50 ohm source} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M2
l=0.13u
w=112u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 2 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 420 130 2 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 100 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {about 30 ohm, small against the 50 ohm source} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 330 2 0 {name=l9 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 80 360 0 0 {name=l10 sig_type=std_logic lab=neg_b}
C {lab_pin.sym} 120 390 2 0 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 360 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {test switch, small beside the ladder} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 330 2 0 {name=l13 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=neg_b}
C {lab_pin.sym} 420 390 2 0 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 360 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 330 2 0 {name=l17 sig_type=std_logic lab=in_hi}
C {lab_pin.sym} 680 360 0 0 {name=l18 sig_type=std_logic lab=pos_b}
C {lab_pin.sym} 720 390 2 0 {name=l19 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 360 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 2 0 {name=l21 sig_type=std_logic lab=in_lo}
C {lab_pin.sym} 980 360 0 0 {name=l22 sig_type=std_logic lab=pos_b}
C {lab_pin.sym} 1020 390 2 0 {name=l23 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 360 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 590 2 0 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 620 0 0 {name=l26 sig_type=std_logic lab=gate_on}
C {lab_pin.sym} 120 650 2 0 {name=l27 sig_type=std_logic lab=chan}
C {lab_pin.sym} 120 620 2 0 {name=l28 sig_type=std_logic lab=vss}
T {channel 10} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=M12
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 590 2 0 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 620 0 0 {name=l30 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 420 650 2 0 {name=l31 sig_type=std_logic lab=chan}
C {lab_pin.sym} 420 620 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 590 2 0 {name=l33 sig_type=std_logic lab=gn}
C {lab_pin.sym} 680 620 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 650 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 620 2 0 {name=l36 sig_type=std_logic lab=vss}
T {dummy, balances gn} 640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=M14
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 590 2 0 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 620 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 650 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 620 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 100 880 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 100 850 2 0 {name=l41 sig_type=std_logic lab=chan}
C {lab_pin.sym} 100 910 2 0 {name=l42 sig_type=std_logic lab=vss}
T {chan wire to comp, estimate} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 880 0 0 {name=C2
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 400 850 2 0 {name=l43 sig_type=std_logic lab=chan}
C {lab_pin.sym} 400 910 2 0 {name=l44 sig_type=std_logic lab=vss}
T {route from the tap, 170 um} 340 930 0 0 0.2 0.2 {}
T {decode} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1370 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1400 0 0 {name=l46 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 120 1430 2 0 {name=l47 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 120 1400 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 2 0 {name=l49 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 380 1400 0 0 {name=l50 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 420 1430 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=M17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1370 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1400 0 0 {name=l54 sig_type=std_logic lab=mux_sel1}
C {lab_pin.sym} 720 1430 2 0 {name=l55 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 720 1400 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 2 0 {name=l57 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 980 1400 0 0 {name=l58 sig_type=std_logic lab=mux_sel1}
C {lab_pin.sym} 1020 1430 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1400 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1370 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1400 0 0 {name=l62 sig_type=std_logic lab=mux_sel0}
C {lab_pin.sym} 1320 1430 2 0 {name=l63 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 1320 1400 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1370 2 0 {name=l65 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 1580 1400 0 0 {name=l66 sig_type=std_logic lab=mux_sel0}
C {lab_pin.sym} 1620 1430 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1400 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1660 0 0 {name=M21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1630 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1660 0 0 {name=l70 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 1690 2 0 {name=l71 sig_type=std_logic lab=neg_b}
C {lab_pin.sym} 120 1660 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1660 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1630 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1660 0 0 {name=l74 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 420 1690 2 0 {name=l75 sig_type=std_logic lab=neg_b}
C {lab_pin.sym} 420 1660 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1660 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1630 2 0 {name=l77 sig_type=std_logic lab=neg_b_0}
C {lab_pin.sym} 680 1660 0 0 {name=l78 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 720 1690 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1660 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1630 2 0 {name=l81 sig_type=std_logic lab=neg_b}
C {lab_pin.sym} 980 1660 0 0 {name=l82 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1020 1690 2 0 {name=l83 sig_type=std_logic lab=neg_b_0}
C {lab_pin.sym} 1020 1660 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1920 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1890 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1920 0 0 {name=l86 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 1950 2 0 {name=l87 sig_type=std_logic lab=pos_b}
C {lab_pin.sym} 120 1920 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1920 0 0 {name=M26
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1890 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1920 0 0 {name=l90 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 420 1950 2 0 {name=l91 sig_type=std_logic lab=pos_b}
C {lab_pin.sym} 420 1920 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1920 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1890 2 0 {name=l93 sig_type=std_logic lab=pos_b_0}
C {lab_pin.sym} 680 1920 0 0 {name=l94 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 720 1950 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1920 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1920 0 0 {name=M28
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1890 2 0 {name=l97 sig_type=std_logic lab=pos_b}
C {lab_pin.sym} 980 1920 0 0 {name=l98 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 1020 1950 2 0 {name=l99 sig_type=std_logic lab=pos_b_0}
C {lab_pin.sym} 1020 1920 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2180 0 0 {name=M29
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2150 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2180 0 0 {name=l102 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 2210 2 0 {name=l103 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 120 2180 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2180 0 0 {name=M30
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2150 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2180 0 0 {name=l106 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 420 2210 2 0 {name=l107 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 2180 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2180 0 0 {name=M31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 2150 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2180 0 0 {name=l110 sig_type=std_logic lab=mux_sel0}
C {lab_pin.sym} 720 2210 2 0 {name=l111 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 720 2180 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2180 0 0 {name=M32
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2150 2 0 {name=l113 sig_type=std_logic lab=out_b_0}
C {lab_pin.sym} 980 2180 0 0 {name=l114 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 1020 2210 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2180 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2180 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2150 2 0 {name=l117 sig_type=std_logic lab=out_b_1}
C {lab_pin.sym} 1280 2180 0 0 {name=l118 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 1320 2210 2 0 {name=l119 sig_type=std_logic lab=out_b_0}
C {lab_pin.sym} 1320 2180 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2180 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2150 2 0 {name=l121 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1580 2180 0 0 {name=l122 sig_type=std_logic lab=mux_sel0}
C {lab_pin.sym} 1620 2210 2 0 {name=l123 sig_type=std_logic lab=out_b_1}
C {lab_pin.sym} 1620 2180 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=M35
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2410 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2440 0 0 {name=l126 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 2470 2 0 {name=l127 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 120 2440 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2440 0 0 {name=M36
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2410 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2440 0 0 {name=l130 sig_type=std_logic lab=mux_sel1}
C {lab_pin.sym} 420 2470 2 0 {name=l131 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 420 2440 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2440 0 0 {name=M37
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 2410 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2440 0 0 {name=l134 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 720 2470 2 0 {name=l135 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 720 2440 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2440 0 0 {name=M38
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2410 2 0 {name=l137 sig_type=std_logic lab=gate_b_0}
C {lab_pin.sym} 980 2440 0 0 {name=l138 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 1020 2470 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2440 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2440 0 0 {name=M39
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2410 2 0 {name=l141 sig_type=std_logic lab=gate_b_1}
C {lab_pin.sym} 1280 2440 0 0 {name=l142 sig_type=std_logic lab=mux_sel1}
C {lab_pin.sym} 1320 2470 2 0 {name=l143 sig_type=std_logic lab=gate_b_0}
C {lab_pin.sym} 1320 2440 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2440 0 0 {name=M40
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2410 2 0 {name=l145 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1580 2440 0 0 {name=l146 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 1620 2470 2 0 {name=l147 sig_type=std_logic lab=gate_b_1}
C {lab_pin.sym} 1620 2440 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2700 0 0 {name=M41
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2670 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2700 0 0 {name=l150 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 120 2730 2 0 {name=l151 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 120 2700 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=M42
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2670 2 0 {name=l153 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 380 2700 0 0 {name=l154 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 2730 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2700 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=M43
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 2670 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2700 0 0 {name=l158 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 720 2730 2 0 {name=l159 sig_type=std_logic lab=gate_on}
C {lab_pin.sym} 720 2700 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=M44
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2670 2 0 {name=l161 sig_type=std_logic lab=gate_on}
C {lab_pin.sym} 980 2700 0 0 {name=l162 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1020 2730 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2700 2 0 {name=l164 sig_type=std_logic lab=vss}
