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
C {opin.sym} -300 260 0 0 {name=p5 lab=chan}
C {ipin.sym} -300 300 0 0 {name=p6 lab=out_on}
C {ipin.sym} -300 340 0 0 {name=p7 lab=out_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 2 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=out_on}
C {lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=chan}
C {lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {channel 01, about 4 ff on outp} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 2 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 130 2 0 {name=l7 sig_type=std_logic lab=chan}
C {lab_pin.sym} 420 100 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 2 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 130 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 2 0 {name=l12 sig_type=std_logic lab=vss}
T {dummy, balances outn} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 2 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 130 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 2 0 {name=l16 sig_type=std_logic lab=vdd}
