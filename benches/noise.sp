* damtrim noise: differential output noise at gain 2, referred to the input, and a lone rppd unit

.include ../ip/damtrim.spice
.include fixture.inc
vdd vdd 0 {vdd}
iib ib 0 1u

* differential drive from vd, split evenly about the common mode
vcm cm 0 0.40
vd d 0 dc 0 ac 1
esp sp cm d 0 0.5
esn sn cm d 0 -0.5

* the source resistors are noiseless, so the figures are the driver's own
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

* one rppd unit of the feedback network alone, unbiased, for its thermal noise against 4kTR
ilone 0 lone dc 0 ac 1
xlone lone 0 0 rppd w=1u l=75u b=0

* ngspice refuses .noise under klu, so the sparse solver is asked for by name
.option sparse

.control
set wr_singlescale
set wr_vecnames

* driver, with the contribution of every device kept
noise v(outp,outn) vd dec 20 1 100meg 1
setplot noise1
let fbnet = sqrt(onoise_n.xdut.xdrv.xfb.xrin1.nr1^2 + onoise_n.xdut.xdrv.xfb.xrin2.nr1^2 + onoise_n.xdut.xdrv.xfb.xrf1a.nr1^2 + onoise_n.xdut.xdrv.xfb.xrf1b.nr1^2 + onoise_n.xdut.xdrv.xfb.xrf2a.nr1^2 + onoise_n.xdut.xdrv.xfb.xrf2b.nr1^2)
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.txt onoise inoise fbnet

* lone unit: output over input is its resistance
noise v(lone) ilone lin 1 100k 100k
setplot noise3
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise_rppd.txt onoise inoise
.endc
.end
