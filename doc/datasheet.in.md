<!-- doc/datasheet.md is written from doc/datasheet.in.md by `make datasheet`, which fills every field in double braces from the runs it names; edit doc/datasheet.in.md -->
# damtrim datasheet

damtrim is a fully differential ADC driver for IHP SG13G2, built as a hard macro from sg13_lv
devices. It applies a closed-loop gain of 2, set by rppd resistors, and drives a SAR sampling
capacitor of 2 pF per side from 1.08 to 1.32 V and -20 to 100 C, with the outputs at 0.45 V. The
amplifier is a two-stage class-AB OTA whose common-source outputs are biased by a Monticelli
translinear loop. A common-mode loop holds the outputs at vocm, a bias generator runs from a 1 uA
reference, and a 6-bit sign-magnitude current DAC trims the input offset, searched by the Python
procedure damtrim.trim at test.

## Block diagram

```
  inp ──Rin──► ip ─┐               ┌─► outn ──┬── 2 pF
                   ├──── ota ──────┤          │
  inn ──Rin──► in ─┘  d1  d2  cmg  └─► outp ──┼── 2 pF
                      ▲   ▲    ▲              │
          t5..t0 ─► trimdac    cmo ◄── cmfb ◄─┘  (outp, outn, vocm)
                    ▲  unit = gm1 dv, from a replica of M1, M2 and MT
                    └─ dv = Ib R (rppd)
             ib, pd ─► bias ─► vbp vcp vgn vcn, pdb to every cell
  feedback (fbnet): Rf from outn to ip, Rf from outp to in
```

(outp - outn) = +2 (inp - inn). Rin is one rppd unit of 1 by 75 um (about 20 kohm) and Rf two in
series, each unit drawn as two halves of 37.5 um in series.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| inp, inn | analog input | common mode 0.40 V, differential peak up to half the output swing | signal input, through Rin |
| outp, outn | analog output | vocm plus or minus half the output swing | differential output, for 2 pF per side and the feedback network |
| vocm | analog input | 0.45 V | output common-mode reference; drives a gate only |
| ib | bias | 1 uA out of the pin | reference current, drawn out of the pin by an external source. ib follows vdd, so capacitance from the ib line to vss couples supply ripple into the reference and lowers the supply rejection at large trim codes, and lengthens the wake from power-down at those codes. |
| t5 | digital input | vss or vdd | trim sign; 1 steers the DAC to d1 and lowers (outp - outn) |
| t4..t0 | digital input | vss or vdd | trim magnitude, t0 the LSB |
| pd | digital input | vss or vdd | power-down, 1 = off |
| vdd | supply | 1.08 to 1.32 V | supply |
| vss | ground | 0 V | ground, and the substrate under the resistors |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 100 | C |
| reference current out of ib | | 1 | | uA |
| vocm | | 0.45 | | V |
| input common mode | see the table below | 0.40 | | V |
| load on each output | | 2 | | pF |

## Electrical characteristics

The figures come from the runs named in the last column, listed under Runs. Min and max are over
the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V, 100 C) and
ff_wcs_1v08_100 (ff, 1.08 V, 100 C, resistors and capacitors at wcs), and typ is tt, unless the
condition names mismatch samples, which are 30 fixed-seed samples at tt or at each corner the
condition names (60 for the budget). Every
cell is simulated as extracted from its layout (capacitance only), with the top's wiring on the nets
between the cells as loads taken from the extracted macro, which the netlist column calls extracted
cells.

