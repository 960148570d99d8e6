* damtrim driver with the common-mode loop broken out at cmo and cmg
* amplifier is the driver less its feedback network, which the open-loop benches break at ip and in

.include ota.spice
.include cmfb.spice
.include bias.spice
.include trimdac.spice
.include fbnet.spice

.subckt amplifier ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd vss
xota ip in outp outn d1 d2 cmg vbp vcp vgn vcn pd pdb vdd vss ota
xcmfb outp outn vocm cmo vbp pdb vdd vss cmfb
xbias ib pd pdb vbp vcp vgn vcn vdd vss bias
xtrim d1 d2 t0 t1 t2 t3 t4 t5 vbp vcp pd pdb vdd vss trimdac

* estimated wire loads
* ip, in: 60 um of metal2 from the resistor array to the pair
xwip ip vss cparasitic c=6f
xwin in vss cparasitic c=6f
* d1, d2: 120 um from the core to the trim dac
xwd1 d1 vss cparasitic c=12f
xwd2 d2 vss cparasitic c=12f
* outputs: 150 um to the detector and the feedback array
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
* cmo: 100 um from the loop's diode to m11 and m12
xwcm cmo vss cparasitic c=10f
* bias lines: 200 um each along the block
xwbp vbp vss cparasitic c=20f
xwcp vcp vss cparasitic c=20f
xwgn vgn vss cparasitic c=20f
xwcn vcn vss cparasitic c=20f
.ends amplifier

.subckt driver inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd vss
xfb inp inn ip in outp outn vss fbnet
xamp ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd vss amplifier
.ends driver
