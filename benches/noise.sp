norvic noise: output and input-referred noise of the stage, and the kit's poly resistors alone

.include netlists.inc
.include ../spice/norvic_top.spice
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

* 50 ohm source each side. vsp alone is the noise input, so the input-referred
* density is referred to the differential input and holds both 50 ohm resistors
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9
rsp sp inp 50
rsn sn inn 50

* next stage
cloadp outp 0 150f
cloadn outn 0 150f

* lone kit resistors, the shunt half's rsil and the conveyor's R2 rppd, fed
* 1 uA so that the operating point gives their resistance
irsil 0 rsil dc 1u ac 1
xrsil rsil 0 0 rsil w=0.5e-6 l=135e-6 m=1 b=0
irppd 0 rppd dc 1u ac 1
xrppd rppd 0 0 rppd w=1e-6 l=4.5e-6 m=1 b=0
bkelvin kelvin 0 v=temper+273.15

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let rsil_ohm = v(rsil)/1u
let rppd_ohm = v(rppd)/1u
print rsil_ohm rppd_ohm
set rsil_ohm = "$&rsil_ohm"
set rppd_ohm = "$&rppd_ohm"
set kelvin = "$&v(kelvin)"

* output spectrum and its integral over the sweep. A swept .noise leaves its
* integral as the current plot and its spectrum as the one before
noise v(outp,outn) vsp dec 20 1meg 1.5g
let out_uv_rms = 1e6*onoise_total
print out_uv_rms
setplot previous
wrdata noise_out.dat onoise_spectrum inoise_spectrum

* spot densities. A one-point .noise leaves its spectrum as the current plot,
* and meas does not read noise plots
noise v(outp,outn) vsp lin 1 100meg 100meg
let in_nv_rthz = 1e9*inoise_spectrum
print in_nv_rthz

* each resistor's density at 1 MHz against 4kTR
noise v(rsil) irsil lin 1 1meg 1meg
let rsil_ratio = onoise_spectrum^2 / (4*boltz*$kelvin*$rsil_ohm)
print rsil_ratio

noise v(rppd) irppd lin 1 1meg 1meg
let rppd_ratio = onoise_spectrum^2 / (4*boltz*$kelvin*$rppd_ohm)
print rppd_ratio
.endc
.end