| parameter | condition | min | typ | max | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | loop closed at DC through 1 TH, loads as in use | {{ci ol dc_gain_db min .1f}} | {{ci ol dc_gain_db tt .1f}} | {{ci ol dc_gain_db max .1f}} | dB | extracted cells | ci ol |
| unity-gain frequency | open loop | {{ci ol ugf_mhz min}} | {{ci ol ugf_mhz tt}} | {{ci ol ugf_mhz max}} | MHz | extracted cells | ci ol |
| loop crossover | gain 2, 2 pF per side | {{ci lg_dm fc_mhz min}} | {{ci lg_dm fc_mhz tt}} | {{ci lg_dm fc_mhz max}} | MHz | extracted cells | ci lg_dm |
| phase margin, differential loop | gain 2, 2 pF per side | {{ci lg_dm pm_deg min .1f}} | {{ci lg_dm pm_deg tt .1f}} | {{ci lg_dm pm_deg max .1f}} | deg | extracted cells | ci lg_dm |
| phase margin, common-mode loop | | {{ci lg_cm pm_deg min .1f}} | {{ci lg_cm pm_deg tt .1f}} | {{ci lg_cm pm_deg max .1f}} | deg | extracted cells | ci lg_cm |
| closed-loop gain | settled step over input step | {{ci step2 gain min .4f}} | {{ci step2 gain tt .4f}} | {{ci step2 gain max .4f}} | V/V | extracted cells | ci step2 |
| -3 dB bandwidth | gain 2, 2 pF per side | {{ci model bw_transistors_mhz min}} | {{ci model bw_transistors_mhz tt}} | {{ci model bw_transistors_mhz max}} | MHz | extracted cells | ci model |
| settling to 1 % | 200 mV input step | {{ci step2 settle_ns min .0f}} | {{ci step2 settle_ns tt .0f}} | {{ci step2 settle_ns max .0f}} | ns | extracted cells | ci step2 |
| slew rate, 20 to 80 % | 400 mV input step | {{ci model slope_transistors_vus min}} | {{ci model slope_transistors_vus tt}} | {{ci model slope_transistors_vus max}} | V/us | extracted cells | ci model |
| output common mode less vocm | worst of codes 0, +31 and -31 | {{ci op ocm_err_mv min .1f}} | {{ci op ocm_err_mv tt .1f}} | {{ci op ocm_err_mv max .1f}} | mV | extracted cells | ci op |
| supply current | idle, from a transient | {{ci op idd_ua min .1f}} | {{ci op idd_ua tt .1f}} | {{ci op idd_ua max .1f}} | uA | extracted cells | ci op |
| power-up time | later of a 10 us and a 100 ns ramp, to 10 mV of the operating point with the common mode within 15 mV of vocm | {{ci startup t_up_us min .2f}} | {{ci startup t_up_us tt .2f}} | {{ci startup t_up_us max .2f}} | us | extracted cells | ci startup |
| PSRR at 1 kHz | worse of codes +31 and -31, 30 samples at each of tt, slow_cold and fast_hot, ideal 1 uA source on ib | {{ci psrr psrr_1k_db min .1f}} | {{ci psrr psrr_1k_db median:tt .1f}} | | dB | extracted cells | ci psrr |
| PSRR at 1 MHz | the same, ideal 1 uA source on ib | {{ci psrr psrr_1m_db min .1f}} | {{ci psrr psrr_1m_db median:tt .1f}} | | dB | extracted cells | ci psrr |
| CMRR at 1 kHz | 30 samples, fbnet and every other cell drawn, resistor mismatch included | {{ds cmrr cmrr_1k_db min .1f}} | {{ds cmrr cmrr_1k_db median .1f}} | | dB | extracted cells | ds cmrr |
| CMRR at 1 kHz, on the schematics | 30 samples, every cell from its schematic | {{sch cmrr cmrr_1k_db min .1f}} | {{sch cmrr cmrr_1k_db median .1f}} | | dB | schematic | sch cmrr |
| input offset, untrimmed | sigma of 30 samples at tt | | {{ci trim offset_untrimmed_mv sigma:tt_temp_27}} | | mV | extracted cells | ci trim |
| input offset, trimmed at 27 C | worst of 30 samples at the process and supply of each of tt, slow_cold and fast_hot | | | {{ci trim offset_trimmed_mv max}} | mV | extracted cells | ci trim |
| input offset at -20 C, magnitude | 27 C code kept, samples at tt, slow_cold and fast_hot | | | {{ci trim offset_m20_mv maxabs}} | mV | extracted cells | ci trim |
| input offset at 100 C, magnitude | 27 C code kept, samples at tt, slow_cold and fast_hot | | | {{ci trim offset_100_mv maxabs}} | mV | extracted cells | ci trim |
| trim step, at the input | 27 C, 30 samples at the process and supply of each of tt, slow_cold and fast_hot | {{ci trim lsb_mv min}} | {{ci trim lsb_mv median:tt_temp_27}} | {{ci trim lsb_mv max}} | mV | extracted cells | ci trim |
| trim step at -20 C against 27 C | the same samples, 27 C code kept | {{ci trim step_m20_pct min .2f}} | {{ci trim step_m20_pct median:tt_temp_27 .2f}} | {{ci trim step_m20_pct max .2f}} | % | extracted cells | ci trim |
| trim step at 100 C against 27 C | the same | {{ci trim step_100_pct min .2f}} | {{ci trim step_100_pct median:tt_temp_27 .2f}} | {{ci trim step_100_pct max .2f}} | % | extracted cells | ci trim |
| THD at 1 kHz | 400 mV differential peak at the output | | {{ci thd thd_dbc tt .0f}} | | dBc | extracted cells | ci thd |
| input noise density at 1 kHz | estimated from .noise | {{ds noise in_noise_1k_nv min .0f}} | {{ds noise in_noise_1k_nv tt .0f}} | {{ds noise in_noise_1k_nv max .0f}} | nV/rtHz | extracted cells | ds noise |
| input noise density at 100 kHz | estimated from .noise | {{ds noise in_noise_100k_nv min .0f}} | {{ds noise in_noise_100k_nv tt .0f}} | {{ds noise in_noise_100k_nv max .0f}} | nV/rtHz | extracted cells | ds noise |
| output noise, integrated | differential, 1 Hz to 100 MHz | {{ds noise out_noise_uv min .0f}} | {{ds noise out_noise_uv tt .0f}} | {{ds noise out_noise_uv max .0f}} | uV rms | extracted cells | ds noise |
| input common mode, high end | gain within 1 %, output common mode within 15 mV | {{ds range icmr_high_v min .2f}} | {{ds range icmr_high_v tt .2f}} | {{ds range icmr_high_v max .2f}} | V | extracted cells | ds range |
| input common mode, low end | the same | | {{ds range icmr_low_v tt .2f}} | {{ds range icmr_low_v max .2f}} | V | extracted cells | ds range |
| output swing | differential peak, incremental gain within 1 % | {{ds range out_swing_vpk min .2f}} | {{ds range out_swing_vpk tt .2f}} | {{ds range out_swing_vpk max .2f}} | V | extracted cells | ds range |
| input resistance | differential, at the pins | {{ds range rin_diff_kohm min .1f}} | {{ds range rin_diff_kohm tt .1f}} | {{ds range rin_diff_kohm max .1f}} | kohm | extracted cells | ds range |
| ota core area | as drawn | | {{report damtrim_ota ota.area_um2 value .0f}} | | um2 | layout | report damtrim_ota |
| macro area | as drawn, every cell and the wiring between them | | {{report damtrim_macro damtrim.area_um2 value .0f}} | | um2 | layout | report damtrim_macro |

