* damtrim psrr_sweep: closed-loop differential gain and the gain from vdd over frequency, at codes 0, +31 and -31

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
set wr_singlescale
set wr_vecnames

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

  * signal
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = 0.5
  alter @vdd[acmag] = 0
  ac dec 20 100 100meg
  let acl = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  set signal = $curplot

  * supply
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 20 100 100meg
  let avdd = mag((v(outp)-v(outn))/v(vdd))
  let acl = {$signal}.acl
  wrdata psrr_sweep_{$code}.txt acl avdd
end
.endc
.end
