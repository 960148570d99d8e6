* damtrim lg_cm: common-mode loop gain, middlebrook injection at the cmo and cmg break

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

vin in0 0 0.40
rsp in0 inp 100
rsn in0 inn 100

* cmo returns the loop; cmg is its forward side
vmx cmo m dc 0
vinj cmg m dc 0 ac 1
iinj 0 m dc 0 ac 0

xdrv inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd 0 driver
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(cmo) v(cmg) i(vmx) i(vinj)
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 100 1g
let tv = -v(cmo)/v(cmg)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_v.txt tv_re tv_im

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
let ti = i(vmx)/i(vinj)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_i.txt ti_re ti_im
.endc
.end
