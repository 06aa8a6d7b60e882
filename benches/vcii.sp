norvic vcii: one conveyor cell, y input, y-to-z transimpedance and follower

.include netlists.inc
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param rout=560

xbias vdd 0 ibias ibn ibp vcm norvic_bias
xdut vdd 0 nport nbport ibp ibn vcm cancel_en norvic_vcii
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {vdd}

* reference units as the gain stage holds them
xrefn ibn ibn 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
xrefp ibp ibp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* outputs: the stage's resistance per side, its own capacitance and the next stage
* the inductors hold the outputs at vcm as the CMFB does and are open over the sweep
ecm cm 0 vcm 0 1
lfeedn cm n 1m
lfeednb cm nb 1m
rout n cm {rout}
routb nb cm {rout}
cnode n 0 60f
cnodeb nb 0 60f
cload n 0 150f
cloadb nb 0 150f
vsense n nport 0
vsenseb nb nbport 0

* test current into y
iy 0 xdut.y dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 50 10meg 50g

let zt = mag(v(xdut.z))
meas ac zt_ohm find zt at=100meg
let level = zt_ohm/sqrt(2)
meas ac zt_f when zt=$&level fall=1
let zt_ghz = zt_f/1e9
print zt_ghz

let yin = mag(v(xdut.y))
meas ac rin_ohm find yin at=10meg
let level = rin_ohm/sqrt(2)
meas ac y_f when yin=$&level fall=1
let y_ghz = y_f/1e9
print y_ghz

let follower = mag(v(xdut.x)/v(xdut.z))
meas ac follower_gain find follower at=100meg
let transconductance = mag(i(vsense)/v(xdut.z))
meas ac gm_low find transconductance at=100meg
let level = gm_low/sqrt(2)
meas ac follower_f when transconductance=$&level fall=1
let follower_ghz = follower_f/1e9
print follower_ghz

let conveyor = mag(i(vsense))
meas ac conveyor_gain find conveyor at=100meg
let level = conveyor_gain/sqrt(2)
meas ac conveyor_f when conveyor=$&level fall=1
let conveyor_ghz = conveyor_f/1e9
print conveyor_ghz

alter vcancel dc=0
ac dec 50 10meg 50g
let conveyor = mag(i(vsense))
meas ac conveyor_off_gain find conveyor at=100meg
.endc
.end
