.include cells.spice

.subckt top in out vss
xa in mid vss a
xb mid out vss b
.ends top
