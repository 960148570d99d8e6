# Operating point

The idle macro at gain 2, inputs shorted at 0.40 V, code 0, on the schematic at the tt corner. The table is written by `make oppoint`, which runs the oppoint bench of signoff/damtrim.toml (`signoff sim signoff/damtrim.toml oppoint --corner tt --schematic`) and copies its table here; it is not edited by hand. The margin is VDS less the model's VDSAT (PSP103 vdss); for PMOS devices the voltages are VSG and VSD.

| cell | device | kind | ids (uA) | vgs (V) | vds (V) | vdsat (V) | vds - vdsat (mV) | region |
|---|---|---|---|---|---|---|---|---|
| ota | xmt | pmos | 9.965 | 0.436 | 0.389 | 0.142 | 247 | moderate inversion, saturated |
| ota | xm1 | pmos | 4.982 | 0.396 | 0.562 | 0.125 | 436 | moderate inversion, saturated |
| ota | xm2 | pmos | 4.982 | 0.396 | 0.562 | 0.125 | 436 | moderate inversion, saturated |
| ota | xm3 | nmos | 4.982 | 0.250 | 0.250 | 0.123 | 127 | moderate inversion, saturated |
| ota | xm4 | nmos | 4.982 | 0.250 | 0.250 | 0.123 | 127 | moderate inversion, saturated |
| ota | xm5 | nmos | 9.375 | 0.250 | 0.170 | 0.123 | 47 | moderate inversion, saturated |
| ota | xm6 | nmos | 9.375 | 0.250 | 0.170 | 0.123 | 47 | moderate inversion, saturated |
| ota | xm7 | nmos | 9.375 | 0.237 | 0.261 | 0.119 | 142 | moderate inversion, saturated |
| ota | xm8 | nmos | 9.375 | 0.237 | 0.261 | 0.119 | 142 | moderate inversion, saturated |
| ota | xm11 | pmos | 9.375 | 0.378 | 0.149 | 0.118 | 30 | moderate inversion, saturated |
| ota | xm12 | pmos | 9.375 | 0.378 | 0.149 | 0.118 | 30 | moderate inversion, saturated |
| ota | xm13 | pmos | 9.375 | 0.386 | 0.272 | 0.114 | 158 | weak inversion, saturated |
| ota | xm14 | pmos | 9.375 | 0.386 | 0.272 | 0.114 | 158 | weak inversion, saturated |
| ota | xm15 | nmos | 4.224 | 0.291 | 0.348 | 0.114 | 234 | weak inversion, saturated |
| ota | xm16 | nmos | 4.224 | 0.291 | 0.348 | 0.114 | 234 | weak inversion, saturated |
| ota | xm17 | pmos | 5.151 | 0.393 | 0.348 | 0.111 | 237 | weak inversion, saturated |
| ota | xm18 | pmos | 5.151 | 0.393 | 0.348 | 0.111 | 237 | weak inversion, saturated |
| ota | xmsn | pmos | 2.005 | 0.436 | 0.477 | 0.142 | 336 | moderate inversion, saturated |
| ota | xms2 | nmos | 2.005 | 0.299 | 0.299 | 0.114 | 185 | weak inversion, saturated |
| ota | xms1 | nmos | 2.005 | 0.423 | 0.423 | 0.173 | 251 | moderate inversion, saturated |
| ota | xms3 | pmos | 2.159 | 0.420 | 0.420 | 0.132 | 287 | moderate inversion, saturated |
| ota | xms4 | pmos | 2.159 | 0.394 | 0.394 | 0.111 | 283 | weak inversion, saturated |
| ota | xmsp | nmos | 2.159 | 0.283 | 0.386 | 0.130 | 256 | moderate inversion, saturated |
| ota | xmn1 | nmos | 22.170 | 0.431 | 0.446 | 0.177 | 269 | strong inversion, saturated |
| ota | xmp1 | pmos | 22.968 | 0.421 | 0.754 | 0.133 | 621 | moderate inversion, saturated |
| ota | xmn2 | nmos | 22.170 | 0.431 | 0.446 | 0.177 | 269 | strong inversion, saturated |
| ota | xmp2 | pmos | 22.968 | 0.421 | 0.754 | 0.133 | 621 | moderate inversion, saturated |
| cmfb | xmtc | pmos | 3.999 | 0.436 | 0.435 | 0.142 | 293 | moderate inversion, saturated |
| cmfb | xm27 | pmos | 1.900 | 0.315 | 0.283 | 0.108 | 175 | weak inversion, saturated |
| cmfb | xm28 | pmos | 2.099 | 0.319 | 0.269 | 0.108 | 161 | weak inversion, saturated |
| cmfb | xm29 | nmos | 1.900 | 0.483 | 0.483 | 0.243 | 240 | strong inversion, saturated |
| cmfb | xm30 | nmos | 2.099 | 0.496 | 0.496 | 0.252 | 245 | strong inversion, saturated |
| cmfb | xm32 | nmos | 1.997 | 0.483 | 0.822 | 0.243 | 579 | strong inversion, saturated |
| cmfb | xm31 | pmos | 1.997 | 0.378 | 0.378 | 0.118 | 260 | moderate inversion, saturated |
| bias | xmb | pmos | 1.000 | 0.436 | 0.436 | 0.142 | 294 | moderate inversion, saturated |
| bias | xmb1 | pmos | 7.120 | 0.436 | 0.793 | 0.142 | 651 | moderate inversion, saturated |
| bias | xmb2 | nmos | 7.120 | 0.283 | 0.283 | 0.130 | 153 | moderate inversion, saturated |
| bias | xmb4 | pmos | 8.588 | 0.450 | 0.450 | 0.148 | 301 | moderate inversion, saturated |
| bias | xmb3 | nmos | 8.588 | 0.283 | 0.665 | 0.130 | 535 | moderate inversion, saturated |
