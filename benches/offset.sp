norvic offset: input-referred offset at rest, one mismatch sample a run

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.param vdd=1.2

xdut vdd 0 inp inn outp outn ibias vdd vdd 0 0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* input at rest behind 50 ohm, small dc step for the gain
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 50
rsn sn inn 50

cloadp outp 0 150f
cloadn outn 0 150f

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vod = v(outp)-v(outn)
ac lin 1 1meg 1meg
let gain = mag(v(outp)-v(outn))
let vos_mv = 1000 * op1.vod / gain
print vos_mv
.endc
.end
