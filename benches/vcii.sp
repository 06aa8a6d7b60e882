norvic vcii: one conveyor cell, y input, y-to-z transimpedance and follower

.include netlists.inc
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param rout=560

xbias vdd 0 ibias ibn ibp ibl norvic_bias
xdut vdd 0 nport nbport ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {vdd}
* ratio code 100 unless altered
.param code=4
vcode2 ratio_code2 0 {vdd*floor(code/4)}
vcode1 ratio_code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 ratio_code0 0 {vdd*(code-2*floor(code/2))}

* the gain stage holds the reference units and makes vcm, as in the core
* its outputs are held at vcm, so none of its current reaches the cell
xgm vdd 0 gin gin stagep stagen ibn ibp ibl ibl vcm norvic_gm
vgin gin 0 0.9
estagep stagep 0 vcm 0 1
estagen stagen 0 vcm 0 1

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
op
print v(vcm)

* branch currents in uA
let y_ua = 1e6*@n.xdut.xm1.nsg13_lv_pmos[ids]
let z_ua = 1e6*(@n.xdut.xm3_0.nsg13_lv_nmos[ids] + @n.xdut.xm3_1.nsg13_lv_nmos[ids])
let y1_ua = 1e6*(@n.xdut.xm4_0.nsg13_lv_nmos[ids] + @n.xdut.xm4_1.nsg13_lv_nmos[ids])
let follower_ua = 1e6*@n.xdut.xm7.nsg13_lv_nmos[ids]
let follower_bias_ua = 1e6*@n.xdut.xm8.nsg13_lv_pmos[ids]
let reference_ua = 1e6*@n.xdut.xm10.nsg13_lv_nmos[ids]
let replica_ua = 1e6*@n.xdut.xm16.nsg13_lv_pmos[ids]
let output_ua = y1_ua + follower_ua
print y_ua z_ua y1_ua follower_ua follower_bias_ua reference_ua replica_ua output_ua
let z_on = v(xdut.z)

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

let conveyor = mag(i(vsense))
meas ac conveyor_gain find conveyor at=100meg
let level = conveyor_gain/sqrt(2)
meas ac conveyor_f when conveyor=$&level fall=1
let conveyor_ghz = conveyor_f/1e9
print conveyor_ghz

* transimpedance at every ratio code
foreach code 0 1 2 3 5 6
  alterparam code=$code
  reset
  op
  ac dec 50 10meg 50g
  let zt = mag(v(xdut.z))
  meas ac zt_ohm_code{$code} find zt at=100meg
end

alterparam code=7
reset
op
ac dec 50 10meg 50g
let zt = mag(v(xdut.z))
meas ac zt_ohm_code7 find zt at=100meg
let level = zt_ohm_code7/sqrt(2)
meas ac zt_f_code7 when zt=$&level fall=1
let zt_ghz_code7 = zt_f_code7/1e9
print zt_ghz_code7

alterparam code=4
reset
op
ac dec 50 10meg 50g
let zt = mag(v(xdut.z))
meas ac zt_ohm_code4 find zt at=100meg
let level = zt_ohm_code4/sqrt(2)
meas ac zt_f_code4 when zt=$&level fall=1
let zt_ghz_code4 = zt_f_code4/1e9
print zt_ghz_code4

alter vcancel dc=0
op
let z_off_ua = 1e6*@n.xdut.xm12.nsg13_lv_nmos[ids]
let z_step_mv = 1000*(v(xdut.z) - op1.z_on)
print z_off_ua z_step_mv v(xdut.zs) v(xdut.zo) v(xdut.z) v(xdut.yr) v(xdut.y)
ac dec 50 10meg 50g
let conveyor = mag(i(vsense))
meas ac conveyor_off_gain find conveyor at=100meg
.endc
.end
