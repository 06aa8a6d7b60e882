white noise of a resistor shunted by a capacitor, read as the noise testbench reads the stage

* 1 k and 1 pF: corner at 159.2 MHz
iin 0 n dc 0 ac 1
r1 n 0 1k
c1 n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

noise v(n) iin dec 20 1meg 1.5g
let out_uv_rms = 1e6*onoise_total
print out_uv_rms
setplot previous
wrdata noise_out.txt onoise_spectrum inoise_spectrum

noise v(n) iin lin 1 100meg 100meg
let out_nv_rthz = 1e9*onoise_spectrum
let in_pa_rthz = 1e12*inoise_spectrum
print out_nv_rthz in_pa_rthz
.endc
.end
