* fitted
.param a0=1e4 gbw=8e6 fp2=3e7 tz=-4e-9 sr=6e6
