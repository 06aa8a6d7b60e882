v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench current} -260 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -500 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -220 -500 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -180 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 -500 0 1 {name=l4 lab=vss}
T {diode for the 50 uA bench current:
the unit of every nmos mirror} -180 -460 0 0 0.2 0.2 {}
T {current outputs} 100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=M2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l5 lab=ibp}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 -300 0 1 {name=l8 lab=vss}
T {50 uA drawn from the core's pmos unit} 200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 440 -300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 480 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -500 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 480 -470 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 480 -500 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -500 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 740 -500 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 780 -470 0 1 {name=l15 lab=ibn}
C {lab_pin.sym} 780 -500 0 1 {name=l16 lab=vdd}
T {50 uA fed into the core's nmos unit} 800 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l21 lab=ibl}
C {lab_pin.sym} 140 -100 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 180 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l24 lab=vss}
T {50 uA drawn from the core's load unit} 200 -50 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=ibias}
C {opin.sym} -600 -510 0 0 {name=p4 lab=ibn}
C {opin.sym} -600 -480 0 0 {name=p5 lab=ibp}
C {opin.sym} -600 -450 0 0 {name=p6 lab=ibl}
