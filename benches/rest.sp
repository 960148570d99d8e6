* damtrim rest: the trim dac's wake kick and the outputs at rest, at codes 0, +31 and -31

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
save v(outp) v(outn) v(vdd) i(vdd) v(xdut.xdrv.xamp.xtrim.kickb) v(xdut.xdrv.xamp.xtrim.za) v(xdut.xdrv.xamp.xtrim.nb)
set wr_singlescale
set wr_vecnames
* the transient fallback is turned off, so an op that does not converge stops the run instead of
* starting the rest from somewhere else; the first entry keeps plain newton off, as noopiter does,
* because at ff, wcs, 1.08 V, -20 C gmin stepping failed from where newton had left the kick
optran 0 1 1 0 10u 0

* code 0
tran 5n 6u 0 5n
let vout = v(outp)-v(outn)
let idd = -i(vdd)
let kickb = v(xdut.xdrv.xamp.xtrim.kickb)
let supply = v(vdd)
let za_nb = v(xdut.xdrv.xamp.xtrim.za)-v(xdut.xdrv.xamp.xtrim.nb)
wrdata rest_code0.txt vout idd kickb supply za_nb

* code +31
alterparam mag=1
reset
tran 5n 6u 0 5n
let vout = v(outp)-v(outn)
let idd = -i(vdd)
let kickb = v(xdut.xdrv.xamp.xtrim.kickb)
let supply = v(vdd)
let za_nb = v(xdut.xdrv.xamp.xtrim.za)-v(xdut.xdrv.xamp.xtrim.nb)
wrdata rest_p31.txt vout idd kickb supply za_nb

* code -31
alterparam sign=1
reset
tran 5n 6u 0 5n
let vout = v(outp)-v(outn)
let idd = -i(vdd)
let kickb = v(xdut.xdrv.xamp.xtrim.kickb)
let supply = v(vdd)
let za_nb = v(xdut.xdrv.xamp.xtrim.za)-v(xdut.xdrv.xamp.xtrim.nb)
wrdata rest_m31.txt vout idd kickb supply za_nb
.endc
.end
