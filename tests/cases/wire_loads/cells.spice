.subckt a i o vss
.ends
.subckt b i o vss
.ends
