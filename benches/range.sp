* damtrim range: input common-mode range, output swing and differential input resistance, dc sweeps at gain 2

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

* differential drive from vd, split evenly about the common mode from vcm
vcm cm 0 0.40
vd d 0 0
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(d) v(outp) v(outn) v(inp) v(inn) v(vocm) i(esp) i(esn)
set wr_singlescale
set wr_vecnames
let top = @vdd[dc]

* input common mode, rail to rail, at -20 mV then +20 mV differential
alter vd dc = -0.02
dc vcm 0 $&top 5m
let vout = v(outp)-v(outn)
let ocm = (v(outp)+v(outn))/2
let vd = v(d)
alter vd dc = 0.02
dc vcm 0 $&top 5m
let vout_low = dc1.vout
let vd_low = dc1.vd
let vd_high = v(d)
let vout_high = v(outp)-v(outn)
let ocm_low = dc1.ocm
let ocm_high = (v(outp)+v(outn))/2
let vref = v(vocm)
wrdata range_cm.txt vd_low vd_high vout_low vout_high ocm_low ocm_high vref

* differential input at 0.40 V common mode; the current into inp is out of esp
alter vd dc = 0
dc vd -0.8 0.8 2m
let vout = v(outp)-v(outn)
let vpins = v(inp)-v(inn)
let iinp = -i(esp)
let iinn = -i(esn)
wrdata range_dm.txt vout vpins iinp iinn
.endc
.end
