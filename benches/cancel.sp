norvic cancel: antiphase output admittance, cancellation on and off

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param cancel=1

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {cancel*vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* input at rest behind 50 ohm
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 50
rsn sn inn 50

* next stage
cloadp outp 0 150f
cloadn outn 0 150f

* antiphase drive
iprobep 0 outp dc 0 ac 1
iproben 0 outn dc 0 ac -1

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 20 10meg 6g
wrdata cancel_on.dat v(outp) v(outn)

alterparam cancel=0
reset
ac dec 20 10meg 6g
wrdata cancel_off.dat v(outp) v(outn)
.endc
.end
