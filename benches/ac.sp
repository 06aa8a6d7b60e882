norvic ac: small signal and step, cancellation on and off

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param cancel=1 step=20m

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {cancel*vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* 50 ohm source, 30 ps edges
vsp sp 0 dc 0.9 ac 0.5 pwl(0 0.9 1n 0.9 1.03n {0.9+step/2})
vsn sn 0 dc 0.9 ac -0.5 pwl(0 0.9 1n 0.9 1.03n {0.9-step/2})
rsp sp inp 50
rsn sn inn 50

* next stage
cloadp outp 0 150f
cloadn outn 0 150f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 50 1meg 20g
let gain = v(outp)-v(outn)
wrdata ac_on.dat gain
tran 2p 12n
let vod = v(outp)-v(outn)
wrdata step20.dat vod

alterparam step=100m
reset
tran 2p 12n
let vod = v(outp)-v(outn)
wrdata step100.dat vod

alterparam cancel=0
reset
ac dec 50 1meg 20g
let gain = v(outp)-v(outn)
wrdata ac_off.dat gain
.endc
.end
