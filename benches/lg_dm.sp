* damtrim lg_dm: differential loop gain at gain 2, middlebrook injection at the ota inputs

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

vin in0 0 0.40
rsp in0 inp 100
rsn in0 inn 100
xfb inp inn fp fn outp outn 0 fbnet

* fp, fn return the loop; ip, in are its forward side
vmxp fp mp dc 0
vmxn fn mn dc 0
vinjp ip mp dc 0 ac 0.5
vinjn in mn dc 0 ac 0.5 180
iinjp 0 mp dc 0 ac 0
iinjn 0 mn dc 0 ac 0

xamp ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cm cm vdd 0 amplifier
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(fp) v(fn) v(ip) v(in) i(vmxp) i(vmxn) i(vinjp) i(vinjn)
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 100 1g
let tv = -(v(fp)-v(fn))/(v(ip)-v(in))
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_v.txt tv_re tv_im

* current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 100 1g
let ti = (i(vmxp)-i(vmxn))/(i(vinjp)-i(vinjn))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_i.txt ti_re ti_im
.endc
.end
