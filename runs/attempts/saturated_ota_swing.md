# saturated_ota_swing: room at the settled step levels

The target was VDS - VDSAT of at least 0 mV (better 10 mV) on every ota transistor with each output
at 0.45 V +- 0.2 V, where step2 settles, at every corner of corners/crossings.toml, while the idle margin
(row saturated_ota) stays at 10 mV or more. Every figure below is sat_margin_ota_swing_mv or
sat_margin_ota_mv from `signoff sim corners/crossings.toml oppoint --corner C --schematic`, so on the
schematic, and each attempt was run at all thirteen corners of that file. Before the first attempt the
least swing margin was -3.08 mV (M13 and M14 at ff_wcs_1v32_100) and -1.90 mV (the floating pair at
ss_bcs_1v08_m20), with an idle margin of 10.99 mV (M13, ff_wcs_1v32_100).

| attempt | what was tried | least swing margin | least idle margin | where, device | why it fell short |
|---|---|---|---|---|---|
| 1 | cascode drops re-centred for the swing states: RN1 + RN2 from 70 to 67 um, RP1 + RP2 from 38 to 37 um | -2.08 mV | 9.61 mV | swing at ss_bcs_1v08_m20 (M17, M18), also -0.98 mV at ff_wcs_1v32_100 (M13, M14); idle at ff_bcs_1v08_100 (M11, M12) | the drops only move room between M11 and M13 (or M5 and M7); the PMOS column is short by the resistor spread, and the floating pair is not touched |
| 2 | MN1 and MN2 as ten 0.3/0.5 um fingers (3/0.5 um) with MS1 at 0.3/0.5 um, MP1 and MP2 at 40/0.5 um with MS3 at 4/0.5 um, RN1 + RN2 at 66 um | 2.88 mV | 7.83 mV | swing at ff_wcs_1v32_100 (M13, M14); idle at ss_bcs_1v08_m20 (MSP) and 8.73 mV at ff_bcs_1v08_100 (M5, M6) | the denser MS3 lowers vbp2, which is MSP's drain, and the lower RN takes M5 under 10 mV at bcs |
| 3 | as 2, with MP1 and MP2 at 36/0.5 um (MS3 3.6/0.5 um), M17 and M18 at 75/0.3 um (ng = 15) with MS4 at 30/0.3 um (ng = 6), RN1 + RN2 at 67 um | 4.23 mV | 10.09 mV | swing at ff_wcs_1v08_100 (M7, M8 at the low output); idle at ff_bcs_1v08_100 (M5, M6) | meets the target of 0 mV, not the 10 mV, as below |