The input common mode holds down to vss at every corner, where the low end is the start of the
sweep. The high end is where the output common mode leaves its 15 mV band, as the tail source of
the PMOS pair runs out of headroom, which happens first at slow_cold.

Flicker noise dominates below about 100 kHz. The kit's rppd makes thermal noise in .noise: one unit alone reads
{{ds noise rppd_noise_over_4ktr tt .3f}} times 4kTR at tt, and the six resistors of fbnet give
{{ds noise fbnet_share_100k_pct tt .0f}} % of the output noise power at 100 kHz there. ngspice has no
noise in transient, so every noise figure here is an estimate from .noise.

The integrated output noise is the output density, which the closed loop has already rolled off,
summed over the whole sweep of the noise bench. A sampling SAR folds every frequency on its input
into its samples, so no noise bandwidth is applied.

## Supply rejection

The supply rejection depends on the trim code. The table gives it at 1 kHz at codes 0, +31 and
-31, each the least of the 30 mismatch samples at one corner, and the least over the three corners,
with an ideal 1 uA source on ib (ci psrr, extracted cells). The bench drives the code pins from the vdd
node, as logic on the same supply drives them.

| code | least over the corners | tt | slow_cold | fast_hot | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| 0 | {{ci psrr psrr_1k_code0_db min .1f}} | {{ci psrr psrr_1k_code0_db min:tt .1f}} | {{ci psrr psrr_1k_code0_db min:slow_cold .1f}} | {{ci psrr psrr_1k_code0_db min:fast_hot .1f}} | dB | extracted cells | ci psrr |
| +31 | {{ci psrr psrr_1k_p31_db min .1f}} | {{ci psrr psrr_1k_p31_db min:tt .1f}} | {{ci psrr psrr_1k_p31_db min:slow_cold .1f}} | {{ci psrr psrr_1k_p31_db min:fast_hot .1f}} | dB | extracted cells | ci psrr |
| -31 | {{ci psrr psrr_1k_m31_db min .1f}} | {{ci psrr psrr_1k_m31_db min:tt .1f}} | {{ci psrr psrr_1k_m31_db min:slow_cold .1f}} | {{ci psrr psrr_1k_m31_db min:fast_hot .1f}} | dB | extracted cells | ci psrr |

At full scale the trim DAC sets the rejection, and code 0 lies far above it. The DAC's error is
linear in the code, so codes +31 and -31 bound every code, and the PSRR rows above give the worse
of the two.

