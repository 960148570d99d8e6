# Operating point

The idle macro at gain 2, inputs shorted at 0.40 V, code 0, on the schematic at the tt corner. The table is written by `make oppoint`, which runs the oppoint bench of signoff/damtrim.toml (`signoff sim signoff/damtrim.toml oppoint --corner tt --schematic`) and copies its table here; it is not edited by hand. The margin is VDS less the model's VDSAT (PSP103 vdss); for PMOS devices the voltages are VSG and VSD.

| cell | device | kind | ids (uA) | vgs (V) | vds (V) | vdsat (V) | vds - vdsat (mV) | region |
|---|---|---|---|---|---|---|---|---|
| ota | xmt | pmos | 9.964 | 0.436 | 0.388 | 0.142 | 247 | moderate inversion, saturated |
| ota | xm1 | pmos | 4.982 | 0.396 | 0.472 | 0.125 | 347 | moderate inversion, saturated |
| ota | xm2 | pmos | 4.982 | 0.396 | 0.472 | 0.125 | 347 | moderate inversion, saturated |
| ota | xm3 | nmos | 4.982 | 0.339 | 0.339 | 0.154 | 186 | moderate inversion, saturated |
| ota | xm4 | nmos | 4.982 | 0.339 | 0.339 | 0.154 | 186 | moderate inversion, saturated |
| ota | xm5 | nmos | 9.503 | 0.339 | 0.239 | 0.154 | 85 | moderate inversion, saturated |
| ota | xm6 | nmos | 9.503 | 0.339 | 0.239 | 0.154 | 85 | moderate inversion, saturated |
| ota | xm7 | nmos | 9.503 | 0.246 | 0.244 | 0.119 | 125 | moderate inversion, saturated |
| ota | xm8 | nmos | 9.503 | 0.246 | 0.244 | 0.119 | 125 | moderate inversion, saturated |
| ota | xm9 | pmos | 2.072 | 0.436 | 0.174 | 0.142 | 32 | moderate inversion, saturated |
| ota | xm10 | pmos | 2.072 | 0.436 | 0.174 | 0.142 | 32 | moderate inversion, saturated |
| ota | xm11 | pmos | 7.431 | 0.412 | 0.174 | 0.129 | 46 | moderate inversion, saturated |
| ota | xm12 | pmos | 7.431 | 0.412 | 0.174 | 0.129 | 46 | moderate inversion, saturated |
| ota | xm13 | pmos | 9.503 | 0.444 | 0.210 | 0.130 | 81 | moderate inversion, saturated |
| ota | xm14 | pmos | 9.503 | 0.444 | 0.210 | 0.130 | 81 | moderate inversion, saturated |
| ota | xm15 | nmos | 3.940 | 0.319 | 0.332 | 0.114 | 218 | weak inversion, saturated |
| ota | xm16 | nmos | 3.940 | 0.319 | 0.332 | 0.114 | 218 | weak inversion, saturated |
| ota | xm17 | pmos | 5.563 | 0.405 | 0.332 | 0.113 | 219 | weak inversion, saturated |
| ota | xm18 | pmos | 5.563 | 0.405 | 0.332 | 0.113 | 219 | weak inversion, saturated |
| ota | xmsn | pmos | 1.994 | 0.436 | 0.397 | 0.142 | 255 | moderate inversion, saturated |
| ota | xms2 | nmos | 1.994 | 0.327 | 0.327 | 0.115 | 212 | weak inversion, saturated |
| ota | xms1 | nmos | 1.994 | 0.475 | 0.475 | 0.137 | 338 | moderate inversion, saturated |
| ota | xms3 | pmos | 2.181 | 0.386 | 0.386 | 0.121 | 265 | moderate inversion, saturated |
| ota | xms4 | pmos | 2.181 | 0.403 | 0.403 | 0.113 | 291 | weak inversion, saturated |
| ota | xmsp | nmos | 2.181 | 0.283 | 0.411 | 0.130 | 281 | moderate inversion, saturated |
| ota | xmn1 | nmos | 22.128 | 0.483 | 0.446 | 0.139 | 307 | moderate inversion, saturated |
| ota | xmp1 | pmos | 22.923 | 0.385 | 0.754 | 0.121 | 633 | moderate inversion, saturated |
| ota | xmn2 | nmos | 22.128 | 0.483 | 0.446 | 0.139 | 307 | moderate inversion, saturated |
| ota | xmp2 | pmos | 22.923 | 0.385 | 0.754 | 0.121 | 633 | moderate inversion, saturated |
| cmfb | xmtc | pmos | 3.999 | 0.436 | 0.435 | 0.142 | 293 | moderate inversion, saturated |
| cmfb | xm27 | pmos | 1.895 | 0.315 | 0.283 | 0.108 | 175 | weak inversion, saturated |
| cmfb | xm28 | pmos | 2.105 | 0.319 | 0.268 | 0.108 | 160 | weak inversion, saturated |
| cmfb | xm29 | nmos | 1.895 | 0.482 | 0.482 | 0.242 | 240 | strong inversion, saturated |
| cmfb | xm30 | nmos | 2.105 | 0.497 | 0.497 | 0.252 | 245 | strong inversion, saturated |
| cmfb | xm32 | nmos | 1.983 | 0.482 | 0.788 | 0.242 | 546 | strong inversion, saturated |
| cmfb | xm31 | pmos | 1.983 | 0.412 | 0.412 | 0.129 | 283 | moderate inversion, saturated |
| bias | xmb | pmos | 1.000 | 0.436 | 0.436 | 0.142 | 294 | moderate inversion, saturated |
| bias | xmb1 | pmos | 7.099 | 0.436 | 0.715 | 0.142 | 573 | moderate inversion, saturated |
| bias | xmb2 | nmos | 7.099 | 0.283 | 0.283 | 0.130 | 153 | moderate inversion, saturated |
| bias | xmb4 | pmos | 8.277 | 0.447 | 0.447 | 0.147 | 300 | moderate inversion, saturated |
| bias | xmb3 | nmos | 8.277 | 0.283 | 0.582 | 0.130 | 451 | moderate inversion, saturated |
