.subckt b i o vss
C0 i vss 0.002p
.ends
