* top of two cells, extracted
.subckt top in out vss
C0 mid vss 12f
C1 mid out 3f
C2 in vss 2f
C3 xa_n1 vss 1e-14
.ends
