* damtrim ota_ol: the ota core open loop through 1 TH, bias and cmfb around it, fbnet and 2 pF as loads

.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/cmfb.spice
.include ../ip/fbnet.spice
vdd vdd 0 {vdd}
iib ib 0 1u
* power-down pin low through 1 kohm
rpd pd 0 1k
vocm vocm 0 0.45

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

xota ip in outp outn d1 d2 cm vbp vcp vgn vcn pd pdb vdd 0 ota
xcmfb outp outn vocm cm vbp pdb vdd 0 cmfb
xbias ib pd pdb vbp vcp vgn vcn vdd 0 bias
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
