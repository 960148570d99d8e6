* damtrim psrr_sweep: closed-loop differential gain and the gain from vdd over frequency, at code 0

.include ../ip/damtrim.spice
.include fixture.inc
vdd vdd 0 dc {vdd} ac 0
iib ib 0 1u

vsp sp 0 dc 0.40 ac 0.5
vsn sn 0 dc 0.40 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(inp) v(inn) v(vdd)

* signal
ac dec 20 100 100meg
let acl = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
set signal = $curplot

* supply
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 100 100meg
let avdd = mag((v(outp)-v(outn))/v(vdd))
let acl = {$signal}.acl

set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt acl avdd
.endc
.end
