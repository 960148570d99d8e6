* feedback network: rin one rppd unit, rf two units in series, about 20 kohm a unit
* every body on vss, which is the substrate under the resistors as drawn

.subckt fbnet inp inn ip in outp outn vss
xrin1 inp ip vss rppd w=1u l=75u b=0
xrin2 inn in vss rppd w=1u l=75u b=0
xrf1a outn f1 vss rppd w=1u l=75u b=0
xrf1b f1 ip vss rppd w=1u l=75u b=0
xrf2a outp f2 vss rppd w=1u l=75u b=0
xrf2b f2 in vss rppd w=1u l=75u b=0
.ends fbnet
