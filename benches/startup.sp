* damtrim startup: vdd and the reference current ramp from 0, in 10 us and then in 100 ns

.include ../ip/damtrim.spice
.include fixture.inc
.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iib ib 0 pwl(0 0 {ramp} 1u)

vin in0 0 0.40
rsp in0 inp 100
rsn in0 inn 100

xdut inp inn outp outn vocm ib t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(vdd)
set wr_singlescale
set wr_vecnames

* slow ramp
tran 10n 60u 0 20n uic
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata startup_slow.txt outp outn vdd
let vfinal = vdd[length(vdd)-1]
echo "vdd = $&vfinal" > startup_vdd.txt

* fast ramp, where the outputs can no longer settle during the ramp itself
alterparam ramp=0.1u
reset
tran 10n 60u 0 20n uic
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata startup_fast.txt outp outn vdd
.endc
.end
