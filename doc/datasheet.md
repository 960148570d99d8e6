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
| DC open-loop gain | loop closed at DC through 1 TH, loads as in use | 74.9 | 80.7 | 83.4 | dB | extracted cells | ci ol |
| unity-gain frequency | open loop | 6.37 | 7.75 | 7.75 | MHz | extracted cells | ci ol |
| loop crossover | gain 2, 2 pF per side | 2.17 | 2.65 | 2.65 | MHz | extracted cells | ci lg_dm |
| phase margin, differential loop | gain 2, 2 pF per side | 69.1 | 70.2 | 72.1 | deg | extracted cells | ci lg_dm |
| phase margin, common-mode loop | | 73.3 | 77.8 | 81.6 | deg | extracted cells | ci lg_cm |
| closed-loop gain | settled step over input step | 1.9986 | 1.9993 | 1.9995 | V/V | extracted cells | ci step2 |
| -3 dB bandwidth | gain 2, 2 pF per side | 3.37 | 4.35 | 4.42 | MHz | extracted cells | ci model |
| settling to 1 % | 200 mV input step | 175 | 182 | 238 | ns | extracted cells | ci step2 |
| slew rate, 20 to 80 % | 400 mV input step | 4.38 | 4.93 | 5.3 | V/us | extracted cells | ci model |
| output common mode less vocm | worst of codes 0, +31 and -31 | -3.9 | -3.6 | 5.7 | mV | extracted cells | ci op |
| supply current | idle, from a transient | 97.7 | 115.2 | 132.0 | uA | extracted cells | ci op |
| power-up time | later of a 10 us and a 100 ns ramp, to 10 mV of the operating point with the common mode within 15 mV of vocm | 0.11 | 0.13 | 0.19 | us | extracted cells | ci startup |
| PSRR at 1 kHz | worse of codes +31 and -31, 30 samples at each of tt, slow_cold and fast_hot, ideal 1 uA source on ib | 72.8 | 79.7 | | dB | extracted cells | ci psrr |
| PSRR at 1 MHz | the same, ideal 1 uA source on ib | 38.6 | 41.7 | | dB | extracted cells | ci psrr |
| CMRR at 1 kHz | 30 samples, fbnet and every other cell drawn, resistor mismatch included | 49.4 | 63.6 | | dB | extracted cells | ds cmrr |
| CMRR at 1 kHz, on the schematics | 30 samples, every cell from its schematic | 50.3 | 61.1 | | dB | schematic | sch cmrr |
| input offset, untrimmed | sigma of 30 samples at tt | | 3.11 | | mV | extracted cells | ci trim |
| input offset, trimmed at 27 C | worst of 30 samples at the process and supply of each of tt, slow_cold and fast_hot | | | 0.228 | mV | extracted cells | ci trim |
| input offset at -20 C, magnitude | 27 C code kept, samples at tt, slow_cold and fast_hot | | | 0.434 | mV | extracted cells | ci trim |
| input offset at 100 C, magnitude | 27 C code kept, samples at tt, slow_cold and fast_hot | | | 0.451 | mV | extracted cells | ci trim |
| trim step, at the input | 27 C, 30 samples at the process and supply of each of tt, slow_cold and fast_hot | 0.334 | 0.402 | 0.484 | mV | extracted cells | ci trim |
| trim step at -20 C against 27 C | the same samples, 27 C code kept | 0.20 | 0.64 | 1.17 | % | extracted cells | ci trim |
| trim step at 100 C against 27 C | the same | -1.31 | -0.54 | 0.16 | % | extracted cells | ci trim |
| THD at 1 kHz | 400 mV differential peak at the output | | -112 | | dBc | extracted cells | ci thd |
| input noise density at 1 kHz | estimated from .noise | 499 | 526 | 572 | nV/rtHz | extracted cells | ds noise |
| input noise density at 100 kHz | estimated from .noise | 74 | 80 | 92 | nV/rtHz | extracted cells | ds noise |
| output noise, integrated | differential, 1 Hz to 100 MHz | 303 | 339 | 390 | uV rms | extracted cells | ds noise |
| input common mode, high end | gain within 1 %, output common mode within 15 mV | 0.63 | 0.88 | 1.17 | V | extracted cells | ds range |
| input common mode, low end | the same | | 0.00 | 0.00 | V | extracted cells | ds range |
| output swing | differential peak, incremental gain within 1 % | 0.76 | 0.81 | 0.86 | V | extracted cells | ds range |
| input resistance | differential, at the pins | 35.5 | 38.8 | 43.3 | kohm | extracted cells | ds range |
| ota core area | as drawn | | 14413 | | um2 | layout | report damtrim_ota |
| macro area | as drawn, every cell and the wiring between them | | 73468 | | um2 | layout | report damtrim_macro |

