v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y input} -260 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=C1 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -530 0 1 {name=l1 lab=n}
C {lab_pin.sym} -200 -470 0 1 {name=l2 lab=y}
T {150 fF: sized with the drawn core's wiring
on the outputs, y pole near 3 GHz} -180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -500 0 0 {name=M1 l=0.2u w=18u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -500 0 0 {name=l4 lab=pd}
C {lab_pin.sym} 80 -470 0 1 {name=l5 lab=y}
C {lab_pin.sym} 80 -500 0 1 {name=l6 lab=vdd}
T {three times the local reference M11, 300 uA: 1.7 times the C1 current
of a full data edge. More current here costs gain,
because the y1 copy's drain sits on nb} 100 -560 0 0 0.2 0.2 {}
T {y to z mirror and y1 copy} -260 -360 0 0 0.3 0.3 {}
T {x follower} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M7 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l30 lab=n}
C {lab_pin.sym} 440 -200 0 0 {name=l31 lab=g}
C {lab_pin.sym} 480 -170 0 1 {name=l32 lab=x}
C {lab_pin.sym} 480 -200 0 1 {name=l33 lab=vss}
T {drain on its own output: the x current
returns there. Ten fingers against the replica's eight, 480 uA} 500 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -120 0 0 {name=R3 w=2e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -150 0 1 {name=l34 lab=x}
C {lab_pin.sym} 660 -90 0 1 {name=l35 lab=vss}
T {R3, 200 ohm: lower than the first 270 ohm, so the
follower gives more current per z volt at the same bias} 680 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 -120 0 0 {name=C7 model=cap_cmim w=16.0e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -150 0 1 {name=l36 lab=x}
C {lab_pin.sym} 860 -90 0 1 {name=l37 lab=vss}
T {380 fF across R3: its zero near 2.0 GHz
offsets part of the y and z poles' lag} 880 -130 0 0 0.2 0.2 {}
T {follower gate} 400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 460 40 0 0 {name=C5 model=cap_cmim w=16.0e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l42 lab=g}
C {lab_pin.sym} 460 70 0 1 {name=l43 lab=z}
T {follower bias} -260 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=M8 l=0.2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l91 lab=pd}
C {lab_pin.sym} -180 330 0 1 {name=l92 lab=gb}
C {lab_pin.sym} -180 300 0 1 {name=l93 lab=vdd}
T {own 100 uA source: the gate bias takes
no current from z or the other cell} -150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=M9 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 390 0 1 {name=l94 lab=gb}
C {lab_pin.sym} -220 420 0 0 {name=l95 lab=gb}
C {lab_pin.sym} -180 450 0 1 {name=l96 lab=xr}
C {lab_pin.sym} -180 420 0 1 {name=l97 lab=vss}
T {eight follower fingers at a quarter of their density} -150 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R5 w=2e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 1 {name=l98 lab=xr}
C {lab_pin.sym} 0 570 0 1 {name=l99 lab=vss}
T {8.8 times R3: sets the follower near 480 uA} 20 530 0 0 0.2 0.2 {}
T {local pmos reference} -260 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=M10 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 1 {name=l60 lab=pd}
C {lab_pin.sym} -220 900 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} -180 930 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -180 900 0 1 {name=l63 lab=vss}
T {two nmos units, 100 uA: equal length,
so the ratio holds over the corners} -150 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 780 0 0 {name=M11 l=0.2u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 750 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -220 780 0 0 {name=l65 lab=pd}
C {lab_pin.sym} -180 810 0 1 {name=l66 lab=pd}
C {lab_pin.sym} -180 780 0 1 {name=l67 lab=vdd}
T {four fingers of M1, at two thirds of the vbp unit's
density, so M1 keeps its margin with y near 0.7 V at
slow_cold. M1, M8 and M16 share its length} -150 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C9 model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 1 {name=l68 lab=pd}
C {lab_pin.sym} 200 810 0 1 {name=l69 lab=vdd}
T {holds pd to vdd: without it y couples
into pd through M1's gate-drain overlap} 220 790 0 0 0.2 0.2 {}
T {z held with cancellation off} 400 660 0 0 0.3 0.3 {}
T {dc level of y} -260 1060 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=n}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=nb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vbp}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=vbn}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=cancel_en}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=M2_0 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l_M2_0_d lab=y}
C {lab_pin.sym} -220 -250 0 0 {name=l_M2_0_g lab=y}
C {lab_pin.sym} -180 -220 0 1 {name=l_M2_0_s lab=vss}
C {lab_pin.sym} -180 -250 0 1 {name=l_M2_0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -130 0 0 {name=M2_1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -160 0 1 {name=l_M2_1_d lab=y}
C {lab_pin.sym} -220 -130 0 0 {name=l_M2_1_g lab=y}
C {lab_pin.sym} -180 -100 0 1 {name=l_M2_1_s lab=vss}
C {lab_pin.sym} -180 -130 0 1 {name=l_M2_1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M3_0 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l_M3_0_d lab=z}
C {lab_pin.sym} -20 -250 0 0 {name=l_M3_0_g lab=y}
C {lab_pin.sym} 20 -220 0 1 {name=l_M3_0_s lab=zs}
C {lab_pin.sym} 20 -250 0 1 {name=l_M3_0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=M3_1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l_M3_1_d lab=z}
C {lab_pin.sym} -20 -130 0 0 {name=l_M3_1_g lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l_M3_1_s lab=zs}
C {lab_pin.sym} 20 -130 0 1 {name=l_M3_1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M4_0 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l_M4_0_d lab=nb}
C {lab_pin.sym} 180 -250 0 0 {name=l_M4_0_g lab=y}
C {lab_pin.sym} 220 -220 0 1 {name=l_M4_0_s lab=vss}
C {lab_pin.sym} 220 -250 0 1 {name=l_M4_0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -130 0 0 {name=M4_1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -160 0 1 {name=l_M4_1_d lab=nb}
C {lab_pin.sym} 180 -130 0 0 {name=l_M4_1_g lab=y}
C {lab_pin.sym} 220 -100 0 1 {name=l_M4_1_s lab=vss}
C {lab_pin.sym} 220 -130 0 1 {name=l_M4_1_b lab=vss}
T {mirror units as drawn, 2.5 um fingers: two of M2, two
M3 units of four fingers (the z copy at twice M2), two of M4} -200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l_M6_d lab=zs}
C {lab_pin.sym} -20 20 0 0 {name=l_M6_g lab=c}
C {lab_pin.sym} 20 50 0 1 {name=l_M6_s lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l_M6_b lab=vss}
T {z copy source switch, on with cancellation} 40 30 0 0 0.2 0.2 {}
T {R2 and ratio trim} 1100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1160 -540 0 0 {name=RS0 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -570 0 1 {name=l_RS0_a lab=vdd}
C {lab_pin.sym} 1160 -510 0 1 {name=l_RS0_b lab=s1}
C {sg13g2_pr/rppd.sym} 1160 -440 0 0 {name=RS1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -470 0 1 {name=l_RS1_a lab=s1}
C {lab_pin.sym} 1160 -410 0 1 {name=l_RS1_b lab=s2a}
C {sg13g2_pr/rppd.sym} 1160 -360 0 0 {name=RS2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -390 0 1 {name=l_RS2_a lab=s2a}
C {lab_pin.sym} 1160 -330 0 1 {name=l_RS2_b lab=s2}
C {sg13g2_pr/rppd.sym} 1160 -260 0 0 {name=RS3 w=2e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -290 0 1 {name=l_RS3_a lab=s2}
C {lab_pin.sym} 1160 -230 0 1 {name=l_RS3_b lab=s3a}
C {sg13g2_pr/rppd.sym} 1160 -180 0 0 {name=RS4 w=2e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -210 0 1 {name=l_RS4_a lab=s3a}
C {lab_pin.sym} 1160 -150 0 1 {name=l_RS4_b lab=s3b}
C {sg13g2_pr/rppd.sym} 1160 -100 0 0 {name=RS5 w=2e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -130 0 1 {name=l_RS5_a lab=s3b}
C {lab_pin.sym} 1160 -70 0 1 {name=l_RS5_b lab=s3c}
C {sg13g2_pr/rppd.sym} 1160 -20 0 0 {name=RS6 w=2e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -50 0 1 {name=l_RS6_a lab=s3c}
C {lab_pin.sym} 1160 10 0 1 {name=l_RS6_b lab=s3}
C {sg13g2_pr/rppd.sym} 1160 80 0 0 {name=R2 w=6e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 50 0 1 {name=l_R2_a lab=s3}
C {lab_pin.sym} 1160 110 0 1 {name=l_R2_b lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -540 0 0 {name=M23 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l_M23_s lab=vdd}
C {lab_pin.sym} 1380 -540 0 0 {name=l_M23_g lab=ratio_code0}
C {lab_pin.sym} 1420 -510 0 1 {name=l_M23_d lab=s1}
C {lab_pin.sym} 1420 -540 0 1 {name=l_M23_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M24 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l_M24_s lab=s1}
C {lab_pin.sym} 1380 -400 0 0 {name=l_M24_g lab=ratio_code1}
C {lab_pin.sym} 1420 -370 0 1 {name=l_M24_d lab=s2}
C {lab_pin.sym} 1420 -400 0 1 {name=l_M24_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -220 0 0 {name=M25 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l_M25_s lab=s2}
C {lab_pin.sym} 1380 -220 0 0 {name=l_M25_g lab=ratio_code2}
C {lab_pin.sym} 1420 -190 0 1 {name=l_M25_d lab=s3}
C {lab_pin.sym} 1420 -220 0 1 {name=l_M25_b lab=vdd}
T {segments of one, two and four 2 um units at the vdd end, above
the fixed part. A low bit closes its pmos across the segment. The
switches are wider towards vdd, where their junctions sit on the
least resistance and cost the z pole least. The four-unit segment's
units are longer: its switch's source moves with the signal, so it
leaves more of the segment in circuit than its dc resistance says} 1460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 40 0 0 {name=R4_0 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 10 0 1 {name=l_R4_0_a lab=gb}
C {lab_pin.sym} 660 70 0 1 {name=l_R4_0_b lab=g1}
C {sg13g2_pr/rppd.sym} 760 40 0 0 {name=R4_1 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 10 0 1 {name=l_R4_1_a lab=g1}
C {lab_pin.sym} 760 70 0 1 {name=l_R4_1_b lab=g2}
C {sg13g2_pr/rppd.sym} 860 40 0 0 {name=R4_2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 10 0 1 {name=l_R4_2_a lab=g2}
C {lab_pin.sym} 860 70 0 1 {name=l_R4_2_b lab=g3}
C {sg13g2_pr/rppd.sym} 960 40 0 0 {name=R4_3 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 10 0 1 {name=l_R4_3_a lab=g3}
C {lab_pin.sym} 960 70 0 1 {name=l_R4_3_b lab=g}
T {ac coupled, 384 fF and four 15 um segments (31 kohm), corner
near 13 MHz, so mirror mismatch at z does not reach the outputs.
Bottom plate on z, so the plate adds nothing to g} 480 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 780 0 0 {name=M12 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l_M12_d lab=z}
C {lab_pin.sym} 740 780 0 0 {name=l_M12_g lab=yr}
C {lab_pin.sym} 780 810 0 1 {name=l_M12_s lab=zo}
C {lab_pin.sym} 780 780 0 1 {name=l_M12_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 900 0 0 {name=M18 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 870 0 1 {name=l_M18_d lab=zo}
C {lab_pin.sym} 740 900 0 0 {name=l_M18_g lab=h}
C {lab_pin.sym} 780 930 0 1 {name=l_M18_s lab=vss}
C {lab_pin.sym} 780 900 0 1 {name=l_M18_b lab=vss}
T {M12 and M18 stand for the z copy and M6 with cancellation off,
so R2 keeps its current and z its level. M18 is a copy of M6} 800 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l_M19_s lab=vdd}
C {lab_pin.sym} 440 1000 0 0 {name=l_M19_g lab=cancel_en}
C {lab_pin.sym} 480 1030 0 1 {name=l_M19_d lab=h}
C {lab_pin.sym} 480 1000 0 1 {name=l_M19_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1120 0 0 {name=M20 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1090 0 1 {name=l_M20_d lab=h}
C {lab_pin.sym} 440 1120 0 0 {name=l_M20_g lab=cancel_en}
C {lab_pin.sym} 480 1150 0 1 {name=l_M20_s lab=vss}
C {lab_pin.sym} 480 1120 0 1 {name=l_M20_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1000 0 0 {name=M21 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 970 0 1 {name=l_M21_s lab=vdd}
C {lab_pin.sym} 640 1000 0 0 {name=l_M21_g lab=h}
C {lab_pin.sym} 680 1030 0 1 {name=l_M21_d lab=c}
C {lab_pin.sym} 680 1000 0 1 {name=l_M21_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1120 0 0 {name=M22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1090 0 1 {name=l_M22_d lab=c}
C {lab_pin.sym} 640 1120 0 0 {name=l_M22_g lab=h}
C {lab_pin.sym} 680 1150 0 1 {name=l_M22_s lab=vss}
C {lab_pin.sym} 680 1120 0 1 {name=l_M22_b lab=vss}
T {h turns M18 on as soon as cancel_en falls, and c follows h.
For a cancel_en edge of about 0.1 ns the strong pull-down of h
and pull-up of c turn M6 on before M18 lets go, so neither edge
leaves z without its current. A slower rising edge lets M18 go
before M6 has pulled zs down} 720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1180 0 0 {name=M16 l=0.2u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1150 0 1 {name=l_M16_s lab=vdd}
C {lab_pin.sym} -220 1180 0 0 {name=l_M16_g lab=pd}
C {lab_pin.sym} -180 1210 0 1 {name=l_M16_d lab=yr}
C {lab_pin.sym} -180 1180 0 1 {name=l_M16_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1300 0 0 {name=M17 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l_M17_d lab=yr}
C {lab_pin.sym} -220 1300 0 0 {name=l_M17_g lab=yr}
C {lab_pin.sym} -180 1330 0 1 {name=l_M17_s lab=vss}
C {lab_pin.sym} -180 1300 0 1 {name=l_M17_b lab=vss}
T {six fingers of M1 into one finger of M2, 150 uA: yr sits at
twice the density of y, as M12 at half the z copy's width needs} -150 1310 0 0 0.2 0.2 {}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=ratio_code2}
C {ipin.sym} -600 -330 0 0 {name=p10 lab=ratio_code1}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=ratio_code0}
