* damtrim thd: 1 kHz sine, 400 mV differential peak at the output, gain 2

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

vsp sp 0 sin(0.40 0.10 1k)
vsn sn 0 sin(0.40 -0.10 1k)
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

* the second period, sampled 4096 times
.control
save v(outp) v(outn)
tran 244.140625n 2m 1m 244.140625n
let vout = v(outp)-v(outn)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
echo "periods = 1" > thd_periods.txt
.endc
.end
