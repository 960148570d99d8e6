* damtrim step2: 200 mV differential input step at gain 2

.include ../ip/driver.spice
.include fixture.inc
.param t0=2u
vdd vdd 0 {vdd}
iib ib 0 1u

* 2 ns edges through the source resistance
vsp sp 0 pwl(0 0.40 {t0} 0.40 {t0+2n} 0.50)
vsn sn 0 pwl(0 0.40 {t0} 0.40 {t0+2n} 0.30)
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(inp) v(inn)
tran 0.5n 4u 1.5u 1n
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
let vcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata step.txt vout vin vcm
echo "t0 = 2e-6" > step_t0.txt
.endc
.end
