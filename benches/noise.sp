* damtrim noise: differential output noise at gain 2, referred to the input, and a lone rppd unit

.include ../ip/driver.spice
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

* driver
noise v(outp,outn) vd dec 20 1 100meg
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.txt onoise inoise

* every device's part at 100 khz, from which fbnet's units are picked by their path
noise v(outp,outn) vd lin 1 100k 100k 1
setplot noise3
print all > noise_100k.txt

* lone unit: output over input is its resistance
noise v(lone) ilone lin 1 100k 100k
setplot noise4
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise_rppd.txt onoise inoise
.endc
.end
