# Operating point

The idle macro at gain 2, inputs shorted at 0.40 V, code 0, on the schematic at the tt corner. The table is written by `make oppoint`, which runs the oppoint bench of signoff/damtrim.toml (`signoff sim signoff/damtrim.toml oppoint --corner tt --schematic`) and copies its table here; it is not edited by hand. The margin is VDS less the model's VDSAT (PSP103 vdss); for PMOS devices the voltages are VSG and VSD.

| cell | device | kind | ids (uA) | vgs (V) | vds (V) | vdsat (V) | vds - vdsat (mV) | region |
|---|---|---|---|---|---|---|---|---|
| ota | xmt | pmos | 9.964 | 0.436 | 0.388 | 0.142 | 247 | moderate inversion, saturated |
| ota | xm1 | pmos | 4.982 | 0.396 | 0.472 | 0.125 | 347 | moderate inversion, saturated |
| ota | xm2 | pmos | 4.982 | 0.396 | 0.472 | 0.125 | 347 | moderate inversion, saturated |
| ota | xm3 | nmos | 4.982 | 0.339 | 0.339 | 0.154 | 186 | moderate inversion, saturated |
| ota | xm4 | nmos | 4.982 | 0.339 | 0.339 | 0.154 | 186 | moderate inversion, saturated |
| ota | xm5 | nmos | 9.424 | 0.339 | 0.223 | 0.154 | 69 | moderate inversion, saturated |
| ota | xm6 | nmos | 9.424 | 0.339 | 0.223 | 0.154 | 69 | moderate inversion, saturated |
| ota | xm7 | nmos | 9.424 | 0.244 | 0.237 | 0.119 | 117 | moderate inversion, saturated |
| ota | xm8 | nmos | 9.424 | 0.244 | 0.237 | 0.119 | 117 | moderate inversion, saturated |
| ota | xm9 | pmos | 2.060 | 0.436 | 0.159 | 0.142 | 17 | moderate inversion, saturated |
| ota | xm10 | pmos | 2.060 | 0.436 | 0.159 | 0.142 | 17 | moderate inversion, saturated |
| ota | xm11 | pmos | 7.364 | 0.412 | 0.159 | 0.129 | 30 | moderate inversion, saturated |
| ota | xm12 | pmos | 7.364 | 0.412 | 0.159 | 0.129 | 30 | moderate inversion, saturated |
| ota | xm13 | pmos | 9.424 | 0.388 | 0.238 | 0.114 | 123 | weak inversion, saturated |
| ota | xm14 | pmos | 9.424 | 0.388 | 0.238 | 0.114 | 123 | weak inversion, saturated |
| ota | xm15 | nmos | 4.333 | 0.295 | 0.344 | 0.114 | 231 | weak inversion, saturated |
| ota | xm16 | nmos | 4.333 | 0.295 | 0.344 | 0.114 | 231 | weak inversion, saturated |
| ota | xm17 | pmos | 5.091 | 0.403 | 0.344 | 0.113 | 232 | weak inversion, saturated |
| ota | xm18 | pmos | 5.091 | 0.403 | 0.344 | 0.113 | 232 | weak inversion, saturated |
| ota | xmsn | pmos | 2.001 | 0.436 | 0.445 | 0.142 | 303 | moderate inversion, saturated |
| ota | xms2 | nmos | 2.001 | 0.302 | 0.302 | 0.114 | 188 | weak inversion, saturated |
| ota | xms1 | nmos | 2.001 | 0.453 | 0.453 | 0.133 | 320 | weak inversion, saturated |
| ota | xms3 | pmos | 2.171 | 0.395 | 0.395 | 0.123 | 271 | moderate inversion, saturated |
| ota | xms4 | pmos | 2.171 | 0.405 | 0.405 | 0.113 | 292 | weak inversion, saturated |
| ota | xmsp | nmos | 2.171 | 0.283 | 0.401 | 0.130 | 270 | moderate inversion, saturated |
| ota | xmn1 | nmos | 22.651 | 0.460 | 0.446 | 0.134 | 312 | moderate inversion, saturated |
| ota | xmp1 | pmos | 23.445 | 0.396 | 0.754 | 0.124 | 630 | moderate inversion, saturated |
| ota | xmn2 | nmos | 22.651 | 0.460 | 0.446 | 0.134 | 312 | moderate inversion, saturated |
| ota | xmp2 | pmos | 23.445 | 0.396 | 0.754 | 0.124 | 630 | moderate inversion, saturated |
| cmfb | xmtc | pmos | 3.999 | 0.436 | 0.435 | 0.142 | 293 | moderate inversion, saturated |
| cmfb | xm27 | pmos | 1.893 | 0.315 | 0.283 | 0.108 | 175 | weak inversion, saturated |
| cmfb | xm28 | pmos | 2.106 | 0.319 | 0.268 | 0.108 | 160 | weak inversion, saturated |
| cmfb | xm29 | nmos | 1.893 | 0.482 | 0.482 | 0.242 | 240 | strong inversion, saturated |
| cmfb | xm30 | nmos | 2.106 | 0.497 | 0.497 | 0.252 | 245 | strong inversion, saturated |
| cmfb | xm32 | nmos | 1.982 | 0.482 | 0.788 | 0.242 | 546 | strong inversion, saturated |
| cmfb | xm31 | pmos | 1.982 | 0.412 | 0.412 | 0.129 | 283 | moderate inversion, saturated |
| bias | xmb | pmos | 1.000 | 0.436 | 0.436 | 0.142 | 294 | moderate inversion, saturated |
| bias | xmb1 | pmos | 7.104 | 0.436 | 0.733 | 0.142 | 591 | moderate inversion, saturated |
| bias | xmb2 | nmos | 7.104 | 0.283 | 0.283 | 0.130 | 153 | moderate inversion, saturated |
| bias | xmb4 | pmos | 8.530 | 0.449 | 0.449 | 0.148 | 301 | moderate inversion, saturated |
| bias | xmb3 | nmos | 8.530 | 0.283 | 0.653 | 0.130 | 523 | moderate inversion, saturated |
