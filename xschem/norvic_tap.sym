v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 160 60 160 {}
L 4 -60 0 -60 160 {}
L 4 60 0 60 160 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outp dir=in}
L 4 -80 60 -60 60 {}
T {outp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=outn dir=in}
L 4 -80 80 -60 80 {}
T {outn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=chan dir=out}
L 4 -80 100 -60 100 {}
T {chan} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=out_on dir=in}
L 4 -80 120 -60 120 {}
T {out_on} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=out_b dir=in}
L 4 -80 140 -60 140 {}
T {out_b} -55 134 0 0 0.2 0.2 {}
T {@symname} 0 165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -20 0 0 0.25 0.25 {hcenter=true}
