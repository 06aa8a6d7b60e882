norvic cmfb: common-mode loop gain at the load gates, loop closed

.include netlists.inc
.include ../spice/norvic_core.spice
.include ../spice/norvic_test.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param cancel=1

* the core's blocks, opened at the load-gate node for Tian's injection
xbias vdd 0 ibias ibn ibp ibl norvic_bias
xgm vdd 0 gp gn outp outn ibn ibp ibl vctl_load vcm norvic_gm
xcmfb vdd 0 outp outn vcm ibp vctl_amp norvic_cmfb
xvciip vdd 0 outp outn ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
xvciin vdd 0 outn outp ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
xtap vdd 0 outp outn chan out_on out_b norvic_tap
xtest vdd 0 inp inn gp gn chan out_on out_b 0 0 0 0 0 0 comp_q norvic_test
vinj vctl_load vctl_amp dc 0 ac 1
iinj 0 vctl_load dc 0 ac 0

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

cloadp outp 0 150f
cloadn outn 0 150f

* drawn wiring of the core from its extraction, to the rails, since the leaf schematics carry none
xwirep outp 0 cparasitic c=43f
xwiren outn 0 cparasitic c=43f
xwirectl vctl_amp 0 cparasitic c=155f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* operating point: common-mode error and branch currents
op
let cm_error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))

* the gain stage is drawn in units, one instance each
let tail_ua = 0
foreach unit 1 2 3 4 5 6 7 8
  let tail_ua = tail_ua + 1e6 * @n.xgm.xm3_{$unit}.nsg13_lv_nmos[ids]
end
let load_fixed_ua = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let load_fixed_ua = load_fixed_ua + 1e6 * abs(@n.xgm.xm4_{$unit}.nsg13_lv_pmos[ids])
end
let load_cmfb_ua = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let load_cmfb_ua = load_cmfb_ua + 1e6 * abs(@n.xgm.xm6_{$unit}.nsg13_lv_pmos[ids])
end
let load_cmfb_pct = 100 * load_cmfb_ua / (load_fixed_ua + load_cmfb_ua)
print cm_error_mv tail_ua load_fixed_ua load_cmfb_ua load_cmfb_pct

* tail reference: pair replicas' margin and the mirror ratio
let margin_p = @n.xgm.xm10.nsg13_lv_nmos[vds] - @n.xgm.xm10.nsg13_lv_nmos[vdss]
let margin_n = @n.xgm.xm11.nsg13_lv_nmos[vds] - @n.xgm.xm11.nsg13_lv_nmos[vdss]
let replica_margin_mv = 500 * (margin_p + margin_n - abs(margin_p - margin_n))
let reference_ua = 1e6 * @n.xgm.xm8.nsg13_lv_nmos[ids]
let tail_ratio = tail_ua / reference_ua
let tail_margin_mv = 1000 * (@n.xgm.xm3_1.nsg13_lv_nmos[vds] - @n.xgm.xm3_1.nsg13_lv_nmos[vdss])
print replica_margin_mv reference_ua tail_ratio tail_margin_mv

ac dec 50 1k 10g
wrdata tian_on_v.dat v(vctl_load) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 10g
wrdata tian_on_i.dat v(vctl_load) i(vinj)

alterparam cancel=0
reset
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 50 1k 10g
wrdata tian_off_v.dat v(vctl_load) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 10g
wrdata tian_off_i.dat v(vctl_load) i(vinj)
.endc
.end
