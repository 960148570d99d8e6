* damtrim cmrr: differential gain and common-mode to differential gain at 1 kHz, gain 2, code 0

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

* differential drive from vd, split evenly about the common mode from vcm
vcm cm 0 dc 0.40 ac 0
vd d 0 dc 0 ac 0
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn)

* differential
alter @vd[acmag] = 1
alter @vcm[acmag] = 0
ac lin 1 1k 1k
let adm = mag(v(outp)-v(outn))
set adm = "$&adm"

* common mode
alter @vd[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let acm = mag(v(outp)-v(outn))

echo "adm_1k = $adm" > cmrr.txt
echo "acm_1k = $&acm" >> cmrr.txt
.endc
.end
