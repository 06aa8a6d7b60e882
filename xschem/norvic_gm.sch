v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.2u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=gp}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
T {wide and short: gm/Id near 10,
1.3 mV vth sigma per side} -360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M2 l=0.2u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=vss}
T {tail} -260 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3 l=0.3u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -180 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=vss}
T {2 mA, 40 fingers of the nmos unit,
low vdsat for 0.2 V at slow_cold} -150 10 0 0 0.2 0.2 {}
T {loads} 300 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=M4 l=0.2u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -500 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 380 -470 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 380 -500 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -500 0 0 {name=M5 l=0.2u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 -500 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 580 -470 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 580 -500 0 1 {name=l20 lab=vdd}
T {fixed part, 28 pmos units:
pair current and conveyor dc} 320 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=M6 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l22 lab=vctl}
C {lab_pin.sym} 380 -270 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 380 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M7 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 540 -300 0 0 {name=l26 lab=vctl}
C {lab_pin.sym} 580 -270 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 580 -300 0 1 {name=l28 lab=vdd}
T {cmfb part, same density as the
error amplifier mirror} 320 -240 0 0 0.2 0.2 {}
T {shunt} 760 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 800 -500 0 0 {name=R1 w=0.5e-6 l=110e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 800 -470 0 1 {name=l30 lab=mid}
C {sg13g2_pr/rsil.sym} 800 -380 0 0 {name=R2 w=0.5e-6 l=110e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -410 0 1 {name=l31 lab=mid}
C {lab_pin.sym} 800 -350 0 1 {name=l32 lab=outn}
T {two halves, 3.1 kohm across:
gain 12 dB, +3100 ppm/K tracks gm} 820 -450 0 0 0.2 0.2 {}
T {wire load} 760 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 -180 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 -210 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 800 -150 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -180 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 900 -210 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 900 -150 0 1 {name=l36 lab=vss}
T {references} -260 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} -220 260 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} -180 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -180 260 0 1 {name=l40 lab=vss}
T {nmos unit, 50 uA fed in at vbn} -150 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=M9 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 140 260 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 180 290 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 180 260 0 1 {name=l44 lab=vdd}
T {pmos unit, 50 uA drawn out at vbp} 210 270 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=gp}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=gn}
C {opin.sym} -600 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -450 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=vbp}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=vctl}
