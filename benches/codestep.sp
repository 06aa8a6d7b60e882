norvic codestep: ratio code changed from 4 to 7 and from 4 to 0 with the input at rest, output common mode after each change

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 50u

vcancel cancel_drive 0 pwl(0 0 100n {vdd})
rcancel cancel_drive cancel_en 200

* code 100 from start-up, 111 at 2 us, 100 at 4 us, 000 at 6 us, 100 at 8 us
vcode2 code2_drive 0 pwl(0 0 100n {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vcode1 code1_drive 0 pwl(0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0)
vcode0 code0_drive 0 pwl(0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0)
rcode2 code2_drive ratio_code2 200
rcode1 code1_drive ratio_code1 200
rcode0 code0_drive ratio_code0 200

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
tran 1n 10u uic
let cm_error = abs((v(outp)+v(outn))/2 - v(xdut.vcm))
let dm_error = abs(v(outp)-v(outn))

* from 1 us after each change to the next one
meas tran cm_code7 max cm_error from=3u to=4u
meas tran cm_back7 max cm_error from=5u to=6u
meas tran cm_code0 max cm_error from=7u to=8u
meas tran cm_back0 max cm_error from=9u to=10u
meas tran dm_worst max dm_error from=3u to=10u
let cm_error_mv = 1000*max(max(cm_code7, cm_back7), max(cm_code0, cm_back0))

* largest move right after a change, for reference
let cm = (v(outp)+v(outn))/2
meas tran cm_before7 find cm at=1.99u
meas tran cm_before0 find cm at=5.99u
let cm_move = abs(cm - cm_before7)
meas tran cm_kick7 max cm_move from=2u to=3u
let cm_move = abs(cm - cm_before0)
meas tran cm_kick0 max cm_move from=6u to=7u
let cm_kick_mv = 1000*max(cm_kick7, cm_kick0)
print cm_error_mv cm_kick_mv dm_worst
.endc
.end
