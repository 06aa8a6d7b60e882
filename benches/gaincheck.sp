norvic gain check with the test controller in co-simulation

.param vdd=1.2

.include netlists.inc
.include ../spice/norvic_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* data inputs at rest
vcm in_cm 0 0.9
rinp inp in_cm 50
rinn inn in_cm 50

* next stage
coutp outp 0 150f
coutn outn 0 150f

iref vdd ibias 50u

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 tst_en tst_pol tst_hold mux_sel1 mux_sel0 comp_clk comp_q norvic_top

* controller and tester
* the wrapper makes its own 100 MHz clock, and the deck drives rst_n
vrst rst_a 0 pwl(0 0 40n 0 40.1n {vdd})
ain [rst_a comp_a] [rst_n_d comp_q_d] adc_logic
acosim [rst_n_d comp_q_d]
+ [cancel_en_d tst_en_d tst_pol_d tst_hold_d mux_sel1_d mux_sel0_d comp_clk_d
+  ended3_d ended2_d ended1_d ended0_d done3_d done2_d done1_d done0_d
+  pass3_d pass2_d pass1_d pass0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gaincheck_cosim.vvp"]
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

* control pins, two kit inverters each
actl [cancel_en_d tst_en_d tst_pol_d tst_hold_d mux_sel1_d mux_sel0_d comp_clk_d]
+ [cancel_en_a tst_en_a tst_pol_a tst_hold_a mux_sel1_a mux_sel0_a comp_clk_a] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xinv_cancel_en_a cancel_en_b cancel_en_a vdd 0 sg13g2_inv_1
xinv_cancel_en_b cancel_en cancel_en_b vdd 0 sg13g2_inv_1

xinv_tst_en_a tst_en_b tst_en_a vdd 0 sg13g2_inv_1
xinv_tst_en_b tst_en tst_en_b vdd 0 sg13g2_inv_1
xinv_tst_pol_a tst_pol_b tst_pol_a vdd 0 sg13g2_inv_1
xinv_tst_pol_b tst_pol tst_pol_b vdd 0 sg13g2_inv_1
xinv_tst_hold_a tst_hold_b tst_hold_a vdd 0 sg13g2_inv_1
xinv_tst_hold_b tst_hold tst_hold_b vdd 0 sg13g2_inv_1
xinv_mux_sel1_a mux_sel1_b mux_sel1_a vdd 0 sg13g2_inv_1
xinv_mux_sel1_b mux_sel1 mux_sel1_b vdd 0 sg13g2_inv_1
xinv_mux_sel0_a mux_sel0_b mux_sel0_a vdd 0 sg13g2_inv_1
xinv_mux_sel0_b mux_sel0 mux_sel0_b vdd 0 sg13g2_inv_1
xinv_comp_clk_a comp_clk_b comp_clk_a vdd 0 sg13g2_inv_1
xinv_comp_clk_b comp_clk comp_clk_b vdd 0 sg13g2_inv_1

* comparator decision, buffered as at the controller input
xinv_comp_q_a comp_b comp_q vdd 0 sg13g2_inv_1
xinv_comp_q_b comp_a comp_b vdd 0 sg13g2_inv_1

* ratio code 100 until the controller writes it
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* tester results as 0 V and 1 V
ares [ended3_d ended2_d ended1_d ended0_d done3_d done2_d done1_d done0_d
+     pass3_d pass2_d pass1_d pass0_d]
+    [ended3 ended2 ended1 ended0 done3 done2 done1 done0 pass3 pass2 pass1 pass0] dac_result
.model dac_result dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

* bench load across the outputs, open for the first two checks
rgain outp outn 1e12

.control
set num_threads=1
save outp outn xdut.gp xdut.gn vdd tst_hold comp_clk ended0 ended1 ended2
+ done0 done1 done2 done3 pass0 pass1 pass2 pass3

* checks in order: channel 01 with no load, channel 10 with the
* calibration load, channel 01 lowered to 10 dB, channel 01 lowered to 8 dB
let rcal = 2000
let a10 = 10^(10/20)
let a8 = 10^(8/20)
let tolerance_db = 0.5

* the co-simulator runs only in the first analysis, so every load change is
* made at a stop inside the one transient, after a check has ended
stop when ended0 > 0.5
tran 1n 3.5u
let half = 0.5 * v(vdd)[0]

* open-load gain from the first check
let od = v(outp) - v(outn)
let id = v(xdut.gp) - v(xdut.gn)
meas tran hold1 when v(tst_hold)=$&half rise=1 > /dev/null
meas tran clk1 when v(comp_clk)=$&half rise=1 > /dev/null
let at_low = hold1 - 1n
let at_high = clk1 - 1n
meas tran od_low1 find od at=$&at_low > /dev/null
meas tran od_high1 find od at=$&at_high > /dev/null
meas tran id_low1 find id at=$&at_low > /dev/null
meas tran id_high1 find id at=$&at_high > /dev/null
let a0 = (od_high1 - od_low1) / (id_high1 - id_low1)

alter rgain = $&rcal
delete all
stop when ended1 > 0.5
resume

* loaded gain from the second check, whose channel does not see the outputs
let od = v(outp) - v(outn)
let id = v(xdut.gp) - v(xdut.gn)
meas tran hold2 when v(tst_hold)=$&half rise=2 > /dev/null
meas tran clk2 when v(comp_clk)=$&half rise=2 > /dev/null
let at_low = hold2 - 1n
let at_high = clk2 - 1n
meas tran od_low2 find od at=$&at_low > /dev/null
meas tran od_high2 find od at=$&at_high > /dev/null
meas tran id_low2 find id at=$&at_low > /dev/null
meas tran id_high2 find id at=$&at_high > /dev/null
let a1 = (od_high2 - od_low2) / (id_high2 - id_low2)

* A = gm (Rout || R/2) gives the load for a lower gain from a0, a1 and rcal.
* a target that cannot be reached leaves the outputs open, and the gain
* window below counts it
let r10_ohm = 1e12
let r8_ohm = 1e12
let shunt = 1/a1 - 1/a0
if shunt gt 0
  if a0 gt a10
    let r10_ohm = rcal * shunt / (1/a10 - 1/a0)
  end
  if a0 gt a8
    let r8_ohm = rcal * shunt / (1/a8 - 1/a0)
  end
end

alter rgain = $&r10_ohm
delete all
stop when ended2 > 0.5
resume
alter rgain = $&r8_ohm
delete all
resume

* gains of the lowered checks
let od = v(outp) - v(outn)
let id = v(xdut.gp) - v(xdut.gn)
meas tran hold3 when v(tst_hold)=$&half rise=3 > /dev/null
meas tran clk3 when v(comp_clk)=$&half rise=3 > /dev/null
meas tran hold4 when v(tst_hold)=$&half rise=4 > /dev/null
meas tran clk4 when v(comp_clk)=$&half rise=4 > /dev/null
let at_low = hold3 - 1n
let at_high = clk3 - 1n
meas tran od_low3 find od at=$&at_low > /dev/null
meas tran od_high3 find od at=$&at_high > /dev/null
meas tran id_low3 find id at=$&at_low > /dev/null
meas tran id_high3 find id at=$&at_high > /dev/null
let at_low = hold4 - 1n
let at_high = clk4 - 1n
meas tran od_low4 find od at=$&at_low > /dev/null
meas tran od_high4 find od at=$&at_high > /dev/null
meas tran id_low4 find id at=$&at_low > /dev/null
meas tran id_high4 find id at=$&at_high > /dev/null
let gain_db = 20 * log10(a0)
let gain10_db = 20 * log10((od_high3 - od_low3) / (id_high3 - id_low3))
let gain8_db = 20 * log10((od_high4 - od_low4) / (id_high4 - id_low4))

* decisions, where a check that never reported done counts as an error
let last = length(time) - 1
let pass_open = pass0[last]
let pass_unity = pass1[last]
let pass_10db = pass2[last]
let pass_8db = pass3[last]
let missing = 4 - done0[last] - done1[last] - done2[last] - done3[last]
let false_fails = done0[last] * (1 - pass_open) + done2[last] * (1 - pass_10db)
let false_passes = done1[last] * pass_unity + done3[last] * pass_8db
let off_target = (abs(gain10_db - 10) gt tolerance_db) + (abs(gain8_db - 8) gt tolerance_db)
let errors = missing + false_fails + false_passes + off_target
print gain_db gain10_db gain8_db r10_ohm r8_ohm
print pass_open pass_unity pass_10db pass_8db missing off_target errors
.endc

.end
