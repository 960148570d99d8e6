# Design notes

Each failure met while the first-cut driver was brought up, with its symptom, cause and fix. Figures are
from the schematic, in `signoff sim signoff/damtrim.toml BENCH --corner CORNER` runs unless another run
is named. Runs in scratch decks outside the project are named as such.

## ota

| symptom | cause | fix |
|---|---|---|
| The d nodes received 8.8 uA from M5 and M7 instead of 10 uA (scratch op of ota, bias and fbnet at tt, with an ideal common-mode stand-in in the scratch deck). | M5 had only 0.13 V of VDS under a 10 um cascode at 1 uA/um. | M7 and M8 widened, and later lengthened (below). |
| The output common mode moved by 7.4 mV between code 0 and codes +31 and -31 (op, tt). | Full-scale trim sinks about 1.5 uA from one d node, half of it common mode, which M11 and M12 must supply through the loop's transconductance of about 100 uA/V. | M11 and M12 carry 8 of the 10 uA at each d node, which sets the transconductance, and M9 is sized to centre the error between code 0 and full scale: -3.8 mV and +3.5 mV at tt. |
| DC gain was 66.8 dB at fast_hot against the 66 dB limit (ol). Stage 1 gave 43.4 dB and stage 2 23.3 dB (scratch copy of the ol deck with d1 and d2 saved). | The bottom cascode M7 (l = 1 um) over M5 at 0.16 V limited the resistance at d1 when hot. Longer upper sources M11 and M13 were tried first and lowered the gain to 65.7 dB, so they were not the limit. | M7 and M8 at 40/2 um, and the NMOS cascode drop raised: 71.5 dB, then 75.9 dB once every cascode was saturated. |
| At slow_cold the floating pair had 93 mV of VDS against 96 mV of VDSAT, and the PMOS source feeding the NMOS stack was in triode (oppoint). | VGS(MS1) + VGS(MS2) left too little of 1.08 V. | MS1 and MN1 made 1.43 times wider and MS2, M15 and M16 twice as wide. d1 at fast_hot fell from 0.40 V to 0.37 V, still above 0.3 V. |
| At fast_hot the PMOS cascodes M13 and M14 were in triode, with 116 mV of VSD against 157 mV (oppoint). | MP1's VSG is only 0.30 V when fast and hot, and it must hold M9 and M13 in saturation. A wider M13 alone moved the shortage to M9. | MP1, MP2 and MS3 at l = 0.5 um, which raises their VSG by about 15 mV at fast_hot but only 4 mV at slow_cold. M13 and M14 at 60 um in weak inversion. The PMOS cascode drop was cut to about 80 mV and the NMOS drop set to about 0.18 V. Every transistor of ota, cmfb and bias is now saturated at all three corners. |

## cmfb

| symptom | cause | fix |
|---|---|---|
| M32 carried 2.80 uA against M29's 2.00 uA, so M11 carried 10.75 uA (scratch cell deck at tt). | Strong drain-voltage dependence of the lv NMOS near weak inversion, with M32 at 0.77 V VDS and M29 at 0.27 V. | M29, M30 and M32 at 0.5/3 um. The remaining +4 % in M32 offsets what M11 loses at its lower VSD. |
| The transconductance to M11 fell 3 dB at 9.3 MHz (scratch cell deck). | An 80/1 um pair put about 240 fF on vsen against the two 250 fF detector capacitors. | Pair at 40/0.5 um: the transconductance now falls 3 dB at about 20 MHz. |
| M27 had 30 mV of saturation margin at fast_hot with an 80/0.3 um pair (scratch cell deck). | A very wide pair has a low VSG when hot, under a 0.44 V NMOS diode. | The 40/0.5 um pair keeps 74 mV. |
| gm/Id fell for single-finger PMOS devices 40 um wide (scratch cell deck). | How the model treats very wide fingers. | About 10 um a finger (ng = 4). |

## trimdac

