norvic core alone: gain and bandwidth into 150 fF per side, bias from ideal currents

.include netlists.inc
.include ../spice/norvic_core.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

xdut vdd 0 gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan 0 vdd norvic_core
vdd vdd 0 {vdd}
vcancel cancel_en 0 {vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* the bias block's three currents
iibn vdd ibn 50u
iibp ibp 0 50u
iibl ibl 0 50u

vgp gp 0 dc 0.9 ac 0.5
vgn gn 0 dc 0.9 ac -0.5

cloadp outp 0 150f
cloadn outn 0 150f

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vcm_out = (v(outp)+v(outn))/2
print vcm_out v(vcm)

ac dec 50 1meg 20g
let gain = vdb(outp,outn)
meas ac core_gain_db find gain at=10meg
let level = core_gain_db - 3
meas ac core_bw when gain=$&level fall=1
let core_bw_ghz = core_bw/1e9
print core_gain_db core_bw_ghz
.endc
.end
