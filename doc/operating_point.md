# Operating point

The idle macro at gain 2, inputs shorted at 0.40 V, code 0, on the schematic at the tt corner. The table is written by `make oppoint`, which runs the oppoint bench of signoff/damtrim.toml (`signoff sim signoff/damtrim.toml oppoint --corner tt --schematic`) and copies its table here; it is not edited by hand. The margin is VDS less the model's VDSAT (PSP103 vdss); for PMOS devices the voltages are VSG and VSD.

| cell | device | kind | ids (uA) | vgs (V) | vds (V) | vdsat (V) | vds - vdsat (mV) | region |
|---|---|---|---|---|---|---|---|---|
| ota | xmt | pmos | 9.965 | 0.436 | 0.389 | 0.142 | 247 | moderate inversion, saturated |
| ota | xm1 | pmos | 4.982 | 0.396 | 0.562 | 0.125 | 436 | moderate inversion, saturated |
| ota | xm2 | pmos | 4.982 | 0.396 | 0.562 | 0.125 | 436 | moderate inversion, saturated |
| ota | xm3 | nmos | 4.982 | 0.250 | 0.250 | 0.123 | 127 | moderate inversion, saturated |
| ota | xm4 | nmos | 4.982 | 0.250 | 0.250 | 0.123 | 127 | moderate inversion, saturated |
| ota | xm5 | nmos | 9.413 | 0.250 | 0.175 | 0.123 | 52 | moderate inversion, saturated |
| ota | xm6 | nmos | 9.413 | 0.250 | 0.175 | 0.123 | 52 | moderate inversion, saturated |
| ota | xm7 | nmos | 9.413 | 0.237 | 0.273 | 0.119 | 154 | moderate inversion, saturated |
| ota | xm8 | nmos | 9.413 | 0.237 | 0.273 | 0.119 | 154 | moderate inversion, saturated |
| ota | xm11 | pmos | 9.413 | 0.378 | 0.148 | 0.118 | 30 | moderate inversion, saturated |
| ota | xm12 | pmos | 9.413 | 0.378 | 0.148 | 0.118 | 30 | moderate inversion, saturated |
| ota | xm13 | pmos | 9.413 | 0.386 | 0.257 | 0.114 | 143 | weak inversion, saturated |
| ota | xm14 | pmos | 9.413 | 0.386 | 0.257 | 0.114 | 143 | weak inversion, saturated |
| ota | xm15 | nmos | 4.463 | 0.295 | 0.347 | 0.114 | 233 | weak inversion, saturated |
| ota | xm16 | nmos | 4.463 | 0.295 | 0.347 | 0.114 | 233 | weak inversion, saturated |
| ota | xm17 | pmos | 4.950 | 0.404 | 0.347 | 0.112 | 234 | weak inversion, saturated |
| ota | xm18 | pmos | 4.950 | 0.404 | 0.347 | 0.112 | 234 | weak inversion, saturated |
| ota | xmsn | pmos | 2.003 | 0.436 | 0.457 | 0.142 | 316 | moderate inversion, saturated |
| ota | xms2 | nmos | 2.003 | 0.301 | 0.301 | 0.114 | 187 | weak inversion, saturated |
| ota | xms1 | nmos | 2.003 | 0.442 | 0.442 | 0.131 | 310 | weak inversion, saturated |
| ota | xms3 | pmos | 2.164 | 0.403 | 0.403 | 0.126 | 277 | moderate inversion, saturated |
| ota | xms4 | pmos | 2.164 | 0.406 | 0.406 | 0.113 | 293 | weak inversion, saturated |
| ota | xmsp | nmos | 2.164 | 0.283 | 0.391 | 0.130 | 261 | moderate inversion, saturated |
| ota | xmn1 | nmos | 22.865 | 0.448 | 0.447 | 0.132 | 314 | weak inversion, saturated |
| ota | xmp1 | pmos | 23.668 | 0.405 | 0.753 | 0.127 | 626 | moderate inversion, saturated |
| ota | xmn2 | nmos | 22.865 | 0.448 | 0.447 | 0.132 | 314 | weak inversion, saturated |
| ota | xmp2 | pmos | 23.668 | 0.405 | 0.753 | 0.127 | 626 | moderate inversion, saturated |
| cmfb | xmtc | pmos | 3.999 | 0.436 | 0.435 | 0.142 | 293 | moderate inversion, saturated |
| cmfb | xm27 | pmos | 1.908 | 0.315 | 0.282 | 0.108 | 174 | weak inversion, saturated |
| cmfb | xm28 | pmos | 2.091 | 0.319 | 0.270 | 0.108 | 162 | weak inversion, saturated |
| cmfb | xm29 | nmos | 1.908 | 0.483 | 0.483 | 0.243 | 240 | strong inversion, saturated |
| cmfb | xm30 | nmos | 2.091 | 0.496 | 0.496 | 0.251 | 245 | strong inversion, saturated |
| cmfb | xm32 | nmos | 2.005 | 0.483 | 0.822 | 0.243 | 579 | strong inversion, saturated |
| cmfb | xm31 | pmos | 2.005 | 0.378 | 0.378 | 0.119 | 260 | moderate inversion, saturated |
| bias | xmb | pmos | 1.000 | 0.436 | 0.436 | 0.142 | 294 | moderate inversion, saturated |
| bias | xmb1 | pmos | 7.119 | 0.436 | 0.787 | 0.142 | 646 | moderate inversion, saturated |
| bias | xmb2 | nmos | 7.119 | 0.283 | 0.283 | 0.130 | 153 | moderate inversion, saturated |
| bias | xmb4 | pmos | 8.586 | 0.450 | 0.450 | 0.148 | 301 | moderate inversion, saturated |
| bias | xmb3 | nmos | 8.587 | 0.283 | 0.665 | 0.130 | 535 | moderate inversion, saturated |