The DAC's full-scale current moves with vdd by {{ci psrr dac_supply_na_v min .0f}} to
{{ci psrr dac_supply_na_v max .0f}} nA/V over the corners and samples, because the replica's tail,
like MT, is not cascoded. Stage 1's transconductance moves alike, and only the difference reaches
the output. Expressed as a current, that difference is at most {{ci psrr dac_net_na_v max .1f}} nA/V
(row dac_supply_net, at most 30 nA/V). It is the output ripple that the code adds to code 0's at
1 kHz, over the code's output shift at dc, times the full-scale current, from the same psrr runs. A
DAC current held still against vdd would make the rejection worse, not better: with an ideal source
in place of the replica's tail, slow_cold read 56.8 dB, because stage 1's transconductance moves by
about 15 % a volt there (a scratch run on the schematic, recorded in the design notes).

## Offset and trim

With the inputs shorted at 0.40 V at 27 C, damtrim.trim reads (outp - outn) at magnitude 0 to
choose t5, searches t4..t0 on the output's sign, then measures the found code and the next one
across the sign change and keeps the smaller output. The DAC's range, 31 steps, covers
{{ci trim offset_untrimmed_mv maxabs .2f}} mV, the largest untrimmed offset of the 30 samples, with
room to spare.

The untrimmed offset comes mostly from the current-mode devices of stage 1 and not from the input
pair, whose devices are large. Its budget by device pair comes from a regression of each sample's
offset on the threshold differences of every matched pair (and on the resistor ratios), over 60
samples. The fit explains {{file build/datasheet/offset_budget.txt fit_r2 value .4f}} of the variance
with a sigma of {{file build/datasheet/offset_budget.txt offset_sigma_mv value}} mV, and the rest
(threshold-independent mismatch and the residual) is listed as remainder.

| pair | devices | share of the variance (%) | sigma (mV) |
|---|---|---|---|
| M3, M4 | NMOS diode loads of the input pair | {{file build/datasheet/offset_budget.txt share_m3_m4_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m3_m4_mv value .2g}} |
| M5, M6 | NMOS mirrors with a gain of 2 | {{file build/datasheet/offset_budget.txt share_m5_m6_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m5_m6_mv value .2g}} |
| M11, M12 | PMOS sources feeding d1 and d2 | {{file build/datasheet/offset_budget.txt share_m11_m12_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m11_m12_mv value .2g}} |
| M1, M2 | PMOS input pair | {{file build/datasheet/offset_budget.txt share_m1_m2_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m1_m2_mv value .2g}} |
| M7, M8 | NMOS cascodes at d1 and d2 | {{file build/datasheet/offset_budget.txt share_m7_m8_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m7_m8_mv value .2g}} |
| M13, M14 | PMOS cascodes at d1 and d2 | {{file build/datasheet/offset_budget.txt share_m13_m14_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m13_m14_mv value .2g}} |
| M15, M16 | NMOS halves of the floating pairs | {{file build/datasheet/offset_budget.txt share_m15_m16_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m15_m16_mv value .2g}} |
| M17, M18 | PMOS halves of the floating pairs | {{file build/datasheet/offset_budget.txt share_m17_m18_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m17_m18_mv value .2g}} |
| MN1, MN2 | NMOS outputs | {{file build/datasheet/offset_budget.txt share_mn1_mn2_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_mn1_mn2_mv value .2g}} |
| MP1, MP2 | PMOS outputs | {{file build/datasheet/offset_budget.txt share_mp1_mp2_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_mp1_mp2_mv value .2g}} |
| M27, M28 | error amplifier's input pair (cmfb) | {{file build/datasheet/offset_budget.txt share_m27_m28_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m27_m28_mv value .2g}} |
| M29, M30 | error amplifier's loads (cmfb) | {{file build/datasheet/offset_budget.txt share_m29_m30_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_m29_m30_mv value .2g}} |
| Rin1, Rin2 | input resistors | {{file build/datasheet/offset_budget.txt share_rin1_rin2_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_rin1_rin2_mv value .2g}} |
| Rf1, Rf2 | feedback resistors | {{file build/datasheet/offset_budget.txt share_rf1_rf2_pct value .2g}} | {{file build/datasheet/offset_budget.txt sigma_rf1_rf2_mv value .2g}} |
| remainder | | {{file build/datasheet/offset_budget.txt remainder_pct value .2g}} | |

Each share is the variance of one fitted term over the offset's variance. Over 60 samples the terms
are not quite independent of each other, so the shares need not add to 100 % and the remainder can
come out negative. A share is also uncertain by several points, so the run shows that the three
current-mode pairs dominate rather than the exact split between them. The trim DAC is left out,
because its code-0 current cancels (below).

The DAC's unit current follows the transconductance of stage 1, so the step referred to the input
holds over temperature. A replica of the input pair and its tail (copies of M1, M2 and MT) is driven
by a fixed gate step dv, about 29 mV, which 1 uA copied from ib develops across 108 um of rppd and
1.5 um of rhigh. The replica's difference current feeds the DAC's unit diode, so a unit carries
gm1 dv over a fixed ratio of widths, and the correction at the input is that current over the
stage-1 transconductance 2 gm1. dv follows only the resistors' sheet resistance and tempco, and the
short rhigh piece cancels the rise that rppd and the pair's curvature give when hot. The replica
adds about 10 uA to the supply current.

