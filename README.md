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
                 ib ─► bias ─► vbp vcp vgn vcn
  feedback (fbnet): Rf from outn to ip, Rf from outp to in
```

(outp - outn) = +2 (inp - inn). The OTA's stage 1 is a PMOS pair on NMOS diodes, copied with a gain of 2
into the cascoded nodes d1 and d2. Each d node drives the NMOS output MN1 directly and the PMOS output MP1
through a floating pair, whose gates sit on two-diode stacks shared by both sides. CC and RZ wrap each
output back to its d node. The common-mode loop senses the outputs through rhigh and cap_cmim and sets
8 of the 10 uA that feed each d node from above.

## Results

Every figure is from the schematic (no cell is drawn yet), in ngspice with the kit's corner models, from
`signoff run signoff/damtrim.toml` as `make test` runs it on a clean clone of this revision (verdict
SIGNOFF OPEN, with only model_bw open; its wall time is in runs/ci_wall_time.txt). `signoff sim` of each
bench at each corner gave the same figures. Rows with 30 samples run at tt with the kit's mismatch models
and fixed seeds.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| dc_gain | at least 66 dB | 82.5 dB | 84.2 dB | 75.9 dB | ol |
| pm_diff | at least 55 deg | 76.6 deg | 74.8 deg | 77.6 deg | lg_dm |
| pm_cm | at least 50 deg | 85.7 deg | 86.0 deg | 84.0 deg | lg_cm |
| settle_gain2 | at most 600 ns | 228 ns | 227 ns | 238 ns | step2 |
| function_tt, function | 1.98 to 2.02 | 1.9995 | 1.9995 | 1.9989 | step2 |
| ocm_error (worst of codes 0, +31, -31) | -15 to 15 mV | -3.8 mV | +5.1 mV | -6.7 mV | op |
| supply_current | at most 180 uA at tt | 103.5 uA | 81.3 uA | 129.4 uA | op |
| startup (after the ramp reaches 90 %) | at most 20 us | 0 us | 0 us | 0 us | startup |
| psrr_1k, worst of 30 samples | at least 60 dB | 64.6 dB | | | psrr |
| offset_trimmed, worst of 30 samples | at most 0.4 mV | 0.204 mV | | | trim |
| psrr_1m (stretch), worst of 30 samples | at least 30 dB | 47.5 dB | | | psrr |
| thd (stretch) | at most -60 dBc | -120 dBc | | | thd |
| settle_unity (stretch) | at most 600 ns | 133 ns | 128 ns | 141 ns | step1 |
| offset_sigma (reported) | | 3.43 mV | | | trim |
| trim_lsb (reported), mean | | 0.416 mV | | | trim |
| model_bw | at most 15 % | not built | | | model |
| d1_headroom (project) | at least 0.3 V | 0.460 V | 0.527 V | 0.372 V | op |
| ocm_error_p31, ocm_error_m31 (project) | -15 to 15 mV | +3.5 mV | +5.1 mV | +2.1 mV | op |
| saturated_ota (project), least VDS - VDSAT | at least 0 mV | 16.8 mV | 11.1 mV | 3.6 mV | oppoint |
| saturated_cmfb (project) | at least 0 mV | 160 mV | 107 mV | 58 mV | oppoint |
| saturated_bias (project) | at least 0 mV | 153 mV | 239 mV | 41 mV | oppoint |

The outputs settle within 10 mV while the supply is still ramping, 5.7 to 8.5 us after it starts, so
startup reads 0 us. The THD figure is near the accuracy of the transient. Every transistor of ota, cmfb and
bias is saturated at idle at all three corners; the project rows d1_headroom, saturated_ota,
saturated_cmfb, saturated_bias, ocm_error_p31 and ocm_error_m31 in signoff/damtrim.toml hold that and the
review's headroom and trim cases (the table at tt is in doc/operating_point.md). What is not built yet, and every row not met, stands in signoff/pending.

## Use

```
make demo    # the gain-2 step at tt (doc/step2_tt.png) and the trim search on the mismatch samples
make test    # what CI runs: the Python tests, signoff run on signoff/damtrim.toml, then signoff/pending
```

`make sim BENCH=lg_dm CORNER=fast_hot` runs one bench at one corner, and `make oppoint` rewrites
doc/operating_point.md.

The project needs `signoff`, the project's sign-off command, and ngspice 45 with libngspice, the IHP
SG13G2 kit under `$PDK_ROOT` and Python 3 with the packages in requirements.txt. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.40 V |
| outp, outn | output | differential output, common mode at vocm, 2 pF per side |
| vocm | input | output common-mode reference, 0.45 V |
| ib | bias | 1 uA drawn out of this pin by the reference |
| t5 | input | trim sign: 1 steers the DAC to d1, which lowers (outp - outn) |
| t4..t0 | input | trim magnitude, t0 the LSB |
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

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a cell (ota, cmfb, bias, trimdac, fbnet) and the levels driver and damtrim |
| benches/ | plain ngspice decks, one a bench |
| damtrim/ | the trim search, the figures each bench's post step prints, the operating-point report |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| tests/ | unit tests, their case files (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review, design notes, operating point, plots |
| runs/ | wall time of CI runs |
