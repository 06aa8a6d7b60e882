norvic model stage: whole stage for the model's fit and the transistor bandwidth

.include header.spice
.include netlist.spice
.include hierarchy.spice
.param cancel=1 drive=1 probe=0

xdut vdd 0 inp inn outp outn ibias cancel_en ratio_code2 ratio_code1 ratio_code0 0 0 0 0 0 0 comp_q norvic_top
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vcancel cancel_en 0 {cancel*vdd}
vcode2 ratio_code2 0 {vdd}
vcode1 ratio_code1 0 0
vcode0 ratio_code0 0 0

* 50 ohm source
vsp sp 0 dc 0.9 ac {0.5*drive}
vsn sn 0 dc 0.9 ac {-0.5*drive}
rsp sp inp 50
rsn sn inn 50

* next stage and the antiphase probe for the output admittance
cloadp outp 0 150f
cloadn outn 0 150f
iprobep 0 outp dc 0 ac {probe}
iproben 0 outn dc 0 ac {-probe}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* voltage gain and the gates, cancellation on and off
ac dec 50 1meg 20g
let gain = v(outp)-v(outn)
let gates = v(xdut.gp)-v(xdut.gn)
wrdata gain_on.dat gain gates
alterparam cancel=0
reset
ac dec 50 1meg 20g
let gain = v(outp)-v(outn)
let gates = v(xdut.gp)-v(xdut.gn)
wrdata gain_off.dat gain gates

* output impedance per side
alterparam drive=0
alterparam probe=1
reset
ac dec 50 1meg 20g
wrdata probe_off.dat v(outp) v(outn)
alterparam cancel=1
reset
ac dec 50 1meg 20g
wrdata probe_on.dat v(outp) v(outn)
.endc
.end