The input common mode holds down to vss at every corner, where the low end is the start of the
sweep. The high end is where the output common mode leaves its 15 mV band, as the tail source of
the PMOS pair runs out of headroom, which happens first at slow_cold.

Flicker noise dominates below about 100 kHz. The kit's rppd makes thermal noise in .noise: one unit alone reads
1.000 times 4kTR at tt, and the six resistors of fbnet give
15 % of the output noise power at 100 kHz there. ngspice has no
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
| 0 | 76.1 | 81.5 | 76.1 | 84.4 | dB | extracted cells | ci psrr |
| +31 | 73.2 | 77.0 | 73.2 | 77.4 | dB | extracted cells | ci psrr |
| -31 | 72.8 | 76.6 | 72.8 | 77.0 | dB | extracted cells | ci psrr |

At full scale the trim DAC sets the rejection, and code 0 lies far above it. The DAC's error is
linear in the code, so codes +31 and -31 bound every code, and the PSRR rows above give the worse
of the two.

The DAC's full-scale current moves with vdd by 38 to
281 nA/V over the corners and samples, because the replica's tail,
like MT, is not cascoded. Stage 1's transconductance moves alike, and only the difference reaches
the output. Expressed as a current, that difference is at most 25.9 nA/V
(row dac_supply_net, at most 30 nA/V). It is the output ripple that the code adds to code 0's at
1 kHz, over the code's output shift at dc, times the full-scale current, from the same psrr runs. A
DAC current held still against vdd would make the rejection worse, not better: with an ideal source
in place of the replica's tail, slow_cold read 56.8 dB, because stage 1's transconductance moves by
about 15 % a volt there (a scratch run on the schematic, recorded in the design notes).

## Offset and trim

With the inputs shorted at 0.40 V at 27 C, damtrim.trim reads (outp - outn) at magnitude 0 to
choose t5, searches t4..t0 on the output's sign, then measures the found code and the next one
across the sign change and keeps the smaller output. The DAC's range, 31 steps, covers
7.93 mV, the largest untrimmed offset of the 30 samples, with
room to spare.

The untrimmed offset comes mostly from the current-mode devices of stage 1 and not from the input
pair, whose devices are large. Its budget by device pair comes from a regression of each sample's
offset on the threshold differences of every matched pair (and on the resistor ratios), over 60
samples. The fit explains 0.9908 of the variance
with a sigma of 2.66 mV, and the rest
(threshold-independent mismatch and the residual) is listed as remainder.

| pair | devices | share of the variance (%) | sigma (mV) |
|---|---|---|---|
| M3, M4 | NMOS diode loads of the input pair | 54 | 2 |
| M5, M6 | NMOS mirrors with a gain of 2 | 14 | 1 |
| M11, M12 | PMOS sources feeding d1 and d2 | 17 | 1.1 |
| M1, M2 | PMOS input pair | 3.7 | 0.52 |
| M7, M8 | NMOS cascodes at d1 and d2 | 0.004 | 0.017 |
| M13, M14 | PMOS cascodes at d1 and d2 | 0.0045 | 0.018 |
| M15, M16 | NMOS halves of the floating pairs | 0.0052 | 0.019 |
| M17, M18 | PMOS halves of the floating pairs | 0.0092 | 0.025 |
| MN1, MN2 | NMOS outputs | 3e-5 | 0.0014 |
| MP1, MP2 | PMOS outputs | 0.045 | 0.057 |
| M27, M28 | error amplifier's input pair (cmfb) | 0.008 | 0.024 |
| M29, M30 | error amplifier's loads (cmfb) | 0.0071 | 0.022 |
| Rin1, Rin2 | input resistors | 0.039 | 0.053 |
| Rf1, Rf2 | feedback resistors | 0.062 | 0.066 |
| remainder | | 10 | |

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
2.4e-5 mV at every corner (ci op, row split_zero, at most 0.02 mV). At
code k the leak only scales the step, by k times the off unit's share.

After the search at 27 C, the trim bench keeps the code and moves the same session to -20 C and
then to 100 C. At each temperature it measures the closed-loop gain, the trim step at the search's
sign referred to the input, and the offset that the kept code leaves. Every mismatch sample is
trimmed at 27 C with the process and supply of tt, slow_cold and fast_hot (ci trim, extracted
ota). The project rows hold the step at -20 C and 100 C within 3 % of its 27 C value, the step at
0.5 mV or less, and the range of 31 steps at 1.5 times the sample's own untrimmed offset or more.

