# saturated_ota: room for the stage-1 column at the crossings

The repair asked for about 25 mV of VDS - VDSAT on every ota transistor at every corner and crossing.
Each attempt below was judged by the oppoint bench (`signoff sim corners/crossings.toml oppoint --corner C
--schematic`) at tt, slow_cold, fast_hot and the eight crossings, on the schematic. Before the first attempt
the least margin was -28 mV (M7 and M8 at ff_wcs_1v08_100), as runs/crossings_before.md records.

| attempt | what was tried | least margin | where, device | why it fell short |
|---|---|---|---|---|
| 1 | M9 and M10 removed, so M11 and M12 (40/0.5 um, five copies of M31 at 8/0.5 um) carry each d node's 10 uA; M3 to M6 at twice the width | -28 mV | ff_wcs_1v08_100, M7 | M5's VDSAT fell from 0.189 to 0.165 V and the PMOS column lost M9's 0.167 V, but the cascode drops were not moved, so M7 and M13 kept their old share |
| 2 | M3 to M6 at four times the width (16/2 and 32/2 um), RN1 + RN2 cut from 100 to 76 um, RP1 + RP2 from 44 to 39.4 um, MP1 at 50/0.5 um with MS3 at 5/0.5 um, MN1 at 13/0.13 um with MS1 at 1.3/0.13 um | -4 mV | ff_wcs_1v08_100, M7 | the NMOS drop still sat 13 mV above the middle of M5 and M7's window, and the wcs resistors add another 13 mV |
| 3 | RN1 + RN2 at 70 um, RP1 + RP2 at 38 um, MN1 at 12/0.13 um with MS1 at 1.2/0.13 um | 11.0 mV | ff_wcs_1v32_100, M13 | the room itself is short, as below |

The best figure, 11.0 mV, stands as the row saturated_ota (at least 10 mV), and the target of about 25 mV
is listed in signoff/pending.

## Why about 11 mV is the most this arrangement gives

PSP's VDSAT does not fall below about 4.3 Ut in weak inversion: 0.14 V at 100 C and 0.095 V at -20 C, seen on
M7, M13 and MS2 in every run. When fast and hot, VSG(MP1) is 0.31 to 0.32 V and must hold M11 and M13, and
VGS(MN1) is 0.34 to 0.36 V and must hold M5 and M7. When slow and cold at 1.08 V, what is left between them,
vdd - VSG(MP1) - VGS(MN1), holds the floating pair. The sum VSG(MP1) + VGS(MN1) moves by about 0.30 V between
ss at -20 C and ff at 100 C (0.18 V of it is process alone, at 100 C). That leaves about 0.12 V of margin to
share among five devices and the resistor spread of the two cascode drops (about 7 %, or 13 mV and 8 mV),
so about 11 to 15 mV each at best.

Sizing does not widen the window. Output devices at l = 1 um (same W/L) lowered VSG(MP1) by 8 to 9 mV at both
ends; at l = 0.2 um they raised it by 16 mV when fast and hot but by 33 mV when slow and cold. MN1 and MS1 at
l = 0.3 um lowered VGS(MN1) by 137 mV at both ends, because the shortest lv NMOS has the highest threshold.
A higher output density raises the hot end more than the cold end (the weak-inversion slope follows T), but
it takes the same room from the floating pair. Reaching 25 mV needs a change of arrangement, for example
cascode bias that follows VGS(MN1) and VSG(MP1) rather than a resistor drop from a fixed 1 uA, or one device
fewer in a column.
