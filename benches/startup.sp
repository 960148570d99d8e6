* damtrim startup: vdd and the reference current ramp from 0, in 10 us and then in 100 ns

.include ../ip/driver.spice
.include fixture.inc
.param ramp=10u
* op takes the dc values and the transients the ramps
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iib ib 0 dc 1u pwl(0 0 {ramp} 1u)

vin in0 0 0.40
rsp in0 inp 100
rsn in0 inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(vdd) v(vocm)
set wr_singlescale
set wr_vecnames

* operating point at the final supply and reference
* the transient fallback is turned off, so an op that does not converge stops the run instead of
* handing on the end of a 10 us transient
optran 1 1 1 0 10u 0
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(vocm)
let vdd = v(vdd)
echo "outp = $&outp" > startup_op.txt
echo "outn = $&outn" >> startup_op.txt
echo "vocm = $&vocm" >> startup_op.txt
echo "vdd = $&vdd" >> startup_op.txt

* slow ramp
tran 10n 60u 0 20n uic
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata startup_slow.txt outp outn vdd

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