Attempt 3 is kept. It changes sizes only, with no new device or bias branch, so the architecture is
unchanged. The layout script's size table and placements follow, `make gds` passes and `signoff extract
signoff/damtrim_ota.toml ota` matches. `signoff run signoff/damtrim_ota.toml` passes DRC, LVS and the
layout_via fault, and the cc_tenth patch was regenerated against the new schematic.

## Figures of attempt 3

| corner | sat_margin_ota_mv | sat_margin_ota_swing_mv | least at the swing levels |
|---|---|---|---|
| tt | 30.34 | 30.26 | M11, M12 |
| slow_cold | 13.89 | 11.98 | M15, M17 |
| fast_hot | 10.79 | 9.29 | MN1, MN2 |
| ff_wcs_1v08_100 | 12.89 | 4.23 | M7, M8 |
| ss_1v32_m20 | 39.67 | 39.61 | M11, M12 |
| ff_1v08_100 | 12.89 | 12.86 | M3, M4 |
| ss_1v08_100 | 13.71 | 13.59 | M11, M12 |
| ff_1v32_m20 | 44.13 | 44.06 | M11, M12 |
| ss_bcs_1v08_m20 | 13.77 | 8.16 | M17, M18 |
| ss_bcs_1v32_m20 | 33.35 | 33.29 | M11, M12 |
| ff_wcs_1v32_100 | 13.40 | 9.42 | M13, M14 |
| ff_bcs_1v08_100 | 10.09 | 9.56 | M5, M6 |
| ss_wcs_1v32_m20 | 45.94 | 45.88 | M11, M12 |

The rows of the driver, from `signoff sim signoff/damtrim.toml BENCH --corner C --schematic` with
attempt 3:

| figure | tt | slow_cold | fast_hot | ff_wcs_1v08_100 |
|---|---|---|---|---|
| ol dc_gain_db | 80.73 | 83.35 | 74.96 | 76.35 |
| lg_dm pm_deg | 71.51 | 72.46 | 70.50 | 73.31 |
| lg_cm pm_deg | 79.57 | 83.10 | 75.30 | 83.12 |
| step2 settle_ns | 194.9 | 208.7 | 190.3 | 250.3 |
| op ocm_err_mv | -3.62 | -2.23 | -4.16 | 5.51 |
| op d1_v | 0.431 | 0.493 | 0.360 | 0.345 |
| op idd_ua | 102.5 | 85.6 | 118.7 | 110.3 |

psrr_1k was 66.96 dB on the worst of 30 samples at tt, from
`signoff sim signoff/damtrim.toml psrr --corner tt --schematic`. offset_trimmed was at most 0.18 mV over the 30 samples at tt,
with an untrimmed sigma of 2.75 mV and a mean LSB of 0.369 mV, from
`signoff sim signoff/damtrim.toml trim --corner tt --schematic`.

ol_phase_at_ugf_deg at fast_hot fell from 61.4 to 50.7 deg. It is no row, and pm_diff, which the
loop at gain 2 sets, stays above 70 deg.

## Why about 4 mV is the most this arrangement gives

The shift at the settled levels starts in MN1. With outn at 0.25 V its VDS falls by 0.2 V, and DIBL asks
for about 18 mV more VGS at the same current. d1 rises with it, VGS(M15) falls, and because M15 and
M17 share the fixed current of the stage-1 column, M17 carries more and takes VSG from MP1. gp1 then
rises by about the same amount. In weak inversion the translinear loops give:

| device | loss at the settled level |
|---|---|
| M13 (outn low) | n Ut ln(I17' / I17) |
| M7 (outn high) | n Ut ln(I15' / I15) |
| floating pair | n Ut ln(I15 I17 / (I15' I17')) |

Longer output devices do not remove the shift. MP1 at l = 1 um moved gp1 by the same 15 mV, because
its share is a current change and not its own DIBL. MN1 keeps about 12 mV of DIBL per 0.2 V even at
l = 0.5 um.

What attempt 3 gains comes from MN1's geometry. A lv NMOS finger of 0.3/0.5 um needs the same VGS as a
1.2/0.13 um finger at the same current when fast and hot (about 0.36 V), and about 30 mV less when slow
and cold. That room went to a denser MP1, which raises VSG(MP1) at fast and hot corners, where M11 and
M13 need it, by more than at slow and cold ones. The denser MS3 lowered vbp2 and with it MSP's drain.
M17 and MS4 were therefore widened by the same factor, which keeps the loop's ratio and raises vbp2.

The limit is now shared by three columns at once. The NMOS column (M5 and M7 at ff_wcs_1v08_100 and
ff_bcs_1v08_100) and the PMOS column (M11 and M13 at ff_bcs_1v08_100 and ff_wcs_1v32_100) each have
about 45 mV above the two VDSAT floors when fast and hot. The rppd spread of the cascode drop moves
11 mV (NMOS) and 7 mV (PMOS) of it from one device to the other, and the class-AB shift takes another
11 to 15 mV from the cascode alone. The floating pair at ss_bcs_1v08_m20 keeps 8 mV, so a still denser
MP1 would move the shortage there. MN1's own VDSAT grew to 0.24 V at the low output when fast and hot,
leaving it 9 mV at fast_hot, so its fingers cannot be made denser either. Ten millivolts at the swing
levels needs a cascode bias free of the resistor spread. One example is a drop that follows VGS(MN1)
and VSG(MP1) rather than 7 Ib through rppd, which is a new bias branch and needs a design review.
