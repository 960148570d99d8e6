* fitted
.param a0=1e4 gbw=8e6 fp2=3e7 tz=x c2=0.1 sr=6e6 vos=0 lsb=2.5e-4 ocm=0 cin=5e-13 idd=1e-4
