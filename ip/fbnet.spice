* feedback network: rin one rppd unit, rf two units in series, about 20 kohm a unit

.subckt fbnet inp inn ip in outp outn
xrin1 inp ip inp rppd w=1u l=75u b=0
xrin2 inn in inn rppd w=1u l=75u b=0
xrf1a outn f1 outn rppd w=1u l=75u b=0
xrf1b f1 ip outn rppd w=1u l=75u b=0
xrf2a outp f2 outp rppd w=1u l=75u b=0
xrf2b f2 in outp rppd w=1u l=75u b=0
.ends fbnet
