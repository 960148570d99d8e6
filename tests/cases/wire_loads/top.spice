.subckt a i o vss
.ends
.subckt b i o vss
.ends
.subckt top in out vss
xa in mid vss a
xb mid out vss b
.ends top
