# damtrim

damtrim is a hard-macro fully differential ADC driver for IHP SG13G2, built from sg13_lv devices. It takes
the differential output of a voltage or thermal sensing channel, applies a closed-loop gain of 2 set by
rppd resistors, and drives a SAR sampling capacitor of 2 pF per side to 1 % within 600 ns, from 1.08 to
1.32 V and -20 to 100 C. The outputs sit at 0.45 V. The amplifier is a two-stage class-AB OTA whose
common-source outputs are biased by a Monticelli translinear loop. A common-mode loop, a bias generator fed
by 1 uA and a 6-bit sign-magnitude trim DAC complete it, and the offset trim is searched by Python.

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

(outp - outn) = +2 (inp - inn). The OTA's stage 1 is a PMOS pair on NMOS diodes, copied with a gain of 2
into the cascoded nodes d1 and d2. Each d node drives the NMOS output MN1 directly and the PMOS output MP1
through a floating pair, whose gates sit on two-diode stacks shared by both sides. CC and RZ wrap each
output back to its d node. The common-mode loop senses the outputs through rhigh and cap_cmim and sets
the whole 10 uA that feeds each d node from above. The trim DAC sinks its current from d1 or d2. Its
unit diode takes the difference current of a replica of the input pair and its tail, driven by a fixed
gate step dv = Ib R of about 29 mV, so a unit carries gm1 dv and the step referred to the input holds
over temperature and process while dv follows only the resistors.

## Results

The driver's figures come from `signoff run signoff/damtrim.toml` as `make test` runs it on a clean clone
of this revision, in ngspice with the kit's corner models. The ota is simulated as extracted from its
layout (capacitance only) and the other cells from their schematics, with estimated wire loads on the
nets between cells, which the column netlist calls extracted ota. Rows with 30 samples use the kit's
mismatch models with fixed seeds. The supply rejection runs them at each corner of CI, and the trim runs
them at 27 C with the process and supply of each corner; offset_sigma and trim_lsb take the samples at tt. The corner ff_wcs_1v08_100 (ff, 1.08 V, 100 C, resistors and
capacitors at wcs) is the worst of the crossings and is kept in CI. The verdict is SIGNOFF OPEN, only on pd_wake at
ff_wcs_1v08_100, which stands in signoff/pending after the attempts of runs/attempts/pd_wake.md, and the
wall time of the whole of CI is in runs/ci_wall_time.txt. signoff/pending lists what is not built yet
(the drawn cells other than the ota) and the targets that stand unmet. The datasheet (doc/datasheet.md) gives the
rest: noise, common-mode rejection, input and output ranges, the offset over temperature and its budget,
the model's parameters and the curves.

