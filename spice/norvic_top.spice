* norvic top level

.include norvic_core.spice
.include norvic_test.spice

.subckt norvic_top vdd vss inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 tst_en tst_pol tst_hold mux_sel1 mux_sel0 comp_clk comp_q
xbias vdd vss ibias ibn ibp ibl norvic_bias
xcore vdd vss gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan out_on out_b norvic_core
xtest vdd vss inp inn gp gn chan out_on out_b tst_en tst_pol tst_hold mux_sel1 mux_sel0 comp_clk comp_q norvic_test
.ends
