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
                 ib ─► bias ─► vbp vcp vgn vcn
  feedback (fbnet): Rf from outn to ip, Rf from outp to in
```

(outp - outn) = +2 (inp - inn). Rin is one rppd unit of 1 by 75 um (about 20 kohm) and Rf two in
series.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| inp, inn | analog input | common mode 0.40 V, differential peak up to half the output swing | signal input, through Rin |
| outp, outn | analog output | vocm plus or minus half the output swing | differential output, for 2 pF per side and the feedback network |
| vocm | analog input | 0.45 V | output common-mode reference; drives a gate only |
| ib | bias | 1 uA out of the pin | reference current, drawn out of the pin by an external source |
| t5 | digital input | vss or vdd | trim sign; 1 steers the DAC to d1 and lowers (outp - outn) |
| t4..t0 | digital input | vss or vdd | trim magnitude, t0 the LSB |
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
condition names (60 for the budget). The
ota is simulated as extracted from its layout (capacitance only) and the other cells from their
schematics with estimated wire loads, which the netlist column calls extracted ota.

| parameter | condition | min | typ | max | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | loop closed at DC through 1 TH, loads as in use | 74.7 | 80.7 | 83.3 | dB | extracted ota | ci ol |
| unity-gain frequency | open loop | 6.37 | 7.77 | 7.77 | MHz | extracted ota | ci ol |
| loop crossover | gain 2, 2 pF per side | 2.17 | 2.65 | 2.65 | MHz | extracted ota | ci lg_dm |
| phase margin, differential loop | gain 2, 2 pF per side | 69.5 | 70.6 | 72.4 | deg | extracted ota | ci lg_dm |
| phase margin, common-mode loop | | 75.6 | 79.8 | 83.4 | deg | extracted ota | ci lg_cm |
| closed-loop gain | settled step over input step | 1.9986 | 1.9993 | 1.9995 | V/V | extracted ota | ci step2 |
| -3 dB bandwidth | gain 2, 2 pF per side | 3.33 | 4.31 | 4.36 | MHz | extracted ota | ci model |
| settling to 1 % | 200 mV input step | 179 | 186 | 242 | ns | extracted ota | ci step2 |
| slew rate, 20 to 80 % | 400 mV input step | 4.38 | 4.93 | 5.28 | V/us | extracted ota | ci model |
| output common mode less vocm | worst of codes 0, +31 and -31 | -4.1 | -3.6 | 5.9 | mV | extracted ota | ci op |
| supply current | idle, from a transient | 95.3 | 112.5 | 128.9 | uA | extracted ota | ci op |
| power-up time | later of a 10 us and a 100 ns ramp, to 10 mV of the operating point with the common mode within 15 mV of vocm | 0.44 | 0.55 | 0.71 | us | extracted ota | ci startup |
| PSRR at 1 kHz | worse of codes +31 and -31, 30 samples at each of tt, slow_cold and fast_hot | 70.5 | 80.0 | | dB | extracted ota | ci psrr |
| PSRR at 1 MHz | the same | 37.7 | 39.4 | | dB | extracted ota | ci psrr |
| CMRR at 1 kHz | 30 samples, resistor mismatch included | 48.3 | 61.9 | | dB | extracted ota | ds cmrr |
| input offset, untrimmed | sigma of 30 samples at tt | | 2.21 | | mV | extracted ota | ci trim |
| input offset, trimmed at 27 C | worst of 30 samples at the process and supply of each of tt, slow_cold and fast_hot | | | 0.221 | mV | extracted ota | ci trim |
| input offset at -20 C, magnitude | 27 C code kept, samples at tt, slow_cold and fast_hot | | | 0.402 | mV | extracted ota | ci trim |
| input offset at 100 C, magnitude | 27 C code kept, samples at tt, slow_cold and fast_hot | | | 0.572 | mV | extracted ota | ci trim |
| trim step, at the input | 27 C, 30 samples at the process and supply of each of tt, slow_cold and fast_hot | 0.361 | 0.423 | 0.491 | mV | extracted ota | ci trim |
| trim step at -20 C against 27 C | the same samples, 27 C code kept | -0.22 | 0.47 | 0.94 | % | extracted ota | ci trim |
| trim step at 100 C against 27 C | the same | -0.95 | -0.04 | 1.29 | % | extracted ota | ci trim |
| THD at 1 kHz | 400 mV differential peak at the output | | -112 | | dBc | extracted ota | ci thd |
| input noise density at 1 kHz | estimated from .noise | 499 | 526 | 572 | nV/rtHz | extracted ota | ds noise |
| input noise density at 100 kHz | estimated from .noise | 74 | 80 | 92 | nV/rtHz | extracted ota | ds noise |
| output noise, integrated | differential, 1 Hz to 100 MHz | 303 | 338 | 387 | uV rms | extracted ota | ds noise |
| input common mode, high end | gain within 1 %, output common mode within 15 mV | 0.63 | 0.88 | 1.17 | V | extracted ota | ds range |
| input common mode, low end | the same | | 0.00 | 0.00 | V | extracted ota | ds range |
| output swing | differential peak, incremental gain within 1 % | 0.75 | 0.81 | 0.86 | V | extracted ota | ds range |
| input resistance | differential, at the pins | 35.3 | 38.7 | 43.2 | kohm | extracted ota | ds range |
| ota core area | as drawn | | 14413 | | um2 | layout | report damtrim_ota |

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
-31, each the least of the 30 mismatch samples at one corner, and the least over the three corners
(ci psrr, extracted ota). The bench drives the code pins from the vdd node, as logic on the same
supply drives them.

| code | least over the corners | tt | slow_cold | fast_hot | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| 0 | 78.7 | 81.9 | 78.7 | 81.9 | dB | extracted ota | ci psrr |
| +31 | 74.1 | 75.8 | 74.1 | 81.8 | dB | extracted ota | ci psrr |
| -31 | 70.5 | 75.4 | 70.5 | 80.9 | dB | extracted ota | ci psrr |

At full scale the trim DAC sets the rejection, and code 0 lies far above it. The DAC's error is
linear in the code, so codes +31 and -31 bound every code, and the PSRR rows above give the worse
of the two.

The DAC's full-scale current moves with vdd by 35 to
294 nA/V over the corners and samples, because the replica's tail,
like MT, is not cascoded. Stage 1's transconductance moves alike, and only the difference reaches
the output. Expressed as a current, that difference is at most 25.8 nA/V
(row dac_supply_net, at most 30 nA/V). It is the output ripple that the code adds to code 0's at
1 kHz, over the code's output shift at dc, times the full-scale current, from the same psrr runs. A
DAC current held still against vdd would make the rejection worse, not better: with an ideal source
in place of the replica's tail, slow_cold read 56.8 dB, because stage 1's transconductance moves by
about 15 % a volt there (a scratch run on the schematic, recorded in the design notes).

## Offset and trim

With the inputs shorted at 0.40 V at 27 C, damtrim.trim reads (outp - outn) at magnitude 0 to
choose t5, searches t4..t0 on the output's sign, then measures the found code and the next one
across the sign change and keeps the smaller output. The DAC's range, 31 steps, covers
5.62 mV, the largest untrimmed offset of the 30 samples, with
room to spare.

The untrimmed offset comes mostly from the current-mode devices of stage 1 and not from the input
pair, whose devices are large. Its budget by device pair comes from a regression of each sample's
offset on the threshold differences of every matched pair (and on the resistor ratios), over 60
samples. The fit explains 0.9903 of the variance
with a sigma of 2.43 mV, and the rest
(threshold-independent mismatch and the residual) is listed as remainder.

| pair | devices | share of the variance (%) | sigma (mV) |
|---|---|---|---|
| M3, M4 | NMOS diode loads of the input pair | 46 | 1.6 |
| M5, M6 | NMOS mirrors with a gain of 2 | 34 | 1.4 |
| M11, M12 | PMOS sources feeding d1 and d2 | 18 | 1.1 |
| M1, M2 | PMOS input pair | 4.3 | 0.51 |
| M7, M8 | NMOS cascodes at d1 and d2 | 0.14 | 0.093 |
| M13, M14 | PMOS cascodes at d1 and d2 | 0.058 | 0.058 |
| M15, M16 | NMOS halves of the floating pairs | 0.016 | 0.031 |
| M17, M18 | PMOS halves of the floating pairs | 0.064 | 0.061 |
| MN1, MN2 | NMOS outputs | 0.017 | 0.031 |
| MP1, MP2 | PMOS outputs | 0.00061 | 0.006 |
| M27, M28 | error amplifier's input pair (cmfb) | 0.039 | 0.048 |
| M29, M30 | error amplifier's loads (cmfb) | 0.012 | 0.027 |
| Rin1, Rin2 | input resistors | 0.17 | 0.1 |
| Rf1, Rf2 | feedback resistors | 0.087 | 0.072 |
| remainder | | -2.9 | |

Each share is the variance of one fitted term over the offset's variance. Over 60 samples the terms
are not quite independent of each other, so the shares need not add to 100 % and the remainder can
come out negative. A share is also uncertain by several points, so the run shows that the three
current-mode pairs dominate rather than the exact split between them. The trim DAC's units carry no current at code 0 and are
left out.

The DAC's unit current follows the transconductance of stage 1, so the step referred to the input
holds over temperature. A replica of the input pair and its tail (copies of M1, M2 and MT) is driven
by a fixed gate step dv, about 29 mV, which 1 uA copied from ib develops across 108 um of rppd and
1.5 um of rhigh. The replica's difference current feeds the DAC's unit diode, so a unit carries
gm1 dv over a fixed ratio of widths, and the correction at the input is that current over the
stage-1 transconductance 2 gm1. dv follows only the resistors' sheet resistance and tempco, and the
short rhigh piece cancels the rise that rppd and the pair's curvature give when hot. The replica
adds about 10 uA to the supply current.

After the search at 27 C, the trim bench keeps the code and moves the same session to -20 C and
then to 100 C. At each temperature it measures the closed-loop gain, the trim step at the search's
sign referred to the input, and the offset that the kept code leaves. Every mismatch sample is
trimmed at 27 C with the process and supply of tt, slow_cold and fast_hot (ci trim, extracted
ota). The project rows hold the step at -20 C and 100 C within 3 % of its 27 C value, the step at
0.5 mV or less, and the range of 31 steps at 1.5 times the sample's own untrimmed offset or more.

| corner (process and supply, at 27 C) | step (mV) | step at -20 C (%) | step at 100 C (%) | least range over offset | worst trimmed offset (mV) | worst offset at -20 C or 100 C (mV) |
|---|---|---|---|---|---|---|
| tt | 0.407 to 0.44 | 0.09 to 0.94 | -0.64 to 0.45 | 2.26 | 0.199 | 0.531 |
| slow_cold | 0.454 to 0.491 | 0.13 to 0.91 | -0.95 to 0.09 | 2.52 | 0.221 | 0.385 |
| fast_hot | 0.361 to 0.391 | -0.22 to 0.65 | 0.12 to 1.29 | 2.00 | 0.191 | 0.572 |

The step spreads over the corners because dv follows rppd's sheet resistance (wcs at slow_cold, bcs
at fast_hot), while the transconductance cancels. The untrimmed offset drifts on its own between
27 C and the ends of the range, and the 27 C residual can be up to half a step, so a part trimmed at
27 C does not promise 0.4 mV over temperature. The row offset_temp prints the worst offset at -20 C
or 100 C against an aim of 0.6 mV and gates nothing, because the specification holds the trimmed
offset at 27 C.

## Curves

![open-loop gain and phase](curve_open_loop.png)

Open-loop gain and phase at tt, slow_cold and fast_hot (ci ol, extracted ota).

![gain-2 step](curve_step.png)

The 200 mV input step at gain 2 at the three corners (ci step2, extracted ota).

![supply rejection](curve_psrr.png)

Differential supply rejection against frequency at codes 0, +31 and -31 on the 30 mismatch samples
at tt, with the code pins on vdd (ds psrr_sweep, extracted ota). At 1 kHz the worse of the two
full-scale codes reads 75.4 to 82.7 dB
over the samples, while code 0 reads 81.9 dB at its worst, so the
trim DAC at full scale sets the rejection and not the amplifier's mismatch.

![offset before and after trim](curve_offset.png)

The input offset of the 30 mismatch samples before and after the trim search at tt (ci trim,
extracted ota).

## Model

model/damtrim.va is a Verilog-A model of the amplifier (the driver less fbnet) for OpenVAF. Its
parameters are fitted at each corner by the model bench from the transistors, and the model is then
closed at gain 2 with fbnet and 2 pF per side beside the transistors. Its default offset is the
sigma of the trim run at the amplifier's input, in model/offset.vams, written by `make
model-offset`.

| parameter | meaning | tt | slow_cold | fast_hot | ff_wcs_1v08_100 |
|---|---|---|---|---|---|
| a0 (dB) | DC gain | 80.7 | 83.3 | 74.7 | 76.1 |
| gbw (MHz) | gain-bandwidth of the dominant pole | 8.02 | 7.84 | 7.79 | 6.56 |
| fp2 (MHz) | second pole | 20.5 | 23.4 | 16.9 | 18.2 |
| tz (ns) | zero's time constant, negative in the right half-plane | -5.48 | -5.07 | -6.43 | -6.04 |
| c2 (1/V2) | gain compression, a0 / (1 + c2 v^2) | 0.243 | 0.253 | 0.423 | 0.319 |
| sr (V/us) | slew limit of the first stage | 5.81 | 4.99 | 6.49 | 5.58 |
| cin (fF) | input capacitance of each side | 529 | 533 | 517 | 517 |
| lsb (uV) | trim step at the amplifier's input | 281 | 315 | 251 | 300 |
| -3 dB bandwidth, model (MHz) | gain 2 | 4.27 | 4.04 | 4.29 | 3.31 |
| -3 dB bandwidth, transistors (MHz) | gain 2 | 4.31 | 4.06 | 4.36 | 3.33 |
| disagreement (%) | row model_bw, at most 15 | 0.92 | 0.51 | 1.62 | 0.70 |

The input capacitance matters to the fit. The input pair puts about half a picofarad on each of ip
and in, which with Rin and Rf (about 13 kohm in parallel) adds phase lead to the closed loop near
its bandwidth. Without cin the model's bandwidth was 15 % below the transistors'.

The records too long for CI run through the model by `make records` and stand in runs/records.md.
At tt the model's THD at 400 mV differential peak is close to the transistors' figure above, and it
rises 12 dB for each doubling of the amplitude, as the third harmonic of a gain that falls with the
swing. runs/thd_accuracy.md shows that the transistors' THD figure is the circuit's and not the
transient's accuracy.

## Layout

![ota layout](ota_layout.png)

The ota core is drawn by layout/ota.py from the kit's PCells, with a common-centroid input pair,
interdigitated mirrors and dummies, and one side the mirror image of the other. It is DRC clean and
matches its schematic in LVS (signoff/damtrim_ota.toml). The common-mode loop, the bias generator,
the trim DAC and the feedback network are not drawn yet, so the macro's area is not known.

## Runs

| run | command | netlist |
|---|---|---|
| ci | `signoff run signoff/damtrim.toml`, the sign-off that CI runs | extracted ota |
| ds | `signoff sim corners/datasheet.toml BENCH` at the four corners, or at tt with `--samples` | extracted ota |
| report damtrim_ota | `signoff run signoff/damtrim_ota.toml` | layout |
| file build/datasheet/offset_budget.txt | `python3 -m damtrim.offset_bench shares` over the offset_budget run | extracted ota |

`make datasheet` runs every one of these, draws the curves and writes this page. Each figure gives
its run in the table beside it or in its caption.
