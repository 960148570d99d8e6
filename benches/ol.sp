* damtrim ol: open-loop differential gain, loop closed at dc through 1 TH, loads as in use

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

vin in0 0 0.40
rsp in0 inp 100
rsn in0 inn 100
xfb inp inn fp fn outp outn 0 fbnet

* dc path through the inductors, ac drive through the capacitors
lp fp ip 1T
ln fn in 1T
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac 0.5 180
cp ap ip 1
cn an in 1

xamp ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cm cm vdd 0 amplifier
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(ip) v(in)
ac dec 20 1 1g
let a = (v(outp)-v(outn))/(v(ip)-v(in))
let a_re = real(a)
let a_im = imag(a)
set wr_singlescale
set wr_vecnames
wrdata ol.txt a_re a_im
.endc
.end