| row | limit | tt | slow_cold | fast_hot | ff_wcs_1v08_100 | bench | netlist |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 66 dB | 80.7 dB | 83.3 dB | 74.9 dB | 76.3 dB | ol | extracted ota |
| pm_diff | at least 55 deg | 70.5 deg | 71.6 deg | 69.4 deg | 72.3 deg | lg_dm | extracted ota |
| pm_cm | at least 50 deg | 79.8 deg | 83.2 deg | 75.5 deg | 83.4 deg | lg_cm | extracted ota |
| settle_gain2 | at most 600 ns | 185 ns | 200 ns | 178 ns | 240 ns | step2 | extracted ota |
| function_tt, function | 1.98 to 2.02 | 1.9993 | 1.9995 | 1.9986 | 1.9988 | step2 | extracted ota |
| ocm_error (worst of codes 0, +31, -31) | -15 to 15 mV | -3.6 mV | +3.8 mV | -3.9 mV | +5.7 mV | op | extracted ota |
| supply_current | at most 180 uA at tt | 115.2 uA | | | | op | extracted ota |
| startup (later of a 10 us and a 100 ns ramp, to the operating point) | at most 20 us | 0.12 us | 0.18 us | 0.11 us | 0.17 us | startup | extracted ota |
| psrr_1k, worst of 30 samples and codes +-31 | at least 60 dB | 76.2 dB | 72.4 dB | 76.3 dB | | psrr | extracted ota |
| offset_trimmed, worst of 30 samples, at 27 C | at most 0.4 mV | 0.196 mV | 0.223 mV | 0.170 mV | | trim | extracted ota |
| model_bw | at most 15 % | 0.94 % | 0.52 % | 1.65 % | 0.72 % | model | model and extracted ota |
| psrr_1m (stretch), worst of 30 samples | at least 30 dB | 43.1 dB | 39.9 dB | 45.3 dB | | psrr | extracted ota |
| thd (stretch), the circuit's own (runs/thd_accuracy.md) | at most -60 dBc | -112 dBc | | | | thd | extracted ota |
| settle_unity (stretch) | at most 600 ns | 150 ns | 150 ns | 159 ns | 157 ns | step1 | extracted ota |
| offset_sigma (reported) | | 2.28 mV | | | | trim | extracted ota |
| trim_lsb (reported), mean | | 0.403 mV | | | | trim | extracted ota |
| trim_step_m20 (project), step at -20 C against 27 C, 30 samples | -3 to 3 % | +0.23 to +1.34 % | +0.26 to +1.21 % | +0.01 to +1.26 % | | trim | extracted ota |
| trim_step_100 (project), step at 100 C against 27 C, 30 samples | -3 to 3 % | -1.48 to +0.11 % | -1.48 to -0.12 % | -1.46 to +0.51 % | | trim | extracted ota |
| trim_step (project), 30 samples at 27 C | at most 0.5 mV | 0.388 to 0.430 mV | 0.437 to 0.481 mV | 0.340 to 0.379 mV | | trim | extracted ota |
| trim_range (project), 31 steps over the sample's own offset, least of 30 | at least 1.5 | 2.45 | 2.77 | 2.15 | | trim | extracted ota |
| offset_temp (project, stretch), worst at -20 C or 100 C with the 27 C code | aim at most 0.6 mV | 0.36 mV | 0.33 mV | 0.34 mV | | trim | extracted ota |
| dac_supply_net (project), worst of 30 samples | at most 30 nA/V | 10.2 nA/V | 22.0 nA/V | 9.8 nA/V | | psrr | extracted ota |
| d1_headroom (project) | at least 0.3 V | 0.431 V | 0.493 V | 0.360 V | 0.345 V | op | extracted ota |
| ocm_error_p31, ocm_error_m31 (project) | -15 to 15 mV | +1.9 mV | +3.8 mV | +1.1 mV | +5.7 mV | op | extracted ota |
| saturated_ota (project), least VDS - VDSAT | at least 10 mV | 30.3 mV | 13.9 mV | 11.1 mV | 13.0 mV | oppoint | extracted ota |
| saturated_ota_swing (project), outputs at 0.45 V +- 0.2 V | at least 0 mV | 30.3 mV | 12.0 mV | 9.5 mV | 4.0 mV | oppoint | extracted ota |
| saturated_cmfb (project) | at least 60 mV | 161 mV | 108 mV | 64 mV | 74 mV | oppoint | extracted ota |
| saturated_bias (project), power-down switches and the wake kick left out | at least 40 mV | 153 mV | 239 mV | 41.0 mV | 40.7 mV | oppoint | extracted ota |
| model_gbw (project), the model's fitted gain-bandwidth | 5 to 12 MHz | 8.02 MHz | 7.84 MHz | 7.81 MHz | 6.57 MHz | model | model |
| split_zero (project), output at code +0 less -0 | -0.02 to 0.02 mV | 0.0000004 mV | 0.0000006 mV | 0.000013 mV | 0.000017 mV | op | extracted ota |
| pd_current (project), supply current in power-down, the higher of 20 us and 205 us after entry | at most 100 nA at tt | 21.2 nA | 0.42 nA | 1645 nA | 1478 nA | pd | extracted ota |
| pd_wake (project), to 1 % of a 400 mV step, slowest of codes 0, +31, -31 after 20 us and 205 us off | at most 1 us | 0.49 us | 0.49 us | 0.32 us | 1.05 us (missed, listed) | pd | extracted ota |

The THD figure is the circuit's third harmonic and not the transient's accuracy: it does not move when the
tolerance is tightened a hundredfold and rises with the amplitude as a third harmonic does
(runs/thd_accuracy.md). The saturation margins asked for at the crossings (about 25 mV) are not reached:
the best is 11.0 mV after three recorded attempts (runs/attempts/saturated_ota.md), 10.1 mV since the output
stage was resized so that every ota transistor also stays saturated at the settled step levels
(runs/attempts/saturated_ota_swing.md), and the row holds 10 mV. Each cell's shortest benches ran at ten
crossings of process, supply, temperature and passives before the ota was drawn (`make crossings`, on the
schematic), and again with the ota extracted. runs/crossings_before.md shows the design that had no room
there, and runs/crossings.md the mended and drawn one. The operating point of every transistor at tt is in
doc/operating_point.md.

