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
of this revision, in ngspice with the kit's corner models. Every cell is simulated as extracted from its
layout (capacitance only), with the top's wiring on the nets between the cells as loads taken from the
extracted macro, which the column netlist calls extracted cells. Rows with 30 samples use the kit's
mismatch models with fixed seeds. The supply rejection runs them at each corner of CI, and the trim runs
them at 27 C with the process and supply of each corner; offset_sigma and trim_lsb take the samples at tt.
The corner ff_wcs_1v08_100 (ff, 1.08 V, 100 C, resistors and capacitors at wcs) is the worst of the
crossings and is kept in CI. The verdict is SIGNOFF OPEN, only on the project row trim_range at fast_hot, which stands in signoff/pending after the attempts of runs/attempts/trim_range.md. The wall time of the whole of CI is in runs/ci_wall_time.txt.
signoff/pending lists the rows and targets that stand unmet. The datasheet (doc/datasheet.md) gives the
rest: noise, common-mode rejection, input and output ranges, the offset over temperature and its budget,
the model's parameters and the curves.

| row | limit | tt | slow_cold | fast_hot | ff_wcs_1v08_100 | bench | netlist |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 66 dB | 80.7 dB | 83.4 dB | 74.9 dB | 76.3 dB | ol | extracted cells |
| pm_diff | at least 55 deg | 70.2 deg | 71.3 deg | 69.1 deg | 72.1 deg | lg_dm | extracted cells |
| pm_cm | at least 50 deg | 77.8 deg | 81.4 deg | 73.3 deg | 81.6 deg | lg_cm | extracted cells |
| settle_gain2 | at most 600 ns | 182 ns | 197 ns | 175 ns | 238 ns | step2 | extracted cells |
| function_tt, function | 1.98 to 2.02 | 1.9993 | 1.9995 | 1.9986 | 1.9988 | step2 | extracted cells |
| ocm_error (worst of codes 0, +31, -31) | -15 to 15 mV | -3.6 mV | +3.9 mV | -3.9 mV | +5.7 mV | op | extracted cells |
| supply_current | at most 180 uA at tt | 115.2 uA | | | | op | extracted cells |
| startup (later of a 10 us and a 100 ns ramp, to the operating point) | at most 20 us | 0.13 us | 0.19 us | 0.11 us | 0.17 us | startup | extracted cells |
| psrr_1k, worst of 30 samples and codes +-31, ideal 1 uA source on ib | at least 60 dB | 76.6 dB | 72.8 dB | 77.0 dB | | psrr | extracted cells |
| offset_trimmed, worst of 30 samples, at 27 C | at most 0.4 mV | 0.205 mV | 0.228 mV | 0.179 mV | | trim | extracted cells |
| model_bw | at most 15 % | 0.99 % | 0.55 % | 1.73 % | 0.76 % | model | model and extracted cells |
| psrr_1m (stretch), worst of 30 samples, ideal 1 uA source on ib | at least 30 dB | 41.2 dB | 38.6 dB | 43.1 dB | | psrr | extracted cells |
| thd (stretch), the circuit's own (runs/thd_accuracy.md) | at most -60 dBc | -112 dBc | | | | thd | extracted cells |
| settle_unity (stretch) | at most 600 ns | 151 ns | 151 ns | 160 ns | 160 ns | step1 | extracted cells |
| offset_sigma (reported) | | 3.11 mV | | | | trim | extracted cells |
| trim_lsb (reported), mean | | 0.404 mV | | | | trim | extracted cells |
| trim_step_m20 (project), step at -20 C against 27 C, 30 samples | -3 to 3 % | +0.31 to +1.17 % | +0.20 to +1.07 % | +0.21 to +1.05 % | | trim | extracted cells |
| trim_step_100 (project), step at 100 C against 27 C, 30 samples | -3 to 3 % | -1.28 to -0.14 % | -1.31 to -0.28 % | -1.19 to +0.16 % | | trim | extracted cells |
| trim_step (project), 30 samples at 27 C | at most 0.5 mV | 0.384 to 0.432 mV | 0.434 to 0.484 mV | 0.334 to 0.381 mV | | trim | extracted cells |
| trim_range (project), 31 steps over the sample's own offset, least of 30 | at least 1.5 | 1.59 | 1.78 | 1.400 (missed, listed) | | trim | extracted cells |
| offset_temp (project, stretch), worst at -20 C or 100 C with the 27 C code | aim at most 0.6 mV | 0.43 mV | 0.40 mV | 0.45 mV | | trim | extracted cells |
| dac_supply_net (project), worst of 30 samples | at most 30 nA/V | 8.5 nA/V | 25.9 nA/V | 8.6 nA/V | | psrr | extracted cells |
| d1_headroom (project) | at least 0.3 V | 0.431 V | 0.493 V | 0.360 V | 0.345 V | op | extracted cells |
| ocm_error_p31, ocm_error_m31 (project) | -15 to 15 mV | +1.9 mV | +3.9 mV | +1.1 mV | +5.7 mV | op | extracted cells |
| saturated_ota (project), least VDS - VDSAT | at least 10 mV | 30.3 mV | 13.9 mV | 11.1 mV | 13.0 mV | oppoint | extracted cells |
| saturated_ota_swing (project), outputs at 0.45 V +- 0.2 V | at least 0 mV | 30.3 mV | 12.0 mV | 9.5 mV | 4.0 mV | oppoint | extracted cells |
| saturated_cmfb (project) | at least 60 mV | 161 mV | 108 mV | 64 mV | 74 mV | oppoint | extracted cells |
| saturated_bias (project), power-down switches and the wake kick left out | at least 40 mV | 153 mV | 239 mV | 41.0 mV | 40.7 mV | oppoint | extracted cells |
| model_gbw (project), the model's fitted gain-bandwidth | 5 to 12 MHz | 8.01 MHz | 7.83 MHz | 7.80 MHz | 6.57 MHz | model | model |
| split_zero (project), output at code +0 less -0 | -0.02 to 0.02 mV | 0.00000005 mV | 0.00000001 mV | 0.00002 mV | 0.000024 mV | op | extracted cells |
| pd_current (project), supply current in power-down, the higher of 20 us and 205 us after entry | at most 100 nA at tt | 21.1 nA | 0.56 nA | 1644 nA | 1477 nA | pd | extracted cells |
| pd_wake (project), to 1 % of a 400 mV step, slowest of codes 0, +31, -31 after 20 us and 205 us off, ideal 1 uA source on ib | at most 1 us | 0.52 us | 0.76 us | 0.80 us | 0.73 us | pd | extracted cells |

