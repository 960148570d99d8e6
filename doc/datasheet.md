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
condition names mismatch samples, which are 30 fixed-seed samples at tt (60 for the budget). The
ota is simulated as extracted from its layout (capacitance only) and the other cells from their
schematics with estimated wire loads, which the netlist column calls extracted ota.

| parameter | condition | min | typ | max | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | loop closed at DC through 1 TH, loads as in use | 75.0 | 80.7 | 83.3 | dB | extracted ota | ci ol |
| unity-gain frequency | open loop | 6.37 | 7.77 | 7.77 | MHz | extracted ota | ci ol |
| loop crossover | gain 2, 2 pF per side | 2.17 | 2.65 | 2.65 | MHz | extracted ota | ci lg_dm |
| phase margin, differential loop | gain 2, 2 pF per side | 69.5 | 70.6 | 72.4 | deg | extracted ota | ci lg_dm |
| phase margin, common-mode loop | | 75.6 | 79.9 | 83.4 | deg | extracted ota | ci lg_cm |
| closed-loop gain | settled step over input step | 1.9986 | 1.9993 | 1.9995 | V/V | extracted ota | ci step2 |
| -3 dB bandwidth | gain 2, 2 pF per side | 3.33 | 4.3 | 4.36 | MHz | extracted ota | ci model |
| settling to 1 % | 200 mV input step | 179 | 186 | 242 | ns | extracted ota | ci step2 |
| slew rate, 20 to 80 % | 400 mV input step | 4.38 | 4.93 | 5.28 | V/us | extracted ota | ci model |
| output common mode less vocm | worst of codes 0, +31 and -31 | -4.2 | -3.6 | 5.5 | mV | extracted ota | ci op |
| supply current | idle, from a transient | 85.6 | 102.5 | 118.7 | uA | extracted ota | ci op |
| power-up time | later of a 10 us and a 100 ns ramp, to 10 mV | 0.38 | 0.48 | 0.62 | us | extracted ota | ci startup |
| PSRR at 1 kHz | 30 samples, codes +31 and -31 | 66.9 | 68.4 | | dB | extracted ota | ci psrr |
| PSRR at 1 MHz | 30 samples, codes +31 and -31 | 46.4 | 47.4 | | dB | extracted ota | ci psrr |
| CMRR at 1 kHz | 30 samples, resistor mismatch included | 48.3 | 61.9 | | dB | extracted ota | ds cmrr |
| input offset, untrimmed | sigma of 30 samples | | 2.21 | | mV | extracted ota | ci trim |
| input offset, trimmed at 27 C | worst of 30 samples | | | 0.183 | mV | extracted ota | ci trim |
| input offset at -20 C | 30 samples, 27 C code kept | | 0.179 | 0.867 | mV | extracted ota | ds offset_temp |
| input offset at 100 C | 30 samples, 27 C code kept | | 0.326 | 1.22 | mV | extracted ota | ds offset_temp |
| trim step, at the input | 30 samples | 0.359 | 0.368 | 0.379 | mV | extracted ota | ci trim |
| THD at 1 kHz | 400 mV differential peak at the output | | -112 | | dBc | extracted ota | ci thd |
| input noise density at 1 kHz | estimated from .noise | 499 | 526 | 571 | nV/rtHz | extracted ota | ds noise |
| input noise density at 100 kHz | estimated from .noise | 74 | 80 | 92 | nV/rtHz | extracted ota | ds noise |
| output noise, integrated | 1 Hz to pi/2 times the -3 dB bandwidth | 257 | 288 | 332 | uV rms | extracted ota | ds noise |
| input common mode, high end | gain within 1 %, output common mode within 15 mV | 0.63 | 0.88 | 1.17 | V | extracted ota | ds range |
| input common mode, low end | the same | | 0.00 | 0.00 | V | extracted ota | ds range |
| output swing | differential peak, incremental gain within 1 % | 0.76 | 0.81 | 0.86 | V | extracted ota | ds range |
| input resistance | differential, at the pins | 35.3 | 38.7 | 43.2 | kohm | extracted ota | ds range |
| ota core area | as drawn | | 14413 | | um2 | layout | report damtrim_ota |

The input common mode holds down to vss at every corner, where the low end is the start of the
sweep. The high end is where the output common mode leaves its 15 mV band, as the tail source of
the PMOS pair runs out of headroom, which happens first at slow_cold.

Flicker noise dominates below about 100 kHz. The kit's rppd makes thermal noise in .noise: one unit alone reads
1.000 times 4kTR at tt, and the six resistors of fbnet give
15 % of the output noise power at 100 kHz there. ngspice has no
noise in transient, so every noise figure here is an estimate from .noise.

## Offset and trim

With the inputs shorted at 0.40 V at 27 C, damtrim.trim reads (outp - outn) at magnitude 0 to
choose t5, searches t4..t0 on the output's sign, then measures the found code and the next one
across the sign change and keeps the smaller output. The DAC's range, 31 steps, covers
5.61 mV, the largest untrimmed offset of the 30 samples, with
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
| M17, M18 | PMOS halves of the floating pairs | 0.063 | 0.061 |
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

