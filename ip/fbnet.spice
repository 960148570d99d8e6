* feedback network: rin one rppd unit, rf two units in series, about 20 kohm a unit
* every body on vss, which is the substrate under the resistors as drawn
* each unit is two halves in series, so that both sides share one centroid in the drawn array

.subckt fbnet inp inn ip in outp outn vss
xrin1_1 inp rin1_mid vss rppd w=1u l=37.5u b=0
xrin1_2 rin1_mid ip vss rppd w=1u l=37.5u b=0
xrin2_1 inn rin2_mid vss rppd w=1u l=37.5u b=0
xrin2_2 rin2_mid in vss rppd w=1u l=37.5u b=0
xrf1a_1 outn rf1a_mid vss rppd w=1u l=37.5u b=0
xrf1a_2 rf1a_mid f1 vss rppd w=1u l=37.5u b=0
xrf1b_1 f1 rf1b_mid vss rppd w=1u l=37.5u b=0
xrf1b_2 rf1b_mid ip vss rppd w=1u l=37.5u b=0
xrf2a_1 outp rf2a_mid vss rppd w=1u l=37.5u b=0
xrf2a_2 rf2a_mid f2 vss rppd w=1u l=37.5u b=0
xrf2b_1 f2 rf2b_mid vss rppd w=1u l=37.5u b=0
xrf2b_2 rf2b_mid in vss rppd w=1u l=37.5u b=0
.ends fbnet
