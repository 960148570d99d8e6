* common-mode feedback: resistive detector, pmos error pair, diode m31 sets cmo

.subckt cmfb outp outn vocm cmo vbp pdb vdd vss

* average detector
* 200 kohm each, a light load on the outputs
xrs1 outp vsen vss rhigh w=1u l=135u b=0
xrs2 outn vsen vss rhigh w=1u l=135u b=0
* 250 ff across each resistor, so vsen has no lag
xcs1 outp vsen cap_cmim w=13u l=13u
xcs2 outn vsen cap_cmim w=13u l=13u

* error amplifier
* four pmos units, 4 uA
xmtc tail vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
* weak inversion for gm/id near 28, 20 um2 each for offset
xm27 dref vocm tail tail sg13_lv_pmos w=40u l=0.5u ng=4
xm28 dsen vsen tail tail sg13_lv_pmos w=40u l=0.5u ng=4
* long and narrow against dibl
xm29 dref dref vss vss sg13_lv_nmos w=0.5u l=3u
xm30 dsen dsen vss vss sg13_lv_nmos w=0.5u l=3u

* output diode
* m32 sits 0.3 V higher than m29 and carries about 4 % more, which makes up what m11 loses at its low vds
xm32 cmo dref vss vss sg13_lv_nmos w=0.5u l=3u
* a fifth of m11, 2 uA at balance
* no pmos drain goes on cmo: m28's drain there reverses m28 at fast_hot
xm31 cmo cmo vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* power-down: cmo to vdd turns m11 and m12 off, minimum size, since m31 is off too
xpcm cmo pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends cmfb
