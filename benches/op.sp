* damtrim op: idle current and output common mode at codes 0, +31 and -31, output split at +0 and -0

.include ../ip/driver.spice

.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

* inputs shorted at 0.40 V through the source resistance
vin in0 0 0.40
rsp in0 inp 100
rsn in0 inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) i(vdd) v(xdut.xdrv.xamp.d1)

* code +0
tran 20n 20u
let vcm = (v(outp)+v(outn))/2
meas tran idd avg i(vdd) from=15u to=20u
meas tran cm avg vcm from=15u to=20u
meas tran d1 avg v(xdut.xdrv.xamp.d1) from=15u to=20u
let vdiff = v(outp)-v(outn)
meas tran diff_p0 avg vdiff from=15u to=20u
let idd_ua = -idd*1e6
let err_mv = (cm - 0.45)*1e3
let out_mv = diff_p0*1e3
echo "idd_ua = $&idd_ua" > op.txt
echo "err_code0_mv = $&err_mv" >> op.txt
echo "d1_v = $&d1" >> op.txt
echo "out_p0_mv = $&out_mv" >> op.txt

* code +31
alterparam mag=1
reset
tran 20n 20u
let vcm = (v(outp)+v(outn))/2
meas tran cm avg vcm from=15u to=20u
let err_mv = (cm - 0.45)*1e3
echo "err_p31_mv = $&err_mv" >> op.txt

* code -31
alterparam sign=1
reset
tran 20n 20u
let vcm = (v(outp)+v(outn))/2
meas tran cm avg vcm from=15u to=20u
let err_mv = (cm - 0.45)*1e3
echo "err_m31_mv = $&err_mv" >> op.txt

* code -0
alterparam mag=0
reset
tran 20n 20u
let vdiff = v(outp)-v(outn)
meas tran diff_m0 avg vdiff from=15u to=20u
let out_mv = diff_m0*1e3
echo "out_m0_mv = $&out_mv" >> op.txt
.endc
.end
