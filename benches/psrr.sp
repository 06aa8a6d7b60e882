norvic psrr: supply ripple to the output common mode and to the differential output

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 50u
vcancel cancel_en 0 {vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* input at rest behind 50 ohm, held from ground rather than from vdd
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 50
rsn sn inn 50

cloadp outp 0 150f
cloadn outn 0 150f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let cm = (v(outp) + v(outn)) / 2
let dm = v(outp) - v(outn)

* a floor of 1e-12 keeps the balanced schematic's differential figure finite
let cm_db = db(mag(cm) + 1e-12)
let dm_db = db(mag(dm) + 1e-12)
meas ac cm_lf_db find cm_db at=10k
meas ac cm_100mhz_db find cm_db at=100meg
meas ac dm_lf_db find dm_db at=10k
meas ac dm_100mhz_db find dm_db at=100meg
meas ac cm_peak_db max cm_db from=1k to=1g
wrdata psrr.dat cm dm
.endc
.end
