v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistive sense} -260 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -500 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -530 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -200 -470 0 1 {name=l2 lab=sense}
C {sg13g2_pr/rppd.sym} -100 -500 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -530 0 1 {name=l3 lab=outn}
C {lab_pin.sym} -100 -470 0 1 {name=l4 lab=sense}
T {20 kohm each: no sense capacitor on the outputs,
ten times the output resistance} -260 -440 0 0 0.2 0.2 {}
T {error amplifier} 100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=M1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 180 -270 0 1 {name=l7 lab=ctail}
C {lab_pin.sym} 180 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -300 0 0 {name=M2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l9 lab=vctl}
C {lab_pin.sym} 340 -300 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 380 -270 0 1 {name=l11 lab=ctail}
C {lab_pin.sym} 380 -300 0 1 {name=l12 lab=vss}
T {narrow: enough Vgs to keep ctail below vctl by a
Vdsat at fast_hot, and a low gm for the loop} 140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -500 0 0 {name=M3 l=0.2u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 140 -500 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 180 -470 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 180 -500 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=M4 l=0.2u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 -500 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 380 -470 0 1 {name=l19 lab=vctl}
C {lab_pin.sym} 380 -500 0 1 {name=l20 lab=vdd}
T {13 uA/um, between the widths that null the
output common-mode error at slow_cold and at
fast_hot} 400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M5 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l21 lab=ctail}
C {lab_pin.sym} 240 -100 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 280 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l24 lab=vss}
T {25 uA at low density: saturated with
0.15 V across it at slow_hot} 300 -60 0 0 0.2 0.2 {}
T {tail reference} 600 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 0 {name=M6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 640 -200 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 680 -170 0 1 {name=l31 lab=vbt}
C {lab_pin.sym} 680 -200 0 1 {name=l32 lab=vdd}
T {half a pmos unit, 25 uA} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -60 0 0 {name=M7 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -90 0 1 {name=l33 lab=vbt}
C {lab_pin.sym} 640 -60 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 680 -30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 680 -60 0 1 {name=l36 lab=vss}
T {equal to the tail} 700 -50 0 0 0.2 0.2 {}
T {dominant pole} 900 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 960 -480 0 0 {name=C1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -510 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 960 -450 0 1 {name=l26 lab=vctl}
C {sg13g2_pr/cap_cmim.sym} 1060 -480 0 0 {name=C2 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -510 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 -450 0 1 {name=l28 lab=vctl}
T {2.7 pF in two 30 um squares, to vdd: the load gates
follow the loads' sources, so supply ripple does not
reach the output common mode} 900 -420 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=outp}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vbp}
C {opin.sym} -600 -420 0 0 {name=p7 lab=vctl}
