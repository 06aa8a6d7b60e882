series rlc per side, swept over the load as the loadsweep testbench does

* 1 k and 200 nH into the load: Q = sqrt(L/C)/R from 2 at 50 fF to 0.82 at 300 fF
.param cload=150f
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rp sp ap 1k
rn sn an 1k
lp ap outp 200n
ln an outn 200n
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

set curves = ( )
foreach load 50 100 150 200 250 300
  alterparam cload = {$load}f
  reset
  ac dec 200 1meg 20g
  let gain_{$load}ff = v(outp)-v(outn)
  set curves = ( $curves {$curplot}.gain_{$load}ff )
end
wrdata loadsweep.txt $curves
.endc
.end
