* common-mode reference and code pins, driven through 1 kohm
.param sign=0 mag=0
vocm vocm 0 0.45
vt5 s5 0 {sign*vdd}
vt4 s4 0 {mag*vdd}
vt3 s3 0 {mag*vdd}
vt2 s2 0 {mag*vdd}
vt1 s1 0 {mag*vdd}
vt0 s0 0 {mag*vdd}
rt5 s5 t5 1k
rt4 s4 t4 1k
rt3 s3 t3 1k
rt2 s2 t2 1k
rt1 s1 t1 1k
rt0 s0 t0 1k