The trim holds at the temperature where it was made. The DAC's current is a fixed share of ib,
while stage 1 runs near weak inversion, where its transconductance is the current over n kT/q.
The correction referred to the input therefore grows in proportion to the absolute temperature,
by about 24 % at 100 C and 16 % less at -20 C, whatever the reference does with temperature. The
untrimmed offset itself hardly moves, so a part keeps about a fifth of its correction as error at
the ends of the range: the worst of the 30 samples reads
1.22 mV at 100 C. A part that must hold 0.4 mV over
temperature should be trimmed near the temperature it works at.

| run | code | offset_trimmed_mv | offset_m20_mv | offset_100_mv |
|---|---|---|---|---|
| tt sample 1 | -1 | 0.0897 | 0.172 | -0.0542 |
| tt sample 2 | 9 | 0.0158 | -0.478 | 0.702 |
| tt sample 3 | 10 | 0.123 | -0.309 | 0.789 |
| tt sample 4 | -5 | 0.109 | -0.0206 | -0.24 |
| tt sample 5 | 2 | 0.154 | 0.0482 | 0.326 |
| tt sample 6 | 0 | 0.0784 | -0.00892 | -0.191 |
| tt sample 7 | -4 | 0.00976 | 0.219 | -0.326 |
| tt sample 8 | -8 | 0.0751 | 0.374 | -0.784 |
| tt sample 9 | 2 | 0.144 | -0.186 | -0.0722 |
| tt sample 10 | 3 | 0.0306 | -0.126 | 0.29 |
| tt sample 11 | -9 | 0.174 | 0.233 | -0.811 |
| tt sample 12 | -2 | 0.0884 | 0.103 | -0.405 |
| tt sample 13 | 1 | 0.0404 | 0.00792 | -0.112 |
| tt sample 14 | 1 | 0.183 | 0.0101 | 0.473 |
| tt sample 15 | 1 | 0.103 | -0.0534 | -0.179 |
| tt sample 16 | -1 | 0.169 | -0.127 | -0.241 |
| tt sample 17 | 4 | 0.122 | -0.339 | 0.221 |
| tt sample 18 | 1 | 0.00398 | -0.109 | 0.188 |
| tt sample 19 | -4 | 0.0141 | 0.198 | -0.353 |
| tt sample 20 | -10 | 0.0912 | 0.555 | -0.64 |
| tt sample 21 | -15 | 0.0511 | 0.867 | -1.22 |
| tt sample 22 | 0 | 0.0393 | -0.00362 | 0.0972 |
| tt sample 23 | -1 | 0.111 | 0.144 | 0.0545 |
| tt sample 24 | -7 | 0.093 | 0.545 | -0.624 |
| tt sample 25 | -7 | 0.0273 | 0.274 | -0.501 |
| tt sample 26 | -1 | 0.0869 | -0.0909 | -0.0863 |
| tt sample 27 | 1 | 0.0196 | -0.0658 | 0.0603 |
| tt sample 28 | -8 | 0.00633 | 0.308 | -0.492 |
| tt sample 29 | -8 | 0.149 | 0.22 | -0.726 |
| tt sample 30 | 12 | 0.0357 | -0.572 | 0.991 |

The table gives each sample's 27 C code, its trimmed offset at 27 C, and the offset that the same
code leaves at -20 C and 100 C, all in mV at the driver's input.

## Curves

![open-loop gain and phase](curve_open_loop.png)

Open-loop gain and phase at tt, slow_cold and fast_hot (ci ol, extracted ota).

![gain-2 step](curve_step.png)

The 200 mV input step at gain 2 at the three corners (ci step2, extracted ota).

![supply rejection](curve_psrr.png)

Differential supply rejection against frequency at code +31 (mag=1 in the bench) on the 30 mismatch
samples at tt (ds psrr_sweep, extracted ota). Without mismatch it lies above 100 dB at 1 kHz, so the
mismatch sets it.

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
| a0 (dB) | DC gain | 80.7 | 83.3 | 75.0 | 76.4 |
| gbw (MHz) | gain-bandwidth of the dominant pole | 8.03 | 7.84 | 7.8 | 6.56 |
| fp2 (MHz) | second pole | 20.6 | 23.5 | 17 | 18.3 |
| tz (ns) | zero's time constant, negative in the right half-plane | -5.46 | -5.05 | -6.41 | -6.02 |
| c2 (1/V2) | gain compression, a0 / (1 + c2 v^2) | 0.243 | 0.253 | 0.419 | 0.315 |
| sr (V/us) | slew limit of the first stage | 5.82 | 5 | 6.49 | 5.58 |
| cin (fF) | input capacitance of each side | 529 | 533 | 517 | 517 |
| lsb (uV) | trim step at the amplifier's input | 246 | 221 | 287 | 283 |
| -3 dB bandwidth, model (MHz) | gain 2 | 4.26 | 4.04 | 4.29 | 3.3 |
| -3 dB bandwidth, transistors (MHz) | gain 2 | 4.3 | 4.06 | 4.36 | 3.33 |
| disagreement (%) | row model_bw, at most 15 | 0.90 | 0.50 | 1.60 | 0.69 |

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
