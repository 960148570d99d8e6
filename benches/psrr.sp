* damtrim psrr: closed-loop differential gain over the gain from vdd, at codes 0, +31 and -31, and the dac's current against vdd

.include ../ip/driver.spice
.include fixture.inc
vdd vdd 0 dc {vdd} ac 0
iib ib 0 1u

vsp sp 0 dc 0.40 ac 0.5
vsn sn 0 dc 0.40 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim
cl1 outp 0 2p
cl2 outn 0 2p

.control
save v(outp) v(outn) v(inp) v(inn) v(vdd)

set vstep = 0.01

* code 0, then full-scale magnitude at sign 0 (+31) and sign 1 (-31)
foreach step 0 1 2
  if $step = 0
    set code = code0
  end
  if $step = 1
    set code = sign0
    alterparam mag=1
  end
  if $step = 2
    set code = sign1
    alterparam sign=1
  end
  reset

  * dac current into the line it is steered to, and its move over a small step of vdd
  if $step = 2
    set line = vdac1
  else
    set line = vdac2
  end
  op
  let vout = v(outp)-v(outn)
  let ifs = i(v.xdut.xdrv.xamp.{$line})
  set vout = "$&vout"
  set ifs = "$&ifs"
  let vnom = @vdd[dc]
  set vnom = "$&vnom"
  let vnext = vnom + $vstep
  alter vdd dc = $&vnext
  op
  let ifs_up = i(v.xdut.xdrv.xamp.{$line})
  set ifs_up = "$&ifs_up"
  alter vdd dc = $vnom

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
  let avdd_re = real((v(outp)-v(outn))/v(vdd))
  let avdd_im = imag((v(outp)-v(outn))/v(vdd))
  meas ac avdd_1k find avdd at=1e3
  meas ac avdd_1m find avdd at=1e6
  meas ac avdd_re_1k find avdd_re at=1e3
  meas ac avdd_im_1k find avdd_im at=1e3

  echo "acl_1k = $acl1k" > psrr_{$code}.txt
  echo "acl_1m = $acl1m" >> psrr_{$code}.txt
  echo "avdd_1k = $&avdd_1k" >> psrr_{$code}.txt
  echo "avdd_1m = $&avdd_1m" >> psrr_{$code}.txt
  echo "avdd_re_1k = $&avdd_re_1k" >> psrr_{$code}.txt
  echo "avdd_im_1k = $&avdd_im_1k" >> psrr_{$code}.txt
  echo "vout_dc = $vout" >> psrr_{$code}.txt
  echo "idac = $ifs" >> psrr_{$code}.txt
  echo "idac_up = $ifs_up" >> psrr_{$code}.txt
  echo "vdd_step = $vstep" >> psrr_{$code}.txt
end
.endc
.end
