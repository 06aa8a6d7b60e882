norvic startup: supply ramp from 0, then cancel_en off and on, with the common mode held through each edge

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 50u

* cancel_en follows the supply, falls at 1.5 us, rises at 3 us
vcancel cancel_drive 0 pwl(0 0 100n {vdd} 1.5u {vdd} 1.5001u 0 3u 0 3.0001u {vdd})
rcancel cancel_drive cancel_en 200

* ratio code 100, following the supply
vcode2 code2_drive 0 pwl(0 0 100n {vdd})
rcode2 code2_drive ratio_code2 200
rcode1 ratio_code1 0 200
rcode0 ratio_code0 0 200

* input at rest behind 50 ohm
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 50
rsn sn inn 50

cloadp outp 0 150f
cloadn outn 0 150f

.option method=gear reltol=1e-4
.control
set num_threads=1
save outp outn xdut.vcm
tran 1n 4.5u uic
let cm_error = abs((v(outp)+v(outn))/2 - v(xdut.vcm))
let dm_error = abs(v(outp)-v(outn))
meas tran cm_on max cm_error from=1u to=1.5u
meas tran dm_on max dm_error from=1u to=1.5u
meas tran cm_off max cm_error from=2.5u to=3u
meas tran dm_off max dm_error from=2.5u to=3u
meas tran cm_back max cm_error from=4u to=4.5u
meas tran dm_back max dm_error from=4u to=4.5u
let cm_worst = max(cm_on, max(cm_off, cm_back))
let dm_worst = max(dm_on, max(dm_off, dm_back))

* output common mode right after each cancel_en edge, against its level before
let cm = (v(outp)+v(outn))/2
meas tran cm_before_off find cm at=1.49u
meas tran cm_before_on find cm at=2.99u
let cm_move = abs(cm - cm_before_off)
meas tran cm_step_off max cm_move from=1.5u to=2.5u
let cm_move = abs(cm - cm_before_on)
meas tran cm_step_on max cm_move from=3u to=4u
let cm_step_off_mv = 1000*cm_step_off
let cm_step_on_mv = 1000*cm_step_on
let cm_step_mv = max(cm_step_off_mv, cm_step_on_mv)
print cm_step_off_mv cm_step_on_mv cm_step_mv

let settled = (cm_worst lt 0.05) * (dm_worst lt 0.02)
print cm_worst dm_worst settled
.endc
.end
