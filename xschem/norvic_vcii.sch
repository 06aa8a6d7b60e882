v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y input} -260 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=C1 model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -530 0 1 {name=l1 lab=n}
C {lab_pin.sym} -200 -470 0 1 {name=l2 lab=y}
T {120 fF: with R2/R3 near 4 and a follower
gain near 0.5 it cancels 0.4 of the output} -180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -500 0 0 {name=M1 l=0.2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -500 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 80 -470 0 1 {name=l5 lab=y}
C {lab_pin.sym} 80 -500 0 1 {name=l6 lab=vdd}
T {250 uA y bias, near the C1 current
of a full data edge} 100 -560 0 0 0.2 0.2 {}
T {y to z mirror and y1 copy} -260 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l7 lab=y}
C {lab_pin.sym} -220 -250 0 0 {name=l8 lab=y}
C {lab_pin.sym} -180 -220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -180 -250 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=z}
C {lab_pin.sym} -20 -250 0 0 {name=l12 lab=y}
C {lab_pin.sym} 20 -220 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 180 -250 0 0 {name=l17 lab=y}
C {lab_pin.sym} 220 -220 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 220 -250 0 1 {name=l19 lab=vss}
T {minimum length: y pole above 5 GHz
with C1 and three gates} -200 -190 0 0 0.2 0.2 {}
T {z} 400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -500 0 0 {name=M5 l=0.2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 480 -470 0 1 {name=l22 lab=z}
C {lab_pin.sym} 480 -500 0 1 {name=l23 lab=vdd}
T {carries the mirrored dc, so R2
carries signal only} 500 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -420 0 0 {name=R2 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -450 0 1 {name=l24 lab=z}
C {lab_pin.sym} 660 -390 0 1 {name=l25 lab=zr}
T {R2, 1.6 kohm} 680 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -420 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 1 {name=l26 lab=z}
C {lab_pin.sym} 840 -420 0 0 {name=l27 lab=cancel_en}
C {lab_pin.sym} 880 -390 0 1 {name=l28 lab=zr}
C {lab_pin.sym} 880 -420 0 1 {name=l29 lab=zr}
T {cancellation off: well on zr, not vdd, since with
z near 0.7 V the body effect leaves a vdd-bulk switch
at several kohm, which is no short across R2} 900 -480 0 0 0.2 0.2 {}
T {x follower} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M7 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l30 lab=n}
C {lab_pin.sym} 440 -200 0 0 {name=l31 lab=g}
C {lab_pin.sym} 480 -170 0 1 {name=l32 lab=x}
C {lab_pin.sym} 480 -200 0 1 {name=l33 lab=vss}
T {drain on its own output: the x current
returns there. 8 units of the replica, 400 uA} 500 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -120 0 0 {name=R3 w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -150 0 1 {name=l34 lab=x}
C {lab_pin.sym} 660 -90 0 1 {name=l35 lab=vss}
T {R3, 425 ohm: x near 0.17 V leaves
the follower 0.3 V at the low output peak} 680 -130 0 0 0.2 0.2 {}
T {follower gate} 400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 460 40 0 0 {name=C5 model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l42 lab=z}
C {lab_pin.sym} 460 70 0 1 {name=l43 lab=g}
C {sg13g2_pr/rppd.sym} 660 40 0 0 {name=R4 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 10 0 1 {name=l44 lab=zr}
C {lab_pin.sym} 660 70 0 1 {name=l45 lab=g}
T {ac coupled, 216 fF and 47 kohm, corner near 16 MHz:
the gate takes its dc from the replica, so mirror mismatch
at z does not reach the outputs multiplied by R2/R3} 480 90 0 0 0.2 0.2 {}
T {wire loads} 900 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 900 -180 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -210 0 1 {name=l36 lab=y}
C {lab_pin.sym} 900 -150 0 1 {name=l37 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -180 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l38 lab=z}
C {lab_pin.sym} 1000 -150 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -180 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -210 0 1 {name=l40 lab=x}
C {lab_pin.sym} 1100 -150 0 1 {name=l41 lab=vss}
T {z reference} -260 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=M8 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} -180 330 0 1 {name=l92 lab=zr}
C {lab_pin.sym} -180 300 0 1 {name=l93 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 390 0 1 {name=l94 lab=zr}
C {lab_pin.sym} -220 420 0 0 {name=l95 lab=zr}
C {lab_pin.sym} -180 450 0 1 {name=l96 lab=xr}
C {lab_pin.sym} -180 420 0 1 {name=l97 lab=vss}
T {replica of one follower finger} -150 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R5 w=2e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 1 {name=l98 lab=xr}
C {lab_pin.sym} 0 570 0 1 {name=l99 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=C6 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 390 0 1 {name=l100 lab=zr}
C {lab_pin.sym} 200 450 0 1 {name=l101 lab=vss}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=n}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=nb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vbp}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=vbn}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=cancel_en}