The THD figure is the circuit's third harmonic and not the transient's accuracy: it does not move when the
tolerance is tightened a hundredfold and rises with the amplitude as a third harmonic does
(runs/thd_accuracy.md). The saturation margins asked for at the crossings (about 25 mV) are not reached:
the best is 11.0 mV after three recorded attempts (runs/attempts/saturated_ota.md), 10.1 mV since the output
stage was resized so that every ota transistor also stays saturated at the settled step levels
(runs/attempts/saturated_ota_swing.md), and the row holds 10 mV. Each cell's shortest benches ran at ten
crossings of process, supply, temperature and passives before the ota was drawn (`make crossings`, on the
schematic), and again at twelve crossings with every cell extracted. runs/crossings_before.md shows the design that had no room
there, and runs/crossings.md the mended and drawn one. Once a bench read the rest at the crossings, the
trim DAC's wake kick was found running at rest with slow transistors, and oscillating with za, until its
comparator was given hysteresis. corners/crossings.toml keeps that case as rows on the bench rest (the
kick off and the outputs still at rest at codes 0, +31 and -31) and on step2 at codes +31 and -31, at
two more crossings (ss with bcs passives at 1.32 V and 100 C, and at 1.2 V and 27 C), and `make
crossings` also runs rest at every supply and temperature of each process and passives, and on 30
samples where za rests closest to the kick's start. At the new crossing ss_bcs_1v32_100, cmfb's least
saturation margin is 56.4 mV, under the 60 mV of the project row saturated_cmfb, and it stands in
signoff/pending. The operating point of every transistor at tt is in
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