### The model

model/damtrim.va models the amplifier (the driver less its feedback network) in Verilog-A for OpenVAF: a
slew-limited first stage with the dominant pole, a second pole and a zero, a gain that falls with the
output's swing, the output common mode held to vocm by its own loop, the input offset and the trim step, the
input capacitance and the idle current, which pd turns off while it releases the outputs. The command bench model characterises the transistors at each corner
of CI, fits the model, closes both at gain 2 with fbnet and 2 pF per side, and prints their -3 dB
bandwidths (row model_bw). CI compiles the model from source. The model's default offset (model/offset.vams)
is the sigma of the trim run, written by `make model-offset`. `make records` runs the records too long for
CI through the model: THD at three amplitudes, the DC transfer and the trim search on 1000 offset draws
(runs/records.md). The planted fault cc_tenth is caught twice, by pm_diff and, as cc_tenth_model, by
model_gbw.

### The drawn ota

![ota layout](doc/ota_layout.png)

The ota core is drawn by layout/ota.py, a klayout.db script that places the kit's PCells and draws the
wires between them. M1 and M2 are in common centroid (ABBA over BAAB) with dummies, M3 to M6 are
interdigitated in one row of 4/2 um units with dummies at the ends, and side 2 is the mirror image of
side 1 about the vertical centre line, with the shared stack devices on it. The six power-down switches sit beside
the nodes they pull, mirrored on the two sides, and add about 1.3 fF to each of d1, d2, gp1 and gp2
(Magic's extraction before and after, and the switches' junctions from a small ac run at tt). `make gds` writes
build/gds/ota.gds, which is never committed, and `make layout-png` redraws the picture. The core is
93.2 by 154.7 um (0.0144 mm2).

`signoff run signoff/damtrim_ota.toml` judges it alone, with bias and cmfb from their schematics and the
driver's loads. Its verdict is SIGNOFF OPEN, with only the two rule rows below open.

