v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=chan}
C {ipin.sym} -300 220 0 0 {name=p4 lab=cm}
C {ipin.sym} -300 260 0 0 {name=p5 lab=ref_hi}
C {ipin.sym} -300 300 0 0 {name=p6 lab=ref_lo}
C {ipin.sym} -300 340 0 0 {name=p7 lab=tst_en}
C {ipin.sym} -300 380 0 0 {name=p8 lab=tst_pol}
C {ipin.sym} -300 420 0 0 {name=p9 lab=tst_hold}
C {ipin.sym} -300 460 0 0 {name=p10 lab=comp_clk}
C {opin.sym} -300 500 0 0 {name=p11 lab=comp_q}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 70 2 0 {name=l1 sig_type=std_logic lab=sig}
C {lab_pin.sym} 100 130 2 0 {name=l2 sig_type=std_logic lab=chan}
T {sampling, 150 ff} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 70 2 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 130 2 0 {name=l4 sig_type=std_logic lab=step}
T {reference, equal to c1} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C3
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 70 2 0 {name=l5 sig_type=std_logic lab=chan}
C {lab_pin.sym} 700 130 2 0 {name=l6 sig_type=std_logic lab=vss}
T {200 ff, holds the plate under kickback} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C4
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 70 2 0 {name=l7 sig_type=std_logic lab=step}
C {lab_pin.sym} 1000 130 2 0 {name=l8 sig_type=std_logic lab=vss}
T {200 ff, equal to c3} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 330 2 0 {name=l9 sig_type=std_logic lab=cm}
C {lab_pin.sym} 80 360 0 0 {name=l10 sig_type=std_logic lab=tst_hold}
C {lab_pin.sym} 120 390 2 0 {name=l11 sig_type=std_logic lab=sig}
C {lab_pin.sym} 120 360 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {hold switch, pair matched} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 330 2 0 {name=l13 sig_type=std_logic lab=cm}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=tst_hold}
C {lab_pin.sym} 420 390 2 0 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 360 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 330 2 0 {name=l17 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 680 360 0 0 {name=l18 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 720 390 2 0 {name=l19 sig_type=std_logic lab=step}
C {lab_pin.sym} 720 360 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {threshold step} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 2 0 {name=l21 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 980 360 0 0 {name=l22 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 1020 390 2 0 {name=l23 sig_type=std_logic lab=step}
C {lab_pin.sym} 1020 360 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 100 620 0 0 {name=C5
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 100 590 2 0 {name=l25 sig_type=std_logic lab=sig}
C {lab_pin.sym} 100 650 2 0 {name=l26 sig_type=std_logic lab=vss}
T {input wire, matched pair} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 620 0 0 {name=C6
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 400 590 2 0 {name=l27 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 650 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 620 0 0 {name=C7
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 700 590 2 0 {name=l29 sig_type=std_logic lab=step}
C {lab_pin.sym} 700 650 2 0 {name=l30 sig_type=std_logic lab=vss}
T {plate wire, estimate} 640 670 0 0 0.2 0.2 {}
T {strongarm with a biased tail, so the input gates see no channel charge when comp_clk rises} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1140 0 0 {name=M5
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1110 2 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 1140 0 0 {name=l32 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 1170 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1140 2 0 {name=l34 sig_type=std_logic lab=vss}
T {long, about 30 ua in test mode} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=M6
l=1.2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1110 2 0 {name=l35 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 380 1140 0 0 {name=l36 sig_type=std_logic lab=sig}
C {lab_pin.sym} 420 1170 2 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 1140 2 0 {name=l38 sig_type=std_logic lab=vss}
T {19.2 um2, 1.3 mv pair sigma} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=M7
l=1.2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1110 2 0 {name=l39 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 680 1140 0 0 {name=l40 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 1170 2 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 1140 2 0 {name=l42 sig_type=std_logic lab=vss}
T {19.2 um2, 1.3 mv pair sigma} 640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=M8
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1110 2 0 {name=l43 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 980 1140 0 0 {name=l44 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1020 1170 2 0 {name=l45 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 1020 1140 2 0 {name=l46 sig_type=std_logic lab=vss}
T {latch, 8 um2 for offset} 940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=M9
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1370 2 0 {name=l47 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 80 1400 0 0 {name=l48 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 120 1430 2 0 {name=l49 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 120 1400 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=M10
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l52 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 1430 2 0 {name=l53 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 420 1400 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {latch, 8 um2 for offset} 340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=M11
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1370 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1400 0 0 {name=l56 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 720 1430 2 0 {name=l57 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 720 1400 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1400 0 0 {name=l60 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 1020 1430 2 0 {name=l61 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 1020 1400 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {precharge} 940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1660 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1630 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1660 0 0 {name=l64 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 120 1690 2 0 {name=l65 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 120 1660 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1660 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1630 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1660 0 0 {name=l68 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 420 1690 2 0 {name=l69 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 420 1660 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1660 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1630 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1660 0 0 {name=l72 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 720 1690 2 0 {name=l73 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 720 1660 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {sr latch holds the decision while comp_clk is low} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2180 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2150 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2180 0 0 {name=l76 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 120 2210 2 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 2180 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2180 0 0 {name=M17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2150 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2180 0 0 {name=l80 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 420 2210 2 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 2180 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2180 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2150 2 0 {name=l83 sig_type=std_logic lab=q_0}
C {lab_pin.sym} 680 2180 0 0 {name=l84 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 720 2210 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2180 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2180 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2150 2 0 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 2180 0 0 {name=l88 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1020 2210 2 0 {name=l89 sig_type=std_logic lab=q_0}
C {lab_pin.sym} 1020 2180 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2410 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2440 0 0 {name=l92 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 120 2470 2 0 {name=l93 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 120 2440 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2440 0 0 {name=M21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2410 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2440 0 0 {name=l96 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 2470 2 0 {name=l97 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 420 2440 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2440 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2410 2 0 {name=l99 sig_type=std_logic lab=q_b_0}
C {lab_pin.sym} 680 2440 0 0 {name=l100 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 720 2470 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2440 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2440 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2410 2 0 {name=l103 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 980 2440 0 0 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 2470 2 0 {name=l105 sig_type=std_logic lab=q_b_0}
C {lab_pin.sym} 1020 2440 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2700 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2670 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2700 0 0 {name=l108 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 120 2730 2 0 {name=l109 sig_type=std_logic lab=comp_q}
C {lab_pin.sym} 120 2700 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2670 2 0 {name=l111 sig_type=std_logic lab=comp_q}
C {lab_pin.sym} 380 2700 0 0 {name=l112 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 420 2730 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2700 2 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 2670 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2700 0 0 {name=l116 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 2730 2 0 {name=l117 sig_type=std_logic lab=q_load}
C {lab_pin.sym} 720 2700 2 0 {name=l118 sig_type=std_logic lab=vdd}
T {loads q like comp_q loads q_b} 640 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2670 2 0 {name=l119 sig_type=std_logic lab=q_load}
C {lab_pin.sym} 980 2700 0 0 {name=l120 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 2730 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2700 2 0 {name=l122 sig_type=std_logic lab=vss}
T {threshold select} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3220 0 0 {name=M28
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3190 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 3220 0 0 {name=l124 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 120 3250 2 0 {name=l125 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 120 3220 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3220 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 3190 2 0 {name=l127 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 380 3220 0 0 {name=l128 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 420 3250 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3220 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3480 0 0 {name=M30
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3450 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 3480 0 0 {name=l132 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 3510 2 0 {name=l133 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 120 3480 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3480 0 0 {name=M31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 3450 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3480 0 0 {name=l136 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 420 3510 2 0 {name=l137 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 420 3480 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3480 0 0 {name=M32
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 3450 2 0 {name=l139 sig_type=std_logic lab=low_b_0}
C {lab_pin.sym} 680 3480 0 0 {name=l140 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 720 3510 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3480 2 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3480 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3450 2 0 {name=l143 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 980 3480 0 0 {name=l144 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 1020 3510 2 0 {name=l145 sig_type=std_logic lab=low_b_0}
C {lab_pin.sym} 1020 3480 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3740 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3710 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 3740 0 0 {name=l148 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 3770 2 0 {name=l149 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 120 3740 2 0 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3740 0 0 {name=M35
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 3710 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3740 0 0 {name=l152 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 420 3770 2 0 {name=l153 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 420 3740 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3740 0 0 {name=M36
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 3710 2 0 {name=l155 sig_type=std_logic lab=high_b_0}
C {lab_pin.sym} 680 3740 0 0 {name=l156 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 720 3770 2 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3740 2 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3740 0 0 {name=M37
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3710 2 0 {name=l159 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 980 3740 0 0 {name=l160 sig_type=std_logic lab=tst_pol}
C {lab_pin.sym} 1020 3770 2 0 {name=l161 sig_type=std_logic lab=high_b_0}
C {lab_pin.sym} 1020 3740 2 0 {name=l162 sig_type=std_logic lab=vss}
T {parked at vss in data mode, so no plate floats} 40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4260 0 0 {name=M38
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 4230 2 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 4260 0 0 {name=l164 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 120 4290 2 0 {name=l165 sig_type=std_logic lab=park}
C {lab_pin.sym} 120 4260 2 0 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4260 0 0 {name=M39
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 4230 2 0 {name=l167 sig_type=std_logic lab=park}
C {lab_pin.sym} 380 4260 0 0 {name=l168 sig_type=std_logic lab=tst_en}
C {lab_pin.sym} 420 4290 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 4260 2 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4260 0 0 {name=M40
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 4230 2 0 {name=l171 sig_type=std_logic lab=chan}
C {lab_pin.sym} 680 4260 0 0 {name=l172 sig_type=std_logic lab=park}
C {lab_pin.sym} 720 4290 2 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 4260 2 0 {name=l174 sig_type=std_logic lab=vss}
T {park switch} 640 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4260 0 0 {name=M41
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 4230 2 0 {name=l175 sig_type=std_logic lab=step}
C {lab_pin.sym} 980 4260 0 0 {name=l176 sig_type=std_logic lab=park}
C {lab_pin.sym} 1020 4290 2 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4260 2 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4520 0 0 {name=M42
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 4490 2 0 {name=l179 sig_type=std_logic lab=sig}
C {lab_pin.sym} 80 4520 0 0 {name=l180 sig_type=std_logic lab=park}
C {lab_pin.sym} 120 4550 2 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4520 2 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4520 0 0 {name=M43
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 4490 2 0 {name=l183 sig_type=std_logic lab=ref}
C {lab_pin.sym} 380 4520 0 0 {name=l184 sig_type=std_logic lab=park}
C {lab_pin.sym} 420 4550 2 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 4520 2 0 {name=l186 sig_type=std_logic lab=vss}
