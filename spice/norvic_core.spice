* norvic core: gain stage, common-mode feedback, load cancellation
* bias arrives as currents: 50 uA into ibn, 50 uA drawn out of ibp and of ibl
* vcm is made beside the input pair and leaves the core for the benches

.subckt norvic_core vdd vss gp gn outp outn ibn ibp ibl vcm cancel_en ratio_code2 ratio_code1 ratio_code0 chan out_on out_b
xgm vdd vss gp gn outp outn ibn ibp ibl vctl vcm norvic_gm
xcmfb vdd vss outp outn vcm ibp vctl norvic_cmfb

* cross-coupled cancellation cells
xvciip vdd vss outp outn ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii
xvciin vdd vss outn outp ibp ibn vcm cancel_en ratio_code2 ratio_code1 ratio_code0 norvic_vcii

* mux channel 01 and its dummy, drawn at the outputs
xtap vdd vss outp outn chan out_on out_b norvic_tap
.ends