| check or row | limit | result | netlist |
|---|---|---|---|
| drc (the kit's KLayout deck) | no violation | clean | layout |
| lvs (Magic and netgen) | match | 37 devices and 15 ports match | layout |
| dc_gain (ota_ol) | at least 66 dB | 80.7 dB at tt, 83.3 dB at slow_cold, 75.1 dB at fast_hot | extracted |
| layout_via (planted fault) | caught | lvs fails | layout |
| lu_b_distance (project, own script) | at most 20 um | 12.15 um | layout |
| wide_space (project, own script) | no space under the wide-line rules | none | layout |

signoff refuses the figures of the command bench that measures LU.b and the wide-line spacing, because
it reads the GDS and not the netlist. Those two rows stand in signoff/pending with that reason, and
`make rules` (run by `make test`) prints the same figures and fails on any violation.

## Use

```
make gds         # build/gds/ota.gds from layout/ota.py
make model       # build/model/damtrim.osdi from model/damtrim.va (OpenVAF)
make test        # what CI runs: the Python tests, the GDS, the model, the rule figures, signoff run on each configuration, signoff/pending
make datasheet   # every run the datasheet names, its curves, and doc/datasheet.md
make records     # the records too long for CI, through the model (runs/records.md)
make demo        # the gain-2 step at tt (doc/step2_tt.png) and the trim search on the mismatch samples
make crossings   # each cell's shortest benches at the crossings, outside CI (runs/crossings.md)
```

`make sim BENCH=lg_dm CORNER=fast_hot` runs one bench at one corner, `make oppoint` rewrites
doc/operating_point.md, `make layout-png` doc/ota_layout.png, `make model-offset` the model's default
offset (model/offset.vams) from the trim run, and `make thd-accuracy` the runs of runs/thd_accuracy.md.

The project needs `signoff`, the project's sign-off command, ngspice 45 with libngspice, OpenVAF, the IHP
SG13G2 kit under `$PDK_ROOT` with its KLayout PCells, and Python 3 with the packages in requirements.txt.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.40 V |
| outp, outn | output | differential output, common mode at vocm, 2 pF per side |
| vocm | input | output common-mode reference, 0.45 V |
| ib | bias | 1 uA drawn out of this pin by the reference |
| t5 | input | trim sign: 1 steers the DAC to d1, which lowers (outp - outn) |
| t4..t0 | input | trim magnitude, t0 the LSB |
| pd | input | power-down, 1 = off; ib may keep flowing, to vss |
| vdd, vss | supply | 1.08 to 1.32 V |

The driver level (ip/driver.spice) also brings out cmo and cmg, the break of the common-mode loop. The
macro (ip/damtrim.spice) joins them.

## Trim

With the inputs shorted at 0.40 V at 27 C, damtrim.trim reads the differential output at magnitude 0 to
choose t5, searches t4..t0 on the output's sign, then measures the found code and the next one across
the sign change and keeps the smaller output. A whole search runs in one ngspice session through
libngspice, and it refuses a missing, non-finite or garbled measurement with an error rather than a
code. Offsets are referred to the driver input, as the output over the closed-loop gain measured in the
same session.

The trim bench then keeps the code and moves the same session to -20 C and to 100 C, where it reads the
step and the offset that the code leaves. Because the DAC's unit follows stage 1's transconductance, the
step stays within -1.48 to +1.34 % of its 27 C value over the 90 trims of CI (trim, extracted ota), where
a unit that was a fixed share of ib grew by 16.5 % at 100 C and fell by 10.5 % at -20 C (a scratch run of
the earlier DAC at tt, doc/design_notes.md). A part trimmed at 27 C still keeps the untrimmed offset's own
drift and up to half a step, so the offset over temperature is printed against an aim of 0.6 mV (0.36 mV
at worst) and not held to 0.4 mV, which the specification asks at 27 C only.

The DAC's full-scale current follows vdd as stage 1's tail does (40 to 266 nA/V over the corners and
samples, psrr), so that the correction at the input does not. What stage 1 does not follow, the only
part that reaches the output, is at most 22.0 nA/V (row dac_supply_net). A DAC current held still against
vdd read 56.8 dB of supply rejection at slow_cold in a scratch run, below the 60 dB limit, because stage
1's transconductance itself moves by about 15 % a volt there; the target of under 30 nA/V on the raw
current is therefore listed in signoff/pending as not adopted.

## Power-down

pd (1 = off) cuts every current from vdd: ib is switched to vss, so the reference may keep drawing its
1 uA from vss, the bias lines go to the rails, the floating pairs' stacks are clamped together with the
gate pulls, and d1, d2, gp1, gp2, cmo and the trim DAC's lines za and nb are pulled. No switch sits in a
signal path. On waking, a kick in bias sinks vbp and vcp until a copy of the reference diode on vbp
outruns a weak pull-down, and a kick in the trim DAC drives za until it is within about 19 mV of nb.
Both end on what they sense, never on a timer, and draw nothing in power-down.

The figures below come from the pd bench of `signoff run signoff/damtrim.toml` in CI, with the ota
extracted. In power-down the supply draws 21.2 nA at tt, within the 100 nA of the row pd_current. The
wake to 1 % of a 400 mV output step takes at most 0.49 us at tt and slow_cold and 0.32 us at fast_hot
over codes 0, +31 and -31, and 1.05 us at ff_wcs_1v08_100, where the row pd_wake
(at most 1 us) is missed and listed. There the trim DAC's za rests 28 mV above nb, so its kick ends
46 mV short and za climbs the rest on the DAC's own current (runs/attempts/pd_wake.md). The datasheet
gives each code and off time at each corner, and how to sequence pd around a sample. The planted fault
pd_stack_open, the ota with its vbp2 clamp left out, draws 1762 nA 20 us after entry at tt in the
same signoff run's rerun of pd on the patched copy, and is caught by pd_current.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a cell (ota, cmfb, bias, trimdac, fbnet) and the levels driver and damtrim |
| layout/ | the klayout.db script of each drawn cell (ota) |
| model/ | the Verilog-A model of the amplifier and its generated default offset |
| benches/ | plain ngspice decks, one a bench |
| damtrim/ | the trim search, the decks and sessions of the command benches, the figures each bench's post step prints, the model bench and its fit, the records, the operating-point report, the datasheet's figures and curves, the layout rule figures, the crossings record and the layout picture |
| signoff/ | the sign-off configurations (damtrim, damtrim_ota), the locked limits they include, and the pending list |
| corners/ | the crossings and datasheet configurations, which add corners and benches to signoff/damtrim.toml outside CI |
| tests/ | unit tests, their case files (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the datasheet and its source, design review, design notes, operating point, plots |
| runs/ | wall time of CI runs, the crossings records, the records through the model, the THD accuracy record and the recorded attempts (runs/attempts/) |
