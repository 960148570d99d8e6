* damtrim_amp checked against its own equations, with ideal resistors around it
.model amp damtrim_amp a0=1e4 gbw=8e6 fp2=1e9 tz=0 c2=0 sr=5e6 vos=1m lsb=0.25m ocm=2m idd=100u rout=1 rib=300k cin=0 roff=1g rsw=10k
.param vd=0 mag=0 sign=0 step=0 pd=0
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
vdd vdd 0 1.2
vocm vocm 0 0.45
vsp sp 0 pwl(0 {0.4+vd/2} 1u {0.4+vd/2} 1.001u {0.4+vd/2+step/2})
vsn sn 0 pwl(0 {0.4-vd/2} 1u {0.4-vd/2} 1.001u {0.4-vd/2-step/2})
iib ib 0 1u
r1 sp ip 20k
r2 sn in 20k
r3 outn ip 40k
r4 outp in 40k
vt5 t5 0 {sign*1.2}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 {mag*1.2}
vt1 t1 0 0
vt0 t0 0 {mag*1.2}
vpd pd 0 {pd*1.2}
n1 ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 amp
c1 outp 0 2p
c2 outn 0 2p

* open loop, driven far past its linear range
vop op 0 0.41
von on 0 0.40
n2 op on oop oon vocm ib2 pd t4 t4 t4 t4 t4 t4 vdd 0 amp
iib2 ib2 0 1u
.control
op
let d = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
echo "out_zero = $&d $&cm $&i(vdd)"
let held = v(oop)-v(oon)
echo "open_loop = $&held"
alterparam vd=0.1
reset
op
let d = v(outp)-v(outn)
echo "out_vd = $&d"
alterparam pd=1
reset
op
echo "out_pd = $&v(outp) $&v(outn) $&i(vdd) $&v(ib)"
alterparam pd=0
alterparam vd=0
alterparam mag=1
reset
op
let d = v(outp)-v(outn)
echo "out_code5 = $&d"
alterparam sign=1
reset
op
let d = v(outp)-v(outn)
echo "out_code_m5 = $&d"
alterparam sign=0
alterparam mag=0
alterparam step=0.4
reset
tran 1n 3u
let vout = v(outp)-v(outn)
let slope = deriv(vout)
meas tran slope_max max slope
echo "slope = $&slope_max"
.endc
.end
