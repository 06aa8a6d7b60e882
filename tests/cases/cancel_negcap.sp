ideal negative capacitance against a fixed node capacitance

* 240 fF per side, the cancelling capacitor starts at zero (cancellation off)
cp outp 0 240f
cn outn 0 240f
rp outp 0 5k
rn outn 0 5k
cnegp outp 0 0
cnegn outn 0 0

* antiphase drive, +1 into outp and -1 into outn
ip 0 outp dc 0 ac 1
in outn 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 20 10meg 6g
wrdata cancel_off.txt v(outp) v(outn)

* cancels 1.1 times the node capacitance
alter cnegp -264f
alter cnegn -264f
ac dec 20 10meg 6g
wrdata cancel_over.txt v(outp) v(outn)

* cancels half of it
alter cnegp -120f
alter cnegn -120f
ac dec 20 10meg 6g
wrdata cancel_half.txt v(outp) v(outn)
.endc
.end
