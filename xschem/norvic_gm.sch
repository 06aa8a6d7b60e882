v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.2u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=gp}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
T {1.2 mA a side at gm/Id near 9: wider loses
Vgs - Vdsat at fast_hot, narrower loses gm} -360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M2 l=0.2u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=vss}
T {tail} -260 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3 l=0.3u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -180 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=vss}
T {2.4 mA, 48 fingers of the nmos unit} -150 10 0 0 0.2 0.2 {}
T {loads} 300 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=M4 l=0.2u w=68u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -500 0 0 {name=l14 lab=vbl}
C {lab_pin.sym} 380 -470 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 380 -500 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -500 0 0 {name=M5 l=0.2u w=68u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 -500 0 0 {name=l18 lab=vbl}
C {lab_pin.sym} 580 -470 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 580 -500 0 1 {name=l20 lab=vdd}
T {fixed part, 17 units of the load reference at
12.5 uA/um, 40 to 47% of the load current with
the conveyors' dc. Low density for Vdsat at the
high peak} 320 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=M6 l=0.2u w=92u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l22 lab=vctl}
C {lab_pin.sym} 380 -270 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 380 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M7 l=0.2u w=92u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 540 -300 0 0 {name=l26 lab=vctl}
C {lab_pin.sym} 580 -270 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 580 -300 0 1 {name=l28 lab=vdd}
T {cmfb part, 53 to 60% of the load current: the
larger share keeps its density, and so vctl against
the error amplifier's mirror, steady over corners} 320 -240 0 0 0.2 0.2 {}
T {shunt} 760 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 800 -500 0 0 {name=R1 w=0.5e-6 l=135e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 800 -470 0 1 {name=l30 lab=mid}
C {sg13g2_pr/rsil.sym} 800 -380 0 0 {name=R2 w=0.5e-6 l=135e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -410 0 1 {name=l31 lab=mid}
C {lab_pin.sym} 800 -350 0 1 {name=l32 lab=outn}
T {two halves, 3.8 kohm across: +3100 ppm/K
tracks the fall of gm with temperature} 820 -450 0 0 0.2 0.2 {}
T {references} -260 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l37 lab=tref}
C {lab_pin.sym} -220 360 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} -180 390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -180 360 0 1 {name=l40 lab=vss}
T {nmos unit, 50 uA fed in at vbn} -150 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=M10 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} -320 240 0 0 {name=l46 lab=gp}
C {lab_pin.sym} -280 270 0 1 {name=l47 lab=tref}
C {lab_pin.sym} -280 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 240 0 0 {name=M11 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 210 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} -120 240 0 0 {name=l50 lab=gn}
C {lab_pin.sym} -80 270 0 1 {name=l51 lab=tref}
C {lab_pin.sym} -80 240 0 1 {name=l52 lab=vss}
T {replica of the pair at its density: holds the
unit's drain near the tail voltage} -40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 360 0 0 {name=M9 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 140 360 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 180 390 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 180 360 0 1 {name=l44 lab=vdd}
T {pmos unit for the conveyors,
50 uA drawn out at vbp} 210 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=M12 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 440 360 0 0 {name=l54 lab=vbl}
C {lab_pin.sym} 480 390 0 1 {name=l55 lab=lref}
C {lab_pin.sym} 480 360 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/rppd.sym} 560 460 0 0 {name=R3 w=1e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 430 0 1 {name=l57 lab=lref}
C {lab_pin.sym} 560 490 0 1 {name=l58 lab=vbl}
T {load unit, 50 uA drawn out at vbl, the end of R3
away from the drain. R3 drops 0.23 V, so the unit's
Vsd sits near the loads' at rest} 510 370 0 0 0.2 0.2 {}
T {output common mode} 800 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=M13 l=0.2u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l60 lab=gp}
C {lab_pin.sym} 880 290 0 1 {name=l61 lab=vsrc}
C {lab_pin.sym} 880 260 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 260 0 0 {name=M14 l=0.2u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1040 260 0 0 {name=l64 lab=gn}
C {lab_pin.sym} 1080 290 0 1 {name=l65 lab=vsrc}
C {lab_pin.sym} 1080 260 0 1 {name=l66 lab=vss}
T {replica of the pair's source at the pair's density} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 420 0 0 {name=M15 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 390 0 1 {name=l67 lab=vsrc}
C {lab_pin.sym} 840 420 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 880 450 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 880 420 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 420 0 0 {name=M16 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 390 0 1 {name=l71 lab=vsrc}
C {lab_pin.sym} 1040 420 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1080 450 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1080 420 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=R4 w=0.5e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1260 290 0 1 {name=l76 lab=vcm}
C {sg13g2_pr/rppd.sym} 1260 420 0 0 {name=R5 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 390 0 1 {name=l77 lab=vcm}
C {lab_pin.sym} 1260 450 0 1 {name=l78 lab=vsrc}
T {vcm = vsrc + 0.46 (vdd - vsrc): the outputs sit between
the pair's source and vdd, with the pair and the loads at
about equal saturation margin over the corners} 1300 300 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=gp}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=gn}
C {opin.sym} -600 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -450 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=vbp}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=vbl}
C {ipin.sym} -600 -330 0 0 {name=p10 lab=vctl}
C {opin.sym} -600 -300 0 0 {name=p11 lab=vcm}
