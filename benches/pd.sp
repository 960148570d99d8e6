* damtrim pd: supply current in power-down and the wake at codes 0, +31 and -31

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

* 20 us off, then 205 us off; these edges replace the fixture's
.param pd_rise1=5u pd_fall1=25u pd_rise2=35u pd_fall2=240u

* a tight truncation error in place of a 20 ns cap on the step, so the long off period takes long steps;
* the slowest wake at tt read 0.51 us, against 0.49 and 0.51 us under caps of 10 and 20 ns (schematic runs)
.option trtol=1

* 143 mV across the inputs: the outputs sit at +284 mV running and at -116 mV in power-down,
* where only fbnet and the detector hold them, so waking is a 400 mV step
vsp sp 0 0.4713
vsn sn 0 0.3287
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) i(vdd) v(pd) v(xdut.xdrv.xamp.vbp) v(xdut.xdrv.xamp.vcp) v(xdut.xdrv.xamp.xtrim.za) v(xdut.xdrv.xamp.xtrim.nb)
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0

* code 0
op
let outp = v(outp)
let outn = v(outn)
let vbp = v(xdut.xdrv.xamp.vbp)
let vcp = v(xdut.xdrv.xamp.vcp)
let za = v(xdut.xdrv.xamp.xtrim.za)
let nb = v(xdut.xdrv.xamp.xtrim.nb)
wrdata pd_op_code0.txt outp outn vbp vcp za nb
tran 10n 250u 0 100n
let outp = v(outp)
let outn = v(outn)
let idd = -i(vdd)
let pd = v(pd)
let vbp = v(xdut.xdrv.xamp.vbp)
let vcp = v(xdut.xdrv.xamp.vcp)
let za = v(xdut.xdrv.xamp.xtrim.za)
let nb = v(xdut.xdrv.xamp.xtrim.nb)
wrdata pd_code0.txt outp outn idd pd vbp vcp za nb

* code +31
alterparam mag=1
reset
op
let outp = v(outp)
let outn = v(outn)
let vbp = v(xdut.xdrv.xamp.vbp)
let vcp = v(xdut.xdrv.xamp.vcp)
let za = v(xdut.xdrv.xamp.xtrim.za)
let nb = v(xdut.xdrv.xamp.xtrim.nb)
wrdata pd_op_p31.txt outp outn vbp vcp za nb
tran 10n 250u 0 100n
let outp = v(outp)
let outn = v(outn)
let idd = -i(vdd)
let pd = v(pd)
let vbp = v(xdut.xdrv.xamp.vbp)
let vcp = v(xdut.xdrv.xamp.vcp)
let za = v(xdut.xdrv.xamp.xtrim.za)
let nb = v(xdut.xdrv.xamp.xtrim.nb)
wrdata pd_p31.txt outp outn idd pd vbp vcp za nb

* code -31
alterparam sign=1
reset
op
let outp = v(outp)
let outn = v(outn)
let vbp = v(xdut.xdrv.xamp.vbp)
let vcp = v(xdut.xdrv.xamp.vcp)
let za = v(xdut.xdrv.xamp.xtrim.za)
let nb = v(xdut.xdrv.xamp.xtrim.nb)
wrdata pd_op_m31.txt outp outn vbp vcp za nb
tran 10n 250u 0 100n
let outp = v(outp)
let outn = v(outn)
let idd = -i(vdd)
let pd = v(pd)
let vbp = v(xdut.xdrv.xamp.vbp)
let vcp = v(xdut.xdrv.xamp.vcp)
let za = v(xdut.xdrv.xamp.xtrim.za)
let nb = v(xdut.xdrv.xamp.xtrim.nb)
wrdata pd_m31.txt outp outn idd pd vbp vcp za nb
.endc
.end