| corner (process and supply, at 27 C) | step (mV) | step at -20 C (%) | step at 100 C (%) | least range over offset | worst trimmed offset (mV) | worst offset at -20 C or 100 C (mV) |
|---|---|---|---|---|---|---|
| tt | 0.384 to 0.432 | 0.31 to 1.17 | -1.28 to -0.14 | 1.59 | 0.205 | 0.434 |
| slow_cold | 0.434 to 0.484 | 0.20 to 1.07 | -1.31 to -0.28 | 1.78 | 0.228 | 0.401 |
| fast_hot | 0.334 to 0.381 | 0.21 to 1.05 | -1.19 to 0.16 | 1.40 | 0.179 | 0.451 |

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
| supply current, power-down | 20 us after entry | 21.1 | 0.56 | 1644 | 1477 | nA |
| supply current, power-down | 205 us after entry | 21.0 | 0.40 | 1644 | 1477 | nA |
| wake, code 0 | after 20 us off | 0.35 | 0.46 | 0.30 | 0.34 | us |
| wake, code 0 | after 205 us off | 0.36 | 0.46 | 0.31 | 0.34 | us |
| wake, code +31 | after 20 us off | 0.48 | 0.55 | 0.74 | 0.40 | us |
| wake, code +31 | after 205 us off | 0.50 | 0.66 | 0.73 | 0.40 | us |
| wake, code -31 | after 20 us off | 0.46 | 0.70 | 0.80 | 0.73 | us |
| wake, code -31 | after 205 us off | 0.52 | 0.76 | 0.80 | 0.73 | us |

The rows pd_current (at most 100 nA at tt) and pd_wake (at most 1 us at every corner and code) hold
these figures. The power-down current is the leakage of the off devices, which grows steeply with
temperature, so it is held at tt and only printed at the hot corners.

To use power-down around a sample:

1. Keep ib flowing whenever pd is low, because the bias and its wake kick take their levels from
   it. In power-down ib may keep running.
2. Lower pd before the end of the SAR's tracking phase by at least the slowest wake above,
   0.80 us with an ideal source on ib, so the outputs are within 1 % of a 400 mV step of the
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
full-scale codes reads 76.6 to 86.6 dB
over the samples, while code 0 reads 81.5 dB at its worst, so the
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
| a0 (dB) | DC gain | 80.7 | 83.4 | 74.9 | 76.3 |
| gbw (MHz) | gain-bandwidth of the dominant pole | 8.01 | 7.83 | 7.8 | 6.56 |
| fp2 (MHz) | second pole | 20 | 22.7 | 16.6 | 17.9 |
| tz (ns) | zero's time constant, negative in the right half-plane | -5.6 | -5.17 | -6.54 | -6.16 |
| c2 (1/V2) | gain compression, a0 / (1 + c2 v^2) | 0.243 | 0.253 | 0.418 | 0.314 |
| sr (V/us) | slew limit of the first stage | 5.8 | 4.99 | 6.48 | 5.58 |
| cin (fF) | input capacitance of each side | 527 | 531 | 516 | 515 |
| lsb (uV) | trim step at the amplifier's input | 268 | 303 | 235 | 282 |
| -3 dB bandwidth, model (MHz) | gain 2 | 4.31 | 4.08 | 4.35 | 3.34 |
| -3 dB bandwidth, transistors (MHz) | gain 2 | 4.35 | 4.1 | 4.42 | 3.37 |
| disagreement (%) | row model_bw, at most 15 | 1.00 | 0.55 | 1.73 | 0.75 |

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
198 ns at worst over tt, slow_cold and fast_hot (report damtrim_macro).

## Runs

| run | command | netlist |
|---|---|---|
| ci | `signoff run signoff/damtrim.toml`, the sign-off that CI runs | extracted cells |
| ds | `signoff sim corners/datasheet.toml BENCH` at the four corners, or at tt with `--samples` | extracted cells |
| report damtrim_ota | `signoff run signoff/damtrim_ota.toml` | layout |
| file build/datasheet/offset_budget.txt | `python3 -m damtrim.offset_bench shares` over the offset_budget run | extracted cells |

`make datasheet` runs every one of these, draws the curves and writes this page. Each figure gives
its run in the table beside it or in its caption.