| symptom | cause | fix |
|---|---|---|
| 44 nA flowed at code 0 at fast_hot, and the 8 against 7 step was 0.72 LSB (scratch cell deck). | Long lv NMOS switches (1/0.5 um) have a threshold near 0.07 V when fast and hot and leak about 12 nA/um. | Switches at l = 0.13 um, 0.3 to 1.2 um wide: 3.4 to 4.5 nA at code 0. |
| Full scale moved by about 10 % between d = 0.3 V and 0.5 V with 2/8 um units (scratch cell deck). | Drain-voltage dependence of the lv NMOS in weak inversion. | 0.4/40 um units in moderate inversion: 2.4 %. |
| Full scale moved 58 nA per volt of vdd at slow_cold (scratch cell deck). | The copy's drain headroom follows vcp, which moves 0.10 to 0.13 V per volt of vdd, and the steering switch's drop follows vdd. | A 16/0.5 um cascode and 2 um steering switches: 20 nA/V at tt and 45.5 nA/V at slow_cold. |
| The 16 against 15 step was 0.944 LSB at slow_cold with d = 0.5 V (scratch cell deck). | Equal 0.3 um switches drop more as the group current grows. | Switch widths follow the group current: 1.006 LSB. |
| The PMOS copy gave 0.97 to 0.99 uA, not 1 uA (scratch cell deck). | Its drain sits about 0.25 V from vdd, unlike the bias cell's diode. | Absorbed in the width of the DAC's diode, which sets the LSB in one place. |

## Benches and tools

| symptom | cause | fix |
|---|---|---|
| The psrr measure at 1 MHz found nothing. | `ac dec 1 1k 1meg` ends a rounding error short of 1 MHz. | The sweep runs from 500 Hz to 2 MHz and the measure interpolates. |
| The psrr deck could not echo its 1 kHz gains. | A measure made in one ac plot is not seen after the next analysis. | The values are held in control variables before the second analysis. |
| `psrr_sign$sign.txt` was read as the variable `sign.txt`. | ngspice takes the longest name after `$`. | The name is written `psrr_sign{$sign}.txt`. |
| The trim search stopped with "Unable to find definition of model res_rppd". | libngspice reads `.spiceinit`, which loads the OSDI models, from the current folder only, where the ngspice program also honours SPICE_USERINIT_DIR. | The session starts ngspice in SPICE_USERINIT_DIR when it is set. |
| A malformed netlist line loaded without error in libngspice. | ngspice only warns and ignores such a line. | The session treats any stderr line that says "ignored", and any stderr line that is not a warning or note, as an error. |
| The first operating-point table showed every PMOS device in triode. | PSP103 reports PMOS voltages as magnitudes, which the first script negated. | The magnitudes are used as they are. |

## Open against the plan's budgets

These miss a design target of the plan, not a limit. Every row of the specification is met at the three
corners on the schematic (see the README).

| quantity | budget | now | run |
|---|---|---|---|
| stage-1 Gm, unity-gain frequency | about 230 uA/V, at least 9 MHz | about 150 uA/V, 7.9 to 8.2 MHz | ol, three corners |
| gain-2 crossover | at least 3 MHz | 2.6 to 2.7 MHz | lg_dm, three corners |
| untrimmed offset sigma at the driver input | at most 2 mV | 3.43 mV | trim, 30 samples at tt |
| trim LSB | 0.25 to 0.30 mV | 0.40 to 0.43 mV | trim, 30 samples at tt |
| trim range against the worst of 30 samples | at least 1.5 times | 31 x 0.42 = 13 mV against 10.4 mV, 1.25 times | trim, 30 samples at tt |
| PSRR at 1 kHz, worst sample | at least 66 dB | 64.6 dB | psrr, 30 samples at tt |
| saturation margin at the corners | not budgeted | 3.6 mV (M13 at fast_hot) to 17 mV | oppoint, three corners |

The larger LSB follows from the lower Gm, because the unit current of 47 nA was set for the planned Gm. A hand
estimate from the area rule puts the upper sources M11 and M12 (8 um2 carrying 8 uA each) first among the
offset's causes; no device-by-device mismatch run was made. A larger M11 and M31 would lower it, at the
cost of the pole at cmo. These go with the corner and mismatch work. THD reads -120 dBc
at tt (thd), which is near the accuracy of the transient rather than a property of the circuit.
