.subckt top in out vss
xa in mid vss a
xb mid out b
.ends top
.subckt a i o vss
.ends
.subckt b i o vss
.ends
