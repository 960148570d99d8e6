.subckt a i o vss
C0 o vss 4f
C1 n1 vss 10f
.ends
