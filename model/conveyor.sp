norvic model conveyor: one vcii- cell's terminal gains and poles

.include header.spice
.include netlist.spice
.include wiring.spice

xbias vdd 0 ibias ibn ibp ibl norvic_bias
xdut vdd 0 nport nbport ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* the gain stage holds the reference units and makes vcm, as in the core
xgm vdd 0 gin gin stagep stagen ibn ibp ibl ibl vcm norvic_gm
vgin gin 0 0.9
estagep stagep 0 vcm 0 1
estagen stagen 0 vcm 0 1

* both outputs held at vcm, so the currents into them are short-circuit currents
en n 0 vcm 0 1
enb nb 0 vcm 0 1
vsense n nport 0
vsenseb nb nbport 0

* test current into y
iy 0 xdut.y dc 0 ac 1

* a lone copy of c1
vc1 c1top 0 dc 0 ac 1
xc1 c1top 0 cap_cmim w=10.0e-6 l=10.0e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 50 10meg 50g
let mirror = i(vsenseb)
let z = v(xdut.z)
let x = v(xdut.x)
let follower = i(vsense)
let c1 = -i(vc1)
wrdata conveyor.dat mirror z x follower c1
.endc
.end
