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
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=M2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l7 lab=y}
C {lab_pin.sym} -220 -250 0 0 {name=l8 lab=y}
C {lab_pin.sym} -180 -220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -180 -250 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=z}
C {lab_pin.sym} -20 -250 0 0 {name=l12 lab=y}
C {lab_pin.sym} 20 -220 0 1 {name=l13 lab=zs}
C {lab_pin.sym} 20 -250 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 180 -250 0 0 {name=l17 lab=y}
C {lab_pin.sym} 220 -220 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 220 -250 0 1 {name=l19 lab=vss}
T {minimum length, equal fingers:
y1 must copy the C1 current exactly} -200 -190 0 0 0.2 0.2 {}
T {z copy at twice M2, into half of R2} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l16 lab=zs}
C {lab_pin.sym} -20 -100 0 0 {name=l46 lab=cancel_en}
C {lab_pin.sym} 20 -70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l48 lab=vss}
T {cancellation off: the switch sits in the z copy's source,
where its capacitance loads no signal node} 40 -90 0 0 0.2 0.2 {}
T {z} 400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 460 -500 0 0 {name=R2 w=1e-6 l=2.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -530 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 460 -470 0 1 {name=l22 lab=z}
T {R2, 0.6 kohm to vdd. With the z copy at twice M2 it keeps
the first 1.2 kohm's transimpedance and doubles the z pole,
which the drawn wiring on z had set. It carries the z copy's dc,
so no pmos source loads z and the follower's ac
coupling keeps the drop off the outputs} 480 -560 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 660 40 0 0 {name=R4 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 10 0 1 {name=l44 lab=gb}
C {lab_pin.sym} 660 70 0 1 {name=l45 lab=g}
T {ac coupled, 384 fF and 31 kohm, corner near 13 MHz, so mirror
mismatch at z does not reach the outputs. Bottom plate on z, and
a short R4: neither puts capacitance on g that would cut the
coupling ratio (R4 adds about 3 fF against 384 fF)} 480 90 0 0 0.2 0.2 {}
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
T {M13 only lifts zs and M18's gate, so 4 um is
enough, and its zs junction and well load z less} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 780 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 1 {name=l70 lab=z}
C {lab_pin.sym} 440 780 0 0 {name=l71 lab=cancel_en}
C {lab_pin.sym} 480 810 0 1 {name=l72 lab=zs}
C {lab_pin.sym} 480 780 0 1 {name=l73 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 780 0 0 {name=M12 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l74 lab=z}
C {lab_pin.sym} 740 780 0 0 {name=l75 lab=yr}
C {lab_pin.sym} 780 810 0 1 {name=l76 lab=zo}
C {lab_pin.sym} 780 780 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 900 0 0 {name=M18 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 870 0 1 {name=l86 lab=zo}
C {lab_pin.sym} 740 900 0 0 {name=l87 lab=zs}
C {lab_pin.sym} 780 930 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 780 900 0 1 {name=l89 lab=vss}
T {M12 copies M3 with its gate at yr, and M18 stands for M6.
With cancel_en low, M13 lifts zs to z, which cuts M3 off
and turns M18 on, so M12 draws the z copy's dc from R2.
z and the follower gate keep their level and the outputs
do not move. zs itself hands the current over, so no
inverter delay opens a gap} 800 820 0 0 0.2 0.2 {}
T {dc level of y} -260 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1180 0 0 {name=M16 l=0.2u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1150 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} -220 1180 0 0 {name=l105 lab=pd}
C {lab_pin.sym} -180 1210 0 1 {name=l106 lab=yr}
C {lab_pin.sym} -180 1180 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1300 0 0 {name=M17 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l108 lab=yr}
C {lab_pin.sym} -220 1300 0 0 {name=l109 lab=yr}
C {lab_pin.sym} -180 1330 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -180 1300 0 1 {name=l111 lab=vss}
T {three fingers of M1 into half a finger of M2, 75 uA:
M12 then matches the z copy at twice M2} -150 1310 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=n}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=nb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vbp}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=vbn}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=cancel_en}
