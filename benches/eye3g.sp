norvic eye: PRBS7, 100 bits at 3 Gb/s, 100 mV peak-to-peak from 50 ohm

.include netlists.inc
.include ../spice/norvic_top.spice
.include prbs7_3g.inc
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* pattern behind 50 ohm
xsource sp sn prbs7_3g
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
save outp outn vdd vdd#branch
tran 2p 40n
let vod = v(outp)-v(outn)
wrdata eye.dat vod
meas tran supply_current avg i(vdd) from=5n to=40n
let power_mw = -1000 * supply_current * v(vdd)[0]
print power_mw
.endc
.end
