.subckt a i o vss
C0 o vss lots
.ends