### The drawn macro

![damtrim layout](doc/damtrim_layout.png)

Every cell is drawn by its own klayout.db script in layout/, which places the kit's PCells and draws the
wires between them with the matching the cell needs, on Metal1 to Metal3 (Metal5 and TopMetal1 only for
MIM plates). layout/draw.py holds the drawing primitives that the scripts share, and layout/damtrim.py
places the five cells and draws each net between them by hand on Metal4 and Metal5. The ota's script moved onto
the shared primitives with its GDS unchanged: a KLayout XOR of the GDS before and after the move found no
difference on any layer or label (a scratch script). `make gds` writes
every GDS under build/gds and the macro's LEF under build/lef, none of which is committed, and
`make layout-png` redraws the pictures. The macro is 200.6 by 366.2 um (0.0735 mm2).

| cell | matching as drawn | size (um) | configuration | its row on the extracted cell |
|---|---|---|---|---|
| ota | input pair in common centroid (ABBA over BAAB) with dummies, M3 to M6 interdigitated in 4/2 um units, side 2 the mirror image of side 1 | 93.2 x 154.7 | signoff/damtrim_ota.toml | dc_gain (ota_ol) |
| fbnet | twelve half units in one column, D C B A D C C D A B C D from the bottom, so Rin and Rf of both sides share the array's centre, dummies at the ends | 61.2 x 31.0 | signoff/damtrim_fbnet.toml | function (step2) |
| cmfb | M27 and M28 in common centroid, RS1 and RS2 side by side between dummies, CS1 and CS2 adjacent | 27.0 x 139.0 | signoff/damtrim_cmfb.toml | pm_cm (lg_cm) |
| bias | MB, MB1 and MB4 interdigitated in one row of 4/2 um units, MB2 and MB3 in another, RN and RP beside them | 55.0 x 71.2 | signoff/damtrim_bias.toml | supply_current (op) |
| trimdac | the 31 units, the diode's 61 fingers and the twin's 31 in one array of 65 rows, every binary group's centroid on the array's centre, dummy rows around it, tie rows at its ends and two across it | 88.6 x 160.6 | signoff/damtrim_trimdac.toml | psrr_1k (psrr, 30 samples at each corner) |

The top places fbnet above the ota's inputs, cmfb beside its outputs, bias to its left and the trim DAC
below it, with d1 and d2 mirror images of each other down to it (9.0 fF of top wiring on each). The
code pins leave the DAC on the bottom edge, and pd enters the bias cell on the left edge and reaches the
ota and the DAC through their own columns, away from ip, in, d1, d2, gp1 and gp2. vdd and vss run on
straps along the left edge, with a vss strap along the top for fbnet's substrate rails.

Each cell is signed alone by its configuration of kind analog, with its locked row simulated on that
cell extracted and the others from their schematics, and the whole macro by signoff/damtrim_macro.toml,
whose row settle_gain2 simulates the macro extracted as one block. The macro's LVS reads ip/damtrim.spice,
which joins the five cells and holds devices only, while the benches read ip/driver.spice, the same cells
with the top's wiring on the nets between them as loads. `make wire-loads` takes those loads from the
macro's extraction less the cells' own (runs/wire_loads.txt), and a unit test holds the two netlists equal
but for the loads. The table gives each configuration's `signoff run` in CI, on a clean clone of this
revision, and the project's own rule script on every GDS.

