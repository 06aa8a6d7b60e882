norvic comparator offset, the gain check's comparator alone with its sampling capacitors

.include netlists.inc
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2

* offset trial, added to the channel's step
.param trial=0

* ladder taps as fractions of vdd, the threshold step is 0.047 vdd
.param level=0.5
.param threshold=0.047

vdd vdd 0 {vdd}
vcm cm 0 {0.75*vdd}
vref_hi ref_hi 0 {(0.75 + threshold/2)*vdd}
vref_lo ref_lo 0 {(0.75 - threshold/2)*vdd}

* channel at an output-like level, stepped by the threshold plus the trial
* with the polarity flip. it is fed through 1 kohm, about the mux switch,
* because the systematic offset depends on that impedance (3.5 mV from an
* ideal source and 0.3 mV through 1 kohm at typ, with the first sizes)
vchan drive 0 pwl(0 {level*vdd} 111n {level*vdd} 112n {level*vdd + threshold*vdd + trial})
rchan drive chan 1k

* check sequence of the controller at 100 MHz
vtst_en tst_en 0 pwl(0 0 20n 0 20.05n {vdd})
vtst_hold tst_hold 0 pwl(0 0 100n 0 100.05n {vdd})
vtst_pol tst_pol 0 pwl(0 0 110n 0 110.05n {vdd})
vcomp_clk comp_clk 0 pwl(0 0 190n 0 190.05n {vdd} 200n {vdd} 200.05n 0)

xcomp vdd 0 chan cm ref_hi ref_lo tst_en tst_pol tst_hold comp_clk comp_q norvic_comp
cq comp_q 0 5f

.control
set num_threads=1
save comp_q vdd

* bisection on the trial, a pass means the offset lies below it.
* the bounds are kept in the const plot, which destroy all leaves alone
let low = -0.02
let high = 0.02
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alterparam trial = $&middle
  reset
  tran 0.1n 230n
  let decision = v(comp_q)[length(time) - 1] gt 0.5 * v(vdd)[0]
  if decision
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
  let step = step + 1
end

let comp_offset_mv = 500 * (low + high)
print comp_offset_mv
.endc

.end
