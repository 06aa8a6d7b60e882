norvic eye: PRBS7, 100 bits at 2 Gb/s, 100 mV peak-to-peak from 50 ohm

.include netlists.inc
.include ../spice/norvic_top.spice
.include prbs7_2g.inc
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
xsource sp sn prbs7_2g
rsp sp inp 50
rsn sn inn 50

* next stage
cloadp outp 0 150f
cloadn outn 0 150f

* threshold references for the conveyors' saturation margins, one per device
* length, each at 150 nA times W/L, on their own supply so that the power figure
* stays the stage's alone
vref vref 0 {vdd}
xthn thn thn 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=1
ithn 0 thn 1.5u
xthnl thnl thnl 0 0 sg13_lv_nmos w=12u l=1.2u ng=1
ithnl 0 thnl 1.5u
xthp thp thp vref vref sg13_lv_pmos w=1u l=0.2u ng=1
ithp thp 0 0.75u
xthpl thpl thpl vref vref sg13_lv_pmos w=4u l=0.8u ng=1
ithpl thpl 0 0.75u
xthn3 thn3 thn3 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
ithn3 0 thn3 1u

* pair threshold with the pair's source voltage under it, so that the body
* effect is in the pair's vth
xthpair thpair thpair thsrc 0 sg13_lv_nmos w=2u l=0.2u ng=1
ithpair vref thpair 1.5u
ethsrc thsrc 0 xdut.xcore.xgm_tail 0 1
bkelvin kelvin 0 v=temper+273.15

* inner nets of the core go by the extracted netlist's flat names (xvciip_y)
* and by the schematic's hierarchical ones (xvciip.y). Only one name of each
* pair exists in a netlist, so a 1 ohm link to the other gives both the same
* voltage and carries no current
rlink_tail xdut.xcore.xgm_tail xdut.xcore.xgm.tail 1
rlink_ip_y xdut.xcore.xvciip_y xdut.xcore.xvciip.y 1
rlink_ip_z xdut.xcore.xvciip_z xdut.xcore.xvciip.z 1
rlink_ip_zs xdut.xcore.xvciip_zs xdut.xcore.xvciip.zs 1
rlink_ip_x xdut.xcore.xvciip_x xdut.xcore.xvciip.x 1
rlink_ip_g xdut.xcore.xvciip_g xdut.xcore.xvciip.g 1
rlink_ip_gb xdut.xcore.xvciip_gb xdut.xcore.xvciip.gb 1
rlink_ip_pd xdut.xcore.xvciip_pd xdut.xcore.xvciip.pd 1
rlink_in_y xdut.xcore.xvciin_y xdut.xcore.xvciin.y 1
rlink_in_z xdut.xcore.xvciin_z xdut.xcore.xvciin.z 1
rlink_in_zs xdut.xcore.xvciin_zs xdut.xcore.xvciin.zs 1
rlink_in_x xdut.xcore.xvciin_x xdut.xcore.xvciin.x 1
rlink_in_g xdut.xcore.xvciin_g xdut.xcore.xvciin.g 1
rlink_in_gb xdut.xcore.xvciin_gb xdut.xcore.xvciin.gb 1
rlink_in_pd xdut.xcore.xvciin_pd xdut.xcore.xvciin.pd 1

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn vdd vdd#branch thn thnl thp thpl thn3 thpair thsrc vref kelvin xdut.ibn
save xdut.xcore.xgm_tail xdut.gp xdut.gn xdut.ibl xdut.xcore.vctl
save xdut.xcore.xvciip_y xdut.xcore.xvciip_z xdut.xcore.xvciip_zs xdut.xcore.xvciip_x xdut.xcore.xvciip_g xdut.xcore.xvciip_gb xdut.xcore.xvciip_pd xdut.xcore.xvciin_y xdut.xcore.xvciin_z xdut.xcore.xvciin_zs xdut.xcore.xvciin_x xdut.xcore.xvciin_g xdut.xcore.xvciin_gb xdut.xcore.xvciin_pd
tran 2p 58n
let vod = v(outp)-v(outn)
wrdata eye.dat vod
meas tran supply_current avg i(vdd) from=5n to=58n
let power_mw = -1000 * supply_current * v(vdd)[0]
print power_mw

