* damtrim macro: the five cells as the top joins them, with cmo and cmg on one net
* devices only, since this is the netlist that the macro's lvs matches; the benches read driver.spice

.include ota.spice
.include cmfb.spice
.include bias.spice
.include trimdac.spice
.include fbnet.spice

.subckt damtrim inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd vss
xfb inp inn ip in outp outn vss fbnet
xota ip in outp outn d1 d2 cm vbp vcp vgn vcn pd pdb vdd vss ota
xcmfb outp outn vocm cm vbp pdb vdd vss cmfb
xbias ib pd pdb vbp vcp vgn vcn vdd vss bias
xtrim d1 d2 t0 t1 t2 t3 t4 t5 vbp vcp pd pdb vdd vss trimdac
.ends damtrim