Each binary group is switched on its units' gates, to za while its bit is 1 and to vss while it is
0, and the units' drains stay on the sum line that t5 steers to d1 or d2. An off unit still conducts
about 0.64 nA at zero gate voltage when fast and hot, 1.7 % of its current, so a twin of the 31 units
with its gate at vss is steered to the other d node. At magnitude 0 both signs then put the same
current on each side, and the outputs at codes +0 and -0 agree within
{{ci op split_zero_mv maxabs .2g}} mV at every corner (ci op, row split_zero, at most 0.02 mV). At
code k the leak only scales the step, by k times the off unit's share.

After the search at 27 C, the trim bench keeps the code and moves the same session to -20 C and
then to 100 C. At each temperature it measures the closed-loop gain, the trim step at the search's
sign referred to the input, and the offset that the kept code leaves. Every mismatch sample is
trimmed at 27 C with the process and supply of tt, slow_cold and fast_hot (ci trim, extracted
ota). The project rows hold the step at -20 C and 100 C within 3 % of its 27 C value, the step at
0.5 mV or less, and the range of 31 steps at 1.5 times the sample's own untrimmed offset or more.

| corner (process and supply, at 27 C) | step (mV) | step at -20 C (%) | step at 100 C (%) | least range over offset | worst trimmed offset (mV) | worst offset at -20 C or 100 C (mV) |
|---|---|---|---|---|---|---|
| tt | {{ci trim lsb_mv min:tt_temp_27}} to {{ci trim lsb_mv max:tt_temp_27}} | {{ci trim step_m20_pct min:tt_temp_27 .2f}} to {{ci trim step_m20_pct max:tt_temp_27 .2f}} | {{ci trim step_100_pct min:tt_temp_27 .2f}} to {{ci trim step_100_pct max:tt_temp_27 .2f}} | {{ci trim range_ratio min:tt_temp_27 .2f}} | {{ci trim offset_trimmed_mv max:tt_temp_27}} | {{ci trim offset_temp_mv max:tt_temp_27}} |
| slow_cold | {{ci trim lsb_mv min:slow_cold_temp_27}} to {{ci trim lsb_mv max:slow_cold_temp_27}} | {{ci trim step_m20_pct min:slow_cold_temp_27 .2f}} to {{ci trim step_m20_pct max:slow_cold_temp_27 .2f}} | {{ci trim step_100_pct min:slow_cold_temp_27 .2f}} to {{ci trim step_100_pct max:slow_cold_temp_27 .2f}} | {{ci trim range_ratio min:slow_cold_temp_27 .2f}} | {{ci trim offset_trimmed_mv max:slow_cold_temp_27}} | {{ci trim offset_temp_mv max:slow_cold_temp_27}} |
| fast_hot | {{ci trim lsb_mv min:fast_hot_temp_27}} to {{ci trim lsb_mv max:fast_hot_temp_27}} | {{ci trim step_m20_pct min:fast_hot_temp_27 .2f}} to {{ci trim step_m20_pct max:fast_hot_temp_27 .2f}} | {{ci trim step_100_pct min:fast_hot_temp_27 .2f}} to {{ci trim step_100_pct max:fast_hot_temp_27 .2f}} | {{ci trim range_ratio min:fast_hot_temp_27 .2f}} | {{ci trim offset_trimmed_mv max:fast_hot_temp_27}} | {{ci trim offset_temp_mv max:fast_hot_temp_27}} |

The step spreads over the corners because dv follows rppd's sheet resistance (wcs at slow_cold, bcs
at fast_hot), while the transconductance cancels. The untrimmed offset drifts on its own between
27 C and the ends of the range, and the 27 C residual can be up to half a step, so a part trimmed at
27 C does not promise 0.4 mV over temperature. The row offset_temp prints the worst offset at -20 C
or 100 C against an aim of 0.6 mV and gates nothing, because the specification holds the trimmed
offset at 27 C.

## Power-down

pd (a CMOS level on vdd, 1 = off) cuts every current from vdd. An inverter in bias makes pdb for
the other cells. In power-down ib is switched to vss, so the reference may keep drawing its 1 uA,
which then comes from vss. vbp and vcp are pulled to vdd and vgn and vcn to vss, so every unit source
is off. The floating pairs' stack lines vbn2 and vbp2 are clamped to vss and vdd by the same edge as
the gate pulls, d1 and d2 go to vss, gp1, gp2 and cmo to vdd, and the trim DAC's lines za and nb to
vss. The switches are minimum-length devices on bias and gate lines, never in a signal path, so with
pd low they add only junction capacitance and leakage (about 1.3 fF on each of d1, d2, gp1 and gp2
in the drawn ota). The outputs are not driven in power-down. fbnet and the common-mode detector
hold them near the inputs' levels, which is not a high-impedance state.

