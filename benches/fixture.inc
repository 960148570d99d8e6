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

* power-down pin, from logic on vdd through 1 kohm, low unless a bench sets its edges
.param pd_rise1=1 pd_fall1=2 pd_rise2=3 pd_fall2=4
vpd spd 0 pwl(0 0 {pd_rise1} 0 {pd_rise1+2n} {vdd} {pd_fall1} {vdd} {pd_fall1+2n} 0
+ {pd_rise2} 0 {pd_rise2+2n} {vdd} {pd_fall2} {vdd} {pd_fall2+2n} 0)
rpd spd pd 1k
