* damtrim step1: 200 mV differential step into the ota at unity gain (rin = rf), bias and cmfb around it

.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/cmfb.spice
.param t0=2u
vdd vdd 0 {vdd}
iib ib 0 1u
* power-down pin low through 1 kohm
rpd pd 0 1k
vocm vocm 0 0.45

vsp sp 0 pwl(0 0.40 {t0} 0.40 {t0+2n} 0.50)
vsn sn 0 pwl(0 0.40 {t0} 0.40 {t0+2n} 0.30)
rsp sp inp 100
rsn sn inn 100

* one feedback unit each way, two halves in series as in fbnet
xrin1a inp rin1 0 rppd w=1u l=37.5u b=0
xrin1b rin1 ip 0 rppd w=1u l=37.5u b=0
xrin2a inn rin2 0 rppd w=1u l=37.5u b=0
xrin2b rin2 in 0 rppd w=1u l=37.5u b=0
xrf1a outn rf1 0 rppd w=1u l=37.5u b=0
xrf1b rf1 ip 0 rppd w=1u l=37.5u b=0
xrf2a outp rf2 0 rppd w=1u l=37.5u b=0
xrf2b rf2 in 0 rppd w=1u l=37.5u b=0

xota ip in outp outn d1 d2 cm vbp vcp vgn vcn pd pdb vdd 0 ota
xcmfb outp outn vocm cm vbp pdb vdd 0 cmfb
xbias ib pd pdb vbp vcp vgn vcn vdd 0 bias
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