Waking is a start-up from the rails. ib alone would take over a microsecond to bring vbp down through
its gate load, so a kick in bias sinks vbp and vcp from pd falling until a copy of three units of
the reference diode on vbp outruns a weak pull-down. The trim DAC's line za, which holds the unit
diode and the units' gates, charges on the replica's difference current of about 2.6 uA, so a second
kick drives it from vdd once a comparator finds it 48 to 79 mV below nb, the replica's load line, and
ends when it comes within about 6 mV of nb (a scratch probe of the comparator on the schematic,
recorded in the design notes). The comparator's hysteresis keeps this kick off at rest, where za lies
from 39 mV below nb to 43 mV above it at every supply and temperature of the corners' processes and
passives (`make crossings`, extracted cells). Neither kick runs on a timer or draws current in
power-down. With pd low, their sensing
and the switches' leakage raise the supply current at tt from 112.5 to 115.2 uA (op before and after
power-down was added, extracted ota).

The pd bench holds 143 mV across the inputs, so the outputs step by 400 mV on waking, and draws ib
from an ideal 1 uA source throughout. It turns the driver off for 20 us and then for 205 us. The
supply current is the mean over the last microsecond of each off period, and the wake runs from pd
falling until the differential output stays within 1 % of its step from the operating point and the
common mode within 15 mV (ci pd, extracted cells).

| figure | condition | tt | slow_cold | fast_hot | ff_wcs_1v08_100 | unit |
|---|---|---|---|---|---|---|
| supply current, power-down | 20 us after entry | {{ci pd idd_off_short_na tt .1f}} | {{ci pd idd_off_short_na slow_cold .2f}} | {{ci pd idd_off_short_na fast_hot .0f}} | {{ci pd idd_off_short_na ff_wcs_1v08_100 .0f}} | nA |
| supply current, power-down | 205 us after entry | {{ci pd idd_off_long_na tt .1f}} | {{ci pd idd_off_long_na slow_cold .2f}} | {{ci pd idd_off_long_na fast_hot .0f}} | {{ci pd idd_off_long_na ff_wcs_1v08_100 .0f}} | nA |
| wake, code 0 | after 20 us off | {{ci pd wake_code0_short_us tt .2f}} | {{ci pd wake_code0_short_us slow_cold .2f}} | {{ci pd wake_code0_short_us fast_hot .2f}} | {{ci pd wake_code0_short_us ff_wcs_1v08_100 .2f}} | us |
| wake, code 0 | after 205 us off | {{ci pd wake_code0_long_us tt .2f}} | {{ci pd wake_code0_long_us slow_cold .2f}} | {{ci pd wake_code0_long_us fast_hot .2f}} | {{ci pd wake_code0_long_us ff_wcs_1v08_100 .2f}} | us |
| wake, code +31 | after 20 us off | {{ci pd wake_p31_short_us tt .2f}} | {{ci pd wake_p31_short_us slow_cold .2f}} | {{ci pd wake_p31_short_us fast_hot .2f}} | {{ci pd wake_p31_short_us ff_wcs_1v08_100 .2f}} | us |
| wake, code +31 | after 205 us off | {{ci pd wake_p31_long_us tt .2f}} | {{ci pd wake_p31_long_us slow_cold .2f}} | {{ci pd wake_p31_long_us fast_hot .2f}} | {{ci pd wake_p31_long_us ff_wcs_1v08_100 .2f}} | us |
| wake, code -31 | after 20 us off | {{ci pd wake_m31_short_us tt .2f}} | {{ci pd wake_m31_short_us slow_cold .2f}} | {{ci pd wake_m31_short_us fast_hot .2f}} | {{ci pd wake_m31_short_us ff_wcs_1v08_100 .2f}} | us |
| wake, code -31 | after 205 us off | {{ci pd wake_m31_long_us tt .2f}} | {{ci pd wake_m31_long_us slow_cold .2f}} | {{ci pd wake_m31_long_us fast_hot .2f}} | {{ci pd wake_m31_long_us ff_wcs_1v08_100 .2f}} | us |

The rows pd_current (at most 100 nA at tt) and pd_wake (at most 1 us at every corner and code) hold
these figures. The power-down current is the leakage of the off devices, which grows steeply with
temperature, so it is held at tt and only printed at the hot corners.

