* the benches' levels: the cells of damtrim.spice with the loads of the wires that the top draws between them
* driver brings out the common-mode loop's break at cmo and cmg, and amplifier is the driver less its
* feedback network, which the open-loop benches break at ip and in

.include ota.spice
.include cmfb.spice
.include bias.spice
.include trimdac.spice
.include fbnet.spice

.subckt amplifier ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd vss
xota ip in outp outn d1 d2 cmg vbp vcp vgn vcn pd pdb vdd vss ota
xcmfb outp outn vocm cmo vbp pdb vdd vss cmfb
xbias ib pd pdb vbp vcp vgn vcn vdd vss bias
xtrim d1dac d2dac t0 t1 t2 t3 t4 t5 vbp vcp pd pdb vdd vss trimdac

* ammeters on the dac's lines, since an extracted dac's devices can't be probed by name
vdac1 d1 d1dac 0
vdac2 d2 d2dac 0

* wires of the drawn top, each the macro's extraction less the cells' own (make wire-loads, runs/wire_loads.txt)
xwip ip vss cparasitic c=4.19f
xwin in vss cparasitic c=4.14f
xwd1 d1 vss cparasitic c=8.98f
xwd2 d2 vss cparasitic c=8.99f
xwop outp vss cparasitic c=13.63f
xwon outn vss cparasitic c=14.58f
xwcm cmo vss cparasitic c=4.28f
xwbp vbp vss cparasitic c=24.44f
xwcp vcp vss cparasitic c=22.80f
xwgn vgn vss cparasitic c=4.49f
xwcn vcn vss cparasitic c=5.64f
xwpb pdb vss cparasitic c=23.41f
xwpd pd vss cparasitic c=12.36f
.ends amplifier

.subckt driver inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd vss
xfb inp inn ip in outp outn vss fbnet
xamp ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cmo cmg vdd vss amplifier
.ends driver

.subckt damtrim inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd vss
xdrv inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cm cm vdd vss driver
.ends damtrim