| check or row | limit | result | netlist |
|---|---|---|---|
| drc of every cell and the macro (the kit's KLayout deck) | no violation | clean | layout |
| lvs of every cell and the macro (Magic and netgen) | match | every cell and the macro match (ota 37 devices, fbnet 12, cmfb 12, bias 27, trimdac 83, macro 171) | layout |
| lef (damtrim_macro) | pins on their nets' metal, the rest under OBS | passed, and views/damtrim.lef equals the built one | layout |
| settle_gain2 (damtrim_macro, step2) | at most 600 ns | 175 to 198 ns over tt, slow_cold and fast_hot | whole macro extracted |
| function (damtrim_fbnet, step2) | 1.98 to 2.02 | 1.9986 to 1.9995 over tt, slow_cold and fast_hot | fbnet extracted |
| pm_cm (damtrim_cmfb, lg_cm) | at least 50 deg | 72.9 to 81.2 deg over tt, slow_cold and fast_hot | cmfb extracted |
| supply_current (damtrim_bias, op) | at most 180 uA | 115.2 uA at tt | bias extracted |
| psrr_1k (damtrim_trimdac, psrr), ideal 1 uA source on ib | at least 60 dB | 73.1 dB at worst (slow_cold), every sample at each corner | trimdac extracted |
| dc_gain (damtrim_ota, ota_ol) | at least 66 dB | 75.1 to 83.4 dB over tt, slow_cold and fast_hot | ota extracted |
| layout_via (planted fault, damtrim_ota) | caught | lvs fails | layout |
| lu_b_distance (project, own script, every GDS) | at most 20 um | 12.15 um at worst (the ota) | layout |
| wide_space (project, own script, every GDS) | no space under the wide-line rules | none | layout |

signoff refuses the figures of the command bench that measures LU.b and the wide-line spacing, because
it reads the GDS and not the netlist. Those two rows stand in signoff/pending under damtrim_ota with
that reason, and `make rules` (run by `make test`) measures every GDS, the macro's too, and fails on
any violation. It judges LU.b on every part of each N+ area outside a well, the channel under a gate
included, as the rule is written; the kit's deck flags only an N+ area with no tie within 20 um at all.

### Views for the integrator

| view | file | made by |
|---|---|---|
| GDS of the macro and of each cell | build/gds/damtrim.gds, build/gds/CELL.gds | `make gds` from layout/ |
| LEF abstract | views/damtrim.lef (committed), build/lef/damtrim.lef | `make gds`, python3 -m damtrim.lef from the macro's GDS; signoff checks it and holds the committed copy equal to the built one |
| blackbox Verilog | views/damtrim.v | hand-written |
| xschem symbol | views/damtrim.sym | hand-written |
| SPICE netlist | ip/damtrim.spice and the cell files it includes | hand-written |
| extracted netlist | build/extracted/damtrim.spice | `signoff extract signoff/damtrim_macro.toml damtrim` |
| Verilog-A model of the amplifier | model/damtrim.va | hand-written, `make model` compiles it |

A unit test holds the Verilog module's, the symbol's and the LEF's pins to the .subckt line of
ip/damtrim.spice, in its order. Pins on the outline, in um from the macro's lower left corner:

| pin | layer | edge | position |
|---|---|---|---|
| inp, inn | Metal5 | top | x = 94.5, 146.7 |
| outn, outp | Metal5 | top | x = 111.1, 130.1 |
| vocm | Metal4 | right | y = 316.1 |
| ib, pd | Metal4 | left | y = 245.6, 251.9 |
| t0 to t4, t5 | Metal4 | bottom | x = 133.8, 137.8, 141.8, 145.8, 149.8, 164.4 |
| vss, vdd | Metal5 | straps on the left | x = 1.5, 4.5, from the bottom edge |

## Use

```
make gds         # every cell's GDS from layout/, the macro's GDS and its LEF (build/gds, build/lef)
make model       # build/model/damtrim.osdi from model/damtrim.va (OpenVAF)
make test        # what CI runs: the Python tests, the GDS, the model, the rule figures, signoff run on each configuration, signoff/pending
make datasheet   # every run the datasheet names, its curves, and doc/datasheet.md
make records     # the records too long for CI, through the model (runs/records.md)
make demo        # the gain-2 step at tt (doc/step2_tt.png) and the trim search on the mismatch samples
make crossings   # each cell's shortest benches at the crossings, outside CI (runs/crossings.md)
```

`make sim BENCH=lg_dm CORNER=fast_hot` runs one bench at one corner, `make oppoint` rewrites
doc/operating_point.md, `make layout-png` doc/ota_layout.png and doc/damtrim_layout.png, `make wire-loads`
runs/wire_loads.txt, `make model-offset` the model's default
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
step stays within -1.31 to +1.17 % of its 27 C value over the 90 trims of CI (trim, extracted cells), where
a unit that was a fixed share of ib grew by 16.5 % at 100 C and fell by 10.5 % at -20 C (a scratch run of
the earlier DAC at tt, doc/design_notes.md). A part trimmed at 27 C still keeps the untrimmed offset's own
drift and up to half a step, so the offset over temperature is printed against an aim of 0.6 mV (0.45 mV
at worst) and not held to 0.4 mV, which the specification asks at 27 C only.

The DAC's full-scale current follows vdd as stage 1's tail does (38 to 281 nA/V over the corners and
samples, psrr), so that the correction at the input does not. What stage 1 does not follow, the only
part that reaches the output, is at most 25.9 nA/V (row dac_supply_net). A DAC current held still against
vdd read 56.8 dB of supply rejection at slow_cold in a scratch run, below the 60 dB limit, because stage
1's transconductance itself moves by about 15 % a volt there; the target of under 30 nA/V on the raw
current is therefore listed in signoff/pending as not adopted.

## Power-down

pd (1 = off) cuts every current from vdd: ib is switched to vss, so the reference may keep drawing its
1 uA from vss, the bias lines go to the rails, the floating pairs' stacks are clamped together with the
gate pulls, and d1, d2, gp1, gp2, cmo and the trim DAC's lines za and nb are pulled. No switch sits in a
signal path. On waking, a kick in bias sinks vbp and vcp until a copy of the reference diode on vbp
outruns a weak pull-down, and a kick in the trim DAC drives za until it is within about 6 mV of nb.
Both end on what they sense, never on a timer, and draw nothing in power-down. The trim DAC's kick
starts only once za falls 48 to 79 mV below nb, cold to hot (a scratch probe on the schematic,
doc/design_notes.md), because za rests up to 39 mV below nb with slow transistors and low-resistance
passives (`make crossings`, runs/crossings.md), and a kick that started nearer would run at rest.

The figures below come from the pd bench of `signoff run signoff/damtrim.toml` in CI, with every
cell extracted. In power-down the supply draws 21.1 nA at tt, within the 100 nA of the row
pd_current. The wake to 1 % of a 400 mV output step takes at most 0.52 us at tt, 0.76 us at
slow_cold, 0.80 us at fast_hot and 0.73 us at ff_wcs_1v08_100 over codes 0, +31 and -31 with an
ideal 1 uA source on ib, within the 1 us of the row pd_wake (its attempts are in
runs/attempts/pd_wake.md). The datasheet gives each code and off time at each corner, and how to
sequence pd around a sample. The planted fault pd_stack_open, the ota with its vbp2 clamp left out,
draws 1761 nA 20 us after entry at tt in the same signoff run's rerun of pd on the patched copy, and
is caught by pd_current.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a cell (ota, cmfb, bias, trimdac, fbnet), the macro (damtrim, devices only) and the benches' levels with the top's wire loads (driver) |
| layout/ | the klayout.db script of each cell and of the macro, and the drawing primitives they share (draw.py) |
| views/ | the integrator's views: the committed LEF, the blackbox Verilog module and the xschem symbol |
| model/ | the Verilog-A model of the amplifier and its generated default offset |
| benches/ | plain ngspice decks, one a bench |
| damtrim/ | the trim search, the decks and sessions of the command benches, the figures each bench's post step prints, the model bench and its fit, the records, the operating-point report, the datasheet's figures and curves, the layout rule figures, the LEF writer, the wire loads of the top, the crossings record and the layout pictures |
| signoff/ | the sign-off configurations (damtrim, one for each drawn cell, damtrim_macro), the locked limits they include, and the pending list |
| corners/ | the crossings and datasheet configurations, which add corners and benches to signoff/damtrim.toml outside CI |
| tests/ | unit tests, their case files (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the datasheet and its source, design review, design notes, operating point, plots |
| runs/ | wall time of CI runs, the crossings records, the records through the model, the THD accuracy record and the recorded attempts (runs/attempts/) |
