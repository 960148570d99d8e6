* common-mode reference and code pins, driven through 1 kohm
* a high pin follows the vdd node, as logic on the same supply does, so a ripple on vdd reaches
* the pins as it reaches the dac's own sign inverter
.param sign=0 mag=0
vocm vocm 0 0.45
et5 s5 0 vdd 0 {sign}
et4 s4 0 vdd 0 {mag}
et3 s3 0 vdd 0 {mag}
et2 s2 0 vdd 0 {mag}
et1 s1 0 vdd 0 {mag}
et0 s0 0 vdd 0 {mag}
rt5 s5 t5 1k
rt4 s4 t4 1k
rt3 s3 t3 1k
rt2 s2 t2 1k
rt1 s1 t1 1k
rt0 s0 t0 1k