To use power-down around a sample:

1. Keep ib flowing whenever pd is low, because the bias and its wake kick take their levels from
   it. In power-down ib may keep running.
2. Lower pd before the end of the SAR's tracking phase by at least the slowest wake above,
   {{ci pd wake_us max .2f}} us with an ideal source on ib, so the outputs are within 1 % of a 400 mV step of the
   input's value when the sample is taken. Capacitance on the ib line lengthens the wake at large
   trim codes, so a real reference needs more time.
3. Raise pd once the sample is taken. The trim code may stay on t5..t0 throughout, since the pins
   draw no current in either state.

## Curves

![open-loop gain and phase](curve_open_loop.png)

Open-loop gain and phase at tt, slow_cold and fast_hot (ci ol, extracted cells).

![gain-2 step](curve_step.png)

The 200 mV input step at gain 2 at the three corners (ci step2, extracted cells).

![supply rejection](curve_psrr.png)

Differential supply rejection against frequency at codes 0, +31 and -31 on the 30 mismatch samples
at tt, with the code pins on vdd and an ideal 1 uA source on ib (ds psrr_sweep, extracted cells). At 1 kHz the worse of the two
full-scale codes reads {{ds psrr_sweep psrr_1k_db min .1f}} to {{ds psrr_sweep psrr_1k_db max .1f}} dB
over the samples, while code 0 reads {{ds psrr_sweep psrr_1k_code0_db min .1f}} dB at its worst, so the
trim DAC at full scale sets the rejection and not the amplifier's mismatch.

![offset before and after trim](curve_offset.png)

The input offset of the 30 mismatch samples before and after the trim search at tt (ci trim,
extracted cells).

## Model

