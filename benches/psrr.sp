* damtrim psrr: closed-loop differential gain over the gain from vdd, at codes +31 and -31

.include ../ip/damtrim.spice
.include fixture.inc
vdd vdd 0 dc {vdd} ac 0
iib ib 0 1u

vsp sp 0 dc 0.40 ac 0.5
vsn sn 0 dc 0.40 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(inp) v(inn) v(vdd)

* full-scale magnitude, sign 0 (+31) then 1 (-31)
foreach sign 0 1
  alterparam mag=1
  alterparam sign=$sign
  reset

  * signal
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = 0.5
  alter @vdd[acmag] = 0
  ac dec 10 500 2meg
  let acl = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  meas ac acl_1k find acl at=1e3
  meas ac acl_1m find acl at=1e6
  set acl1k = "$&acl_1k"
  set acl1m = "$&acl_1m"

  * supply
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 10 500 2meg
  let avdd = mag((v(outp)-v(outn))/v(vdd))
  meas ac avdd_1k find avdd at=1e3
  meas ac avdd_1m find avdd at=1e6

  echo "acl_1k = $acl1k" > psrr_sign{$sign}.txt
  echo "acl_1m = $acl1m" >> psrr_sign{$sign}.txt
  echo "avdd_1k = $&avdd_1k" >> psrr_sign{$sign}.txt
  echo "avdd_1m = $&avdd_1m" >> psrr_sign{$sign}.txt
end
.endc
.end