* conveyor saturation margins, the worse of the two cells over the pattern
* vdsat is taken as vgs - vth + 2 kT/q from labelled node voltages, and the body
* effect is left out, which overstates vdsat. diodes are saturated by construction
* and M6 is a switch, so they are not listed
let twophit = 2*8.617e-5*v(kelvin)
let vthn = v(thn)
let vthnl = v(thnl)
let vthp = v(vref)-v(thp)
let vthpl = v(vref)-v(thpl)
let cellp = (v(vdd)-v(xdut.xcore.xvciip_y)) - (v(vdd)-v(xdut.xcore.xvciip_pd) - vthp + twophit)
let celln = (v(vdd)-v(xdut.xcore.xvciin_y)) - (v(vdd)-v(xdut.xcore.xvciin_pd) - vthp + twophit)
let margin = 1000*(cellp+celln-abs(cellp-celln))/2
meas tran sat_m1_mv min margin from=5n to=58n

let cellp = (v(xdut.xcore.xvciip_z)-v(xdut.xcore.xvciip_zs)) - (v(xdut.xcore.xvciip_y)-v(xdut.xcore.xvciip_zs) - vthn + twophit)
let celln = (v(xdut.xcore.xvciin_z)-v(xdut.xcore.xvciin_zs)) - (v(xdut.xcore.xvciin_y)-v(xdut.xcore.xvciin_zs) - vthn + twophit)
let margin = 1000*(cellp+celln-abs(cellp-celln))/2
meas tran sat_m3_mv min margin from=5n to=58n

let cellp = v(outn) - (v(xdut.xcore.xvciip_y) - vthn + twophit)
let celln = v(outp) - (v(xdut.xcore.xvciin_y) - vthn + twophit)
let margin = 1000*(cellp+celln-abs(cellp-celln))/2
meas tran sat_m4_mv min margin from=5n to=58n

let cellp = (v(outp)-v(xdut.xcore.xvciip_x)) - (v(xdut.xcore.xvciip_g)-v(xdut.xcore.xvciip_x) - vthn + twophit)
let celln = (v(outn)-v(xdut.xcore.xvciin_x)) - (v(xdut.xcore.xvciin_g)-v(xdut.xcore.xvciin_x) - vthn + twophit)
let margin = 1000*(cellp+celln-abs(cellp-celln))/2
meas tran sat_m7_mv min margin from=5n to=58n

let cellp = (v(vdd)-v(xdut.xcore.xvciip_gb)) - (v(vdd)-v(xdut.xcore.xvciip_pd) - vthpl + twophit)
let celln = (v(vdd)-v(xdut.xcore.xvciin_gb)) - (v(vdd)-v(xdut.xcore.xvciin_pd) - vthpl + twophit)
let margin = 1000*(cellp+celln-abs(cellp-celln))/2
meas tran sat_m8_mv min margin from=5n to=58n

let cellp = v(xdut.xcore.xvciip_pd) - (v(xdut.ibn) - vthnl + twophit)
let celln = v(xdut.xcore.xvciin_pd) - (v(xdut.ibn) - vthnl + twophit)
let margin = 1000*(cellp+celln-abs(cellp-celln))/2
meas tran sat_m10_mv min margin from=5n to=58n

* gain stage saturation margins, the worse side over the pattern, same estimate
let vthpair = v(thpair)-v(thsrc)
let sidep = (v(outn)-v(xdut.xcore.xgm_tail)) - (v(xdut.gp)-v(xdut.xcore.xgm_tail) - vthpair + twophit)
let siden = (v(outp)-v(xdut.xcore.xgm_tail)) - (v(xdut.gn)-v(xdut.xcore.xgm_tail) - vthpair + twophit)
let margin = 1000*(sidep+siden-abs(sidep-siden))/2
meas tran sat_pair_mv min margin from=5n to=58n

let sidep = (v(vdd)-v(outp)) - (v(vdd)-v(xdut.ibl) - vthp + twophit)
let siden = (v(vdd)-v(outn)) - (v(vdd)-v(xdut.ibl) - vthp + twophit)
let margin = 1000*(sidep+siden-abs(sidep-siden))/2
meas tran sat_load_mv min margin from=5n to=58n

let sidep = (v(vdd)-v(outp)) - (v(vdd)-v(xdut.xcore.vctl) - vthp + twophit)
let siden = (v(vdd)-v(outn)) - (v(vdd)-v(xdut.xcore.vctl) - vthp + twophit)
let margin = 1000*(sidep+siden-abs(sidep-siden))/2
meas tran sat_ctl_load_mv min margin from=5n to=58n

let margin = 1000*(v(xdut.xcore.xgm_tail) - (v(xdut.ibn) - v(thn3) + twophit))
meas tran sat_tail_mv min margin from=5n to=58n

let sat_min_mv = sat_m1_mv
foreach margin_name sat_m3_mv sat_m4_mv sat_m7_mv sat_m8_mv sat_m10_mv
  if $margin_name < sat_min_mv
    let sat_min_mv = $margin_name
  end
end
print sat_min_mv
.endc
.end
