norvic loadsweep: bandwidth and peaking against the load per side, cancellation on

.include netlists.inc
.include ../spice/norvic_top.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param cload=150f

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* 50 ohm source
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 50
rsn sn inn 50

* next stage
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* each load's gain stays in its own plot, so the file names them by plot (ac3.gain_150ff)
set curves = ( )
foreach load 50 75 100 125 150 200 250 300
  alterparam cload = {$load}f
  reset
  ac dec 50 1meg 20g
  let gain_{$load}ff = v(outp)-v(outn)
  set curves = ( $curves {$curplot}.gain_{$load}ff )
end
wrdata loadsweep.dat $curves
.endc
.end
