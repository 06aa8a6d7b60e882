* norvic test block

.subckt norvic_test vdd vss inp inn gp gn chan out_on out_b tst_en tst_pol tst_hold mux_sel1 mux_sel0 comp_clk comp_q

xladder vdd vss tst_en ref_hi in_hi cm in_lo ref_lo norvic_ladder

xmux vdd vss inp inn gp gn in_hi in_lo chan out_on out_b tst_en tst_pol mux_sel1 mux_sel0 norvic_mux

xcomp vdd vss chan cm ref_hi ref_lo tst_en tst_pol tst_hold comp_clk comp_q norvic_comp

.ends norvic_test