model/damtrim.va is a Verilog-A model of the amplifier (the driver less fbnet) for OpenVAF. Its
parameters are fitted at each corner by the model bench from the transistors, and the model is then
closed at gain 2 with fbnet and 2 pF per side beside the transistors. Its default offset is the
sigma of the trim run at the amplifier's input, in model/offset.vams, written by `make
model-offset`.

The model follows pd, read as a logic level like the code pins. In power-down its idle current is off,
its outputs are released to roff (1 Gohm by default), its common-mode loop rests at vocm, and ib is
taken to vss through rsw (10 kohm), so the reference's current comes from vss. It does not model the
wake, which the pd bench gives from the transistors.

| parameter | meaning | tt | slow_cold | fast_hot | ff_wcs_1v08_100 |
|---|---|---|---|---|---|
| a0 (dB) | DC gain | {{ci model a0_db tt .1f}} | {{ci model a0_db slow_cold .1f}} | {{ci model a0_db fast_hot .1f}} | {{ci model a0_db ff_wcs_1v08_100 .1f}} |
| gbw (MHz) | gain-bandwidth of the dominant pole | {{ci model gbw_mhz tt}} | {{ci model gbw_mhz slow_cold}} | {{ci model gbw_mhz fast_hot}} | {{ci model gbw_mhz ff_wcs_1v08_100}} |
| fp2 (MHz) | second pole | {{ci model fp2_mhz tt}} | {{ci model fp2_mhz slow_cold}} | {{ci model fp2_mhz fast_hot}} | {{ci model fp2_mhz ff_wcs_1v08_100}} |
| tz (ns) | zero's time constant, negative in the right half-plane | {{ci model tz_ns tt}} | {{ci model tz_ns slow_cold}} | {{ci model tz_ns fast_hot}} | {{ci model tz_ns ff_wcs_1v08_100}} |
| c2 (1/V2) | gain compression, a0 / (1 + c2 v^2) | {{ci model c2_per_v2 tt}} | {{ci model c2_per_v2 slow_cold}} | {{ci model c2_per_v2 fast_hot}} | {{ci model c2_per_v2 ff_wcs_1v08_100}} |
| sr (V/us) | slew limit of the first stage | {{ci model sr_vus tt}} | {{ci model sr_vus slow_cold}} | {{ci model sr_vus fast_hot}} | {{ci model sr_vus ff_wcs_1v08_100}} |
| cin (fF) | input capacitance of each side | {{ci model cin_ff tt .0f}} | {{ci model cin_ff slow_cold .0f}} | {{ci model cin_ff fast_hot .0f}} | {{ci model cin_ff ff_wcs_1v08_100 .0f}} |
| lsb (uV) | trim step at the amplifier's input | {{ci model lsb_uv tt .0f}} | {{ci model lsb_uv slow_cold .0f}} | {{ci model lsb_uv fast_hot .0f}} | {{ci model lsb_uv ff_wcs_1v08_100 .0f}} |
| -3 dB bandwidth, model (MHz) | gain 2 | {{ci model bw_model_mhz tt}} | {{ci model bw_model_mhz slow_cold}} | {{ci model bw_model_mhz fast_hot}} | {{ci model bw_model_mhz ff_wcs_1v08_100}} |
| -3 dB bandwidth, transistors (MHz) | gain 2 | {{ci model bw_transistors_mhz tt}} | {{ci model bw_transistors_mhz slow_cold}} | {{ci model bw_transistors_mhz fast_hot}} | {{ci model bw_transistors_mhz ff_wcs_1v08_100}} |
| disagreement (%) | row model_bw, at most 15 | {{ci model bw_err_pct tt .2f}} | {{ci model bw_err_pct slow_cold .2f}} | {{ci model bw_err_pct fast_hot .2f}} | {{ci model bw_err_pct ff_wcs_1v08_100 .2f}} |

The input capacitance matters to the fit. The input pair puts about half a picofarad on each of ip
and in, which with Rin and Rf (about 13 kohm in parallel) adds phase lead to the closed loop near
its bandwidth. Without cin the model's bandwidth was 15 % below the transistors'.

The records too long for CI run through the model by `make records` and stand in runs/records.md.
At tt the model's THD at 400 mV differential peak is close to the transistors' figure above, and it
rises 12 dB for each doubling of the amplitude, as the third harmonic of a gain that falls with the
swing. runs/thd_accuracy.md shows that the transistors' THD figure is the circuit's and not the
transient's accuracy.

## Layout

![damtrim layout](damtrim_layout.png)

The macro is 200.6 by 366.2 um (0.0735 mm2). Each cell is drawn by its own klayout.db script from the
kit's PCells, with the matching it needs: the ota's input pair in common centroid and its mirrors
interdigitated, one side the mirror image of the other; fbnet's twelve half units ordered so that Rin
and Rf of both sides share the array's centre; cmfb's pair in common centroid; the bias mirrors
interdigitated; and the trim DAC's 31 units, its diode's 61 fingers and the twin's 31 in one array with
every binary group centred on it, and rows of substrate ties below, above and twice across it, so that
no part of a 40 um finger lies more than 20 um from a tie. The top places fbnet above the ota, cmfb
beside its outputs, bias to its left and the DAC below it, with d1 and d2 drawn as mirror images. Every
cell and the macro are DRC clean and match their schematics in LVS, each cell in its own configuration
and the macro in signoff/damtrim_macro.toml, which also checks the LEF. The project's own script
(`make rules`) measures LU.b on every part of each N+ area, channels included: every one lies within
12.2 um of a substrate tie, the farthest in the ota.

![ota layout](ota_layout.png)

The ota core, 93.2 by 154.7 um, at the centre of the macro.

| pin | layer | edge | position (um from the lower left corner) |
|---|---|---|---|
| inp, inn | Metal5 | top | x = 94.5, 146.7 |
| outn, outp | Metal5 | top | x = 111.1, 130.1 |
| vocm | Metal4 | right | y = 316.1 |
| ib, pd | Metal4 | left | y = 245.6, 251.9 |
| t0, t1, t2, t3, t4, t5 | Metal4 | bottom | x = 133.8, 137.8, 141.8, 145.8, 149.8, 164.4 |
| vss, vdd | Metal5 | straps along the left edge, from the bottom edge | x = 1.5, 4.5 |

| view | file |
|---|---|
| GDS | build/gds/damtrim.gds, written by `make gds` |
| LEF abstract | views/damtrim.lef, equal to the one `make gds` writes |
| blackbox Verilog | views/damtrim.v |
| xschem symbol | views/damtrim.sym |
| SPICE netlist | ip/damtrim.spice, devices only |
| extracted netlist | `signoff extract signoff/damtrim_macro.toml damtrim` |
| Verilog-A model | model/damtrim.va |

The settling of the whole macro extracted as one block, with every cell and the wiring between them, is
{{report damtrim_macro spec.settle_gain2 value .0f}} ns at worst over tt, slow_cold and fast_hot (report damtrim_macro).

## Runs

| run | command | netlist |
|---|---|---|
| ci | `signoff run signoff/damtrim.toml`, the sign-off that CI runs | extracted cells |
| ds | `signoff sim corners/datasheet.toml BENCH` at the four corners, or at tt with `--samples` | extracted cells |
| report damtrim_ota | `signoff run signoff/damtrim_ota.toml` | layout |
| file build/datasheet/offset_budget.txt | `python3 -m damtrim.offset_bench shares` over the offset_budget run | extracted cells |

`make datasheet` runs every one of these, draws the curves and writes this page. Each figure gives
its run in the table beside it or in its caption.
