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

The rows below come from the replica reference that makes the step follow stage 1's Gm, and from supply
rejection at every corner. Unless another run is named, the figures are from a scratch deck of the macro at
gain 2 on the schematic, with the code pins driven from the vdd node, run at each corner and at -20, 27 and
100 C, and with the kit's mismatch models on seeds 1 to 30 where samples are named.

| symptom | cause | fix |
|---|---|---|
| With the DAC fed by a fixed share of Ib, the step grew by 16.5 % from 27 C to 100 C and fell by 10.5 % at -20 C (tt). | Stage 1 runs near weak inversion, so its Gm is its current over n kT/q, while the DAC's current does not move. | The unit diode takes the difference current of a replica of M1, M2 and MT driven by a fixed step dv = Ib R. The unit is then gm1 dv over a fixed ratio, and the step referred to the input is dv times that ratio over the mirror gain of 2. |
| The first replica read 41 dB of supply rejection at codes +-31 at slow_cold. | Its gates' common mode, Ib times 250 um of rhigh, rose to 0.49 V when cold with rhigh's negative tempco, which left the replica's tail 0.118 V of VSD against 0.125 V of VDSAT. | rcm shortened to 180 um: the common mode is 0.26 V at tt and the tail keeps about 0.2 V at slow_cold, as MT does. |
| The rejection was still 63 to 64 dB at slow_cold. | The group and sign switches dropped 15 and 20 mV at full scale, and their gates sit at vdd, so the units' drains moved 0.36 V for each volt of vdd, and the units follow their drain by about 11 % a volt. | Switches four times as wide (4.8 um for the group of 16, 8 um for the sign pair): 76.5 dB without mismatch and 69.7 dB on the worst of 30 seeds. The sign pair's off side sees no drain-source voltage, so its width adds no leakage. |
| A replica tail made independent of vdd lowered the rejection at slow_cold to 56.8 dB (an ideal 9.73 uA source in place of xmrt). | Stage 1's own Gm moves by 14.8 % a volt of vdd at slow_cold, because MT is not cascoded and keeps only 0.2 V. The input-referred correction is the DAC's current over that Gm, so a steady current is not a steady correction. | The replica's tail is a copy of MT, uncascoded, with its gates ground-referenced like the input pair's. The full-scale current moves 14.7 % a volt there, within 0.2 % a volt of Gm, and only that net part reaches the output. |
| With dv across rppd alone, the step at 100 C rose 1.3 % at tt and 2.0 % at fast_hot, and a smaller dv (14 mV) made it 4 % at fast_hot. | rppd's positive tempco and the pair's tanh curvature both raise gm dv when hot, and the smaller dv left the pair's own mismatch a larger share. | dv about 29 mV, and 1.5 um of rhigh (-2300 ppm/K) in series with the 108 um of rppd. The step stays within -1.2 to +1.1 % of its 27 C value at tt, slow_cold, fast_hot and ff_wcs_1v08_100, and within -1.6 to +1.4 % on 30 seeds. |
| The step read 4 % higher at 100 C at sign 1 than at sign 0 (fast_hot). | The scratch deck took the output at magnitude 0 at sign 0 for both signs, so the off group switches' leakage, about 1.5 % of full scale at 100 C, landed on the other d node. | The step is taken between magnitudes 0 and 31 at one sign, as the trim search and the trim bench do. |
| The step spreads from 0.351 mV at fast_hot to 0.489 mV at slow_cold over 30 seeds. | dv is Ib times rppd, whose sheet resistance spans bcs to wcs by about 11 % either side of typical, while gm1 cancels. | The diode's 58 fingers centre the spread, so the lowest step at fast_hot still covers 1.59 times its sample's offset and the highest at slow_cold stays under 0.5 mV. |

The rows below come from the changes that let the DAC wake within a microsecond and leave codes +0 and -0
equal. Unless another run is named, the figures are from `signoff sim signoff/damtrim.toml BENCH` on the
schematic (op, pd and trim, the trim with 30 samples) at tt, slow_cold and fast_hot, or from scratch decks
of the macro at one corner where so named.

| symptom | cause | fix |
|---|---|---|
| Codes +31 and -31 woke in 2.6 to 2.9 us, against 0.95 to 1.2 us at code 0 (pd). | nb held 2720 um2 of MLA and MLB and recharged on the replica's 4 uA, and za overshot while nb lagged. | MLA and MLB at 31 um2 each, so nb follows the replica's current on waking. Their mismatch scales the step by about 2 % sigma, which the re-centred step absorbs. |
| With the small loads at the unit's density, nb sat 30 to 37 mV above za at tt, and with wide single fingers za less nb spread 67 to 79 mV over the corners (scratch op). | The short and narrow channel's threshold differs from the 40 um unit's. | Loads in 0.25 um fingers at about two thirds of the unit's density: za less nb is +5.7, +3.5 and +0.3 mV at tt, slow_cold and fast_hot. |
| With the groups switched on their gates alone, codes +0 and -0 still put +-0.397 mV on the output at fast_hot, worse than the +-0.315 mV of the drain switches. | An off 0.4/40 um unit conducts 0.64 nA at zero gate voltage when fast and hot, 1.7 % of its current, because za sits at only 0.24 V. | A twin of the 31 units with its gate at vss is steered by t5 to the other d node, with switches as wide as the sign pair's, whose junctions leak another 0.2 nA when hot: 1.3e-5 mV at fast_hot (op). With 0.3 um switches on the twin the split was still -0.017 mV. |
| The first kick on za, a latch, settled in op at fast_hot with its node half way and za 10 mV high. | A latch has a second operating point that op can find, which every op-based bench (trim, psrr, op) would then read. | A comparator that keeps no state, ending the kick about 19 mV below nb, which covers za less nb over the corners and samples (-4.8 mV at worst) and the comparator's own 2.6 mV sigma. |
| A kick through an NMOS switch driven by the comparator barely conducted (scratch pd deck at tt). | The comparator's output only reached about 0.66 V. | A second stage with its load on vbp, so the kick line swings from rail to rail, and a PMOS source of 1/1 um from vdd into za (22 to 36 uA over the corners). |
| With 63 fingers in the unit diode, trim_range fell to 1.53 at fast_hot (trim). | The step sat too low for the largest offset there. | 61 fingers: trim_step 0.422, 0.472 and 0.371 mV and trim_range 1.80, 2.02 and 1.58 at the worst sample of each corner. |

## Benches and tools

| symptom | cause | fix |
|---|---|---|
| The psrr measure at 1 MHz found nothing. | `ac dec 1 1k 1meg` ends a rounding error short of 1 MHz. | The sweep runs from 500 Hz to 2 MHz and the measure interpolates. |
| The psrr deck could not echo its 1 kHz gains. | A measure made in one ac plot is not seen after the next analysis. | The values are held in control variables before the second analysis. |
| `psrr_sign$sign.txt` was read as the variable `sign.txt`. | ngspice takes the longest name after `$`. | The name is written `psrr_sign{$sign}.txt`. |
| The trim search stopped with "Unable to find definition of model res_rppd". | libngspice reads `.spiceinit`, which loads the OSDI models, from the current folder only, where the ngspice program also honours SPICE_USERINIT_DIR. | The session starts ngspice in SPICE_USERINIT_DIR when it is set. |
| A malformed netlist line loaded without error in libngspice. | ngspice only warns and ignores such a line. | The session treats any stderr line that says "ignored", and any stderr line that is not a warning or note, as an error. |
| The first operating-point table showed every PMOS device in triode. | PSP103 reports PMOS voltages as magnitudes, which the first script negated. | The magnitudes are used as they are. |
| startup read 0 us at every corner (startup). | The outputs settled within 10 mV while vdd was still on its 10 us ramp. | A second run ramps vdd and ib in 100 ns, and the later of the two settling times is printed: 0.37 to 0.64 us over the corners and crossings. A 1 us ramp still read 0 us at fast_hot. |
| startup read met, 0.82 us at tt, with the common-mode loop reversed, while the outputs sat at about 4 mV (startup on a copy with tests/faults/cm_swapped.patch applied, ota extracted). | The figure asked only that each output stop moving within 10 mV, and outputs stuck at a rail stop moving at once. | The deck runs an op at the final vdd and ib first, and a ramp counts as started only with the output common mode within 15 mV of vocm and the differential output within 10 mV of its value there. Outputs that end elsewhere read the whole record after the supply reached 90 % (a lower bound, about 50 us) with op_reached = 0. The fault cm_swapped_startup applies the same patch and must fail startup. |
| signoff reported the fault cm_swapped_startup as not caught, although startup gave no figure under it (signoff run). | The first post step stopped with a message when the outputs missed the operating point, and a run with no value is an error to signoff, not a row that went from met to missed. | The post step prints the lower bound above, which misses the 20 us limit, so the row fails on a figure. |
| The feedback network simulated without its capacitance to substrate. | fbnet tied each rppd's body to its own end. | fbnet has a vss port, and every body sits on it. |
| Without mismatch at slow_cold, psrr read 60.4 dB at code +31 and 58.4 dB at -31 (psrr, `--samples 0`, ota extracted). | The fixture drove the code pins from DC sources, which held still while vdd rippled, but the DAC's sign inverter on vdd followed the ripple. Logic on the same supply moves its high pins with vdd. | The fixture drives each pin from the vdd node through a voltage-controlled source of gain sign or mag: 63.3 dB at both codes. Every bench that includes the fixture follows, and only psrr and psrr_sweep ripple vdd. The dc results of op, step2 and psrr did not move. |
| saturated_bias read -780 mV at fast_hot once power-down was added (`signoff run signoff/damtrim.toml`, oppoint). | oppoint judged every transistor of bias, and the power-down switches and the wake kick's logic sit fully on or at a rail, where saturation means nothing (the transmission gate carries 1 uA with almost no VDS). | Devices with their gate or drain on pd, pdb or the kick's nets sense and kick are left out of the saturation rows: 40.7 mV at worst (ff_wcs_1v08_100). |
| The rest bench gave no figures at ff, wcs, 1.08 V, -20 C, the only one of 63 supplies and temperatures of `make crossings` to fail, because the operating point at code 0 did not converge (every cell extracted). | The deck's `optran 1 1 1` turned plain newton back on against the configuration's noopiter, and dynamic gmin stepping, true gmin stepping and source stepping then all failed from where newton had left the kick's comparator, whose hysteresis gives it two states for a za between its thresholds. The same op converged by gmin stepping alone (a scratch copy of the run's deck). | `optran 0 1 1` in the rest deck, so its op goes straight to gmin stepping. The pd and startup decks, which converged at every corner and crossing they ran, keep `optran 1 1 1`. |

## Corners and crossings

Figures are from `make crossings` (runs/crossings_before.md before the mend on the schematic, runs/crossings.md
after it with the ota extracted) and from `signoff sim corners/crossings.toml oppoint --corner CORNER
--schematic`. The operating point is the same on the schematic and the extracted ota, which adds capacitance only.

| symptom | cause | fix |
|---|---|---|
| M7 and M8 at -28 mV of VDS - VDSAT at ff_wcs_1v08_100 and -19 mV at ff_wcs_1v32_100, M13 and M14 at -13 mV there, M9 and M10 at -3 mV at ss_1v08_100 (oppoint). | d1 = VGS(MN1) and vdd - gp1 = VSG(MP1) are only 0.31 to 0.36 V when fast and hot, each must hold two devices whose VDSAT is at least 0.14 V, and the cascode drops (7 Ib through rppd) follow the resistors by 7 %. | Three attempts, recorded in runs/attempts/saturated_ota.md. The least margin is now 11.0 mV (ff_wcs_1v32_100, M13). |
| M9 and M10 had the largest VDSAT of the PMOS column, 0.167 V at fast_hot, against 0.144 V for M11 beside them (oppoint). | M9 copies MB at MB's density and l = 2 um, so its VDSAT cannot be chosen apart from the bias. | M9 and M10 removed. M11 and M12 are five copies of M31 (8/0.5 um) and carry all of each d node's 10 uA. The output common mode stays within -4.8 to +5.9 mV over the codes and crossings. |
| M5's VDSAT was 0.189 V at fast_hot, larger than M7's 0.148 V under the same 0.36 V. | M3 to M6 at 1.25 uA/um with l = 2 um sit in moderate inversion. | M3 to M6 four times as wide (0.3 uA/um, 4 um units): 0.151 V. A diode keeps VGS - VDSAT of only 13 to 20 mV when fast and hot at this density, which is why M3 and M4 show there. |
| Longer output devices did not widen the window: MP1 and MS3 at l = 1 um lowered VSG(MP1) by 8 to 9 mV at both ends, at l = 0.2 um they raised it by 16 mV hot and 33 mV cold, and MN1 at l = 0.3 um lowered VGS(MN1) by 137 mV. | The shortest lv devices have the highest threshold, and the corner spread of VGS is mostly process and temperature, not length. | Output lengths kept (0.13 and 0.5 um). Densities moved instead, MN1 and MS1 to 1.7 uA/um and MP1 and MS3 to 0.44 uA/um. |
| At the settled level of step2 (outputs at 0.25 and 0.65 V) M13 or M14 fell to -3 mV at ff_wcs_1v32_100 and the floating pair to -2 mV at ss_bcs_1v08_m20 (oppoint, swing states). | MN1 (l = 0.13 um) needs about 18 mV more VGS when its VDS falls by 0.2 V. d1 rises, and through the floating pair M17 takes the same from VSG(MP1), so gp1 rises too. A longer MP1 did not help, because its share is a current change. | Three attempts, recorded in runs/attempts/saturated_ota_swing.md. MN1 and MS1 in 0.3/0.5 um fingers, whose VGS matches the old finger when fast and hot and is about 30 mV lower when slow and cold, and MP1 denser with that room. The least margin at the swing levels is now 4.2 mV (ff_wcs_1v08_100, M7), and 10.1 mV at idle (ff_bcs_1v08_100, M5). The narrow MN1 costs linearity near the ends of the swing: the output swing within 1 % of incremental gain fell from 0.85 to 0.88 V to 0.76 to 0.86 V differential peak over the corners (range), and THD at 400 mV rose from -116 to -112 dBc (thd). |
| With MP1 and MS3 denser, MSP had 8 mV of VDS - VDSAT at ss_bcs_1v08_m20 (oppoint). | vbp2, MSP's drain, is vdd less VSG(MS3) and VSG(MS4), and the denser MS3 lowered it. | M17, M18 and MS4 1.5 times as wide (same ratio), so vbp2 sits higher: 14 mV. |
| The untrimmed offset sigma fell from 3.43 to 2.75 mV, and the worst of 30 samples to 7.18 mV (trim, 30 samples at tt). | M3 to M6 and M11 are larger. | The DAC's diode widened from 8.42 to 9.8 um, so the LSB is 0.354 to 0.382 mV and 31 LSB cover the worst sample 1.53 times. |

## Model and datasheet

Figures are from `signoff sim signoff/damtrim.toml model --corner CORNER`, `make records` and the
datasheet's benches (`signoff sim corners/datasheet.toml BENCH`), with the ota extracted.

| symptom | cause | fix |
|---|---|---|
| The model's closed-loop bandwidth was 15.4 % below the transistors' at tt, although its open loop matched within 0.17 dB. | The input pair puts about 530 fF on each of ip and in. With Rin and Rf in parallel (about 13 kohm) it adds a pole to the feedback factor, which lifts a closed loop whose open loop is already 100 degrees late near its bandwidth. The model had no input capacitance. | The bench reads each side's capacitance from the drive current at 1 MHz, and the model carries it as cin. The disagreement is now 0.03 to 0.23 % at the four corners. |
| The fitted second pole was 0.2 to 0.5 % off on a synthetic response (tests/test_model.py). | a0 was fixed at the response at 1 Hz, and the weighted passes magnified its small error. | a0 is fitted with the rest, as n0 of N = n0 + n1 s. |
| Under cc_tenth the model bench stopped with "the output has not settled". | The slope was read between a start and an end taken from a settled record, and the faulty loop rings. | The step's levels come from operating points at its two inputs, and the slope from their first crossings. |
| The trim search on 1000 model draws slowed from 0.05 s to 0.3 s a draw (records). | Each op leaves a plot in the session, and ngspice slows as they pile up. | The plots are destroyed after each search. |
| The model's THD read -219 dBc and its dc transfer had no INL (records, first cut). | The model was linear, and the kit's rppd has no voltage coefficient. | The model carries a gain compression, a0 / (1 + c2 v^2), fitted to the transistors' incremental gain at 0.4 V. It reads -117.3 dBc at 400 mV against -116.1 dBc on the transistors. |
| After a trim at 27 C, 14 of 30 samples leave 0.4 mV at -20 C or 100 C, the worst at 1.35 mV (the datasheet bench offset_temp, now folded into trim, 30 samples). | The correction is the DAC's current over the weak-inversion Gm of stage 1, so it grows with absolute temperature, while the untrimmed offset hardly moves. The error follows the code, about +0.078 mV a step at 100 C and -0.050 mV at -20 C, close to the 24 % and -16 % that the ratio of absolute temperatures gives. | At first none, because the specification holds the trimmed offset at 27 C. The DAC's unit now follows stage 1's Gm through a replica (section trimdac), so the code-dependent part is gone. |
| The offset over temperature read the 27 C figures. | reset brings back the header's .temp. | The bench sets the temperature again after every reset and fails if the supply current did not move. |

## Power-down

Unless another run is named, the figures are from the pd bench on the schematic, in a scratch copy of its
deck that runs code 0 alone, at tt, slow_cold and fast_hot.

| symptom | cause | fix |
|---|---|---|
| With the pulls alone, the wake at code 0 read 0.95 us at tt and 1.16 us at slow_cold, and vbp was still 140 mV above its level 0.5 us after pd fell at slow_cold (pd, all three codes). | In power-down vbp sits at vdd, and on waking only ib's 1 uA brings it down, through about 280 um2 of PMOS gate and CB. vcp and vgn wait on vbp, so the output stage starts late and then swings about 400 mV. | A kick sinks vbp and vcp from pd falling until a copy of vgn's unit outruns a weak pull-up: 0.19 us at tt and 0.22 us at slow_cold. |
| With the first kick, the supply current at tt with pd low was 147 uA, not 113 uA, and stayed there. | The pull-up, 0.3/8 um, gave 1.34 uA at tt (a scratch op of the device alone), more than the sense's 1 uA at vgn's level, so the loop settled with the kick half on and vgn held above its level. | The pull-up at 0.3/16 um (0.49 to 0.80 uA over the corners, the same scratch op) against two units of vgn (2 uA). |
| With the sense ahead, fast_hot still drew 2.4 uA more with pd low than without the kick, and vbp sat 1 mV lower. | The sense node rested about 0.1 V above vss when hot, so the two sinks leaked. | Two inverters take the kick line to a rail, so each sink has no gate voltage once the kick ends. |
| With the resized trim DAC, codes +31 and -31 woke in 1.02 to 1.22 us at tt and fast_hot (pd, all three codes). | vgn lags vbp, so the kick ended 50 to 84 mV past vbp's level, and vbp crept back on its own time constant of 0.25 to 0.3 us (about 5 pF through RB and the reference diode), which the replica's tail and za followed. | The kick ends when a copy of three reference-diode units on vbp outruns an NMOS pull-down of 0.3/30 um, and sinks about 10 uA: 0.30 to 0.50 us at tt, slow_cold and fast_hot. The attempts are in runs/attempts/pd_wake.md. |
| The wake still read 1.06 us at ff_wcs_1v08_100 (pd). | The trim DAC's za rests 28 mV above nb there, and its kick must end 19 mV below nb to stay off at rest on every sample, so za climbs the last 46 mV on 2.6 uA into about 20 pF near its level. | None found: listed in signoff/pending with the analysis in runs/attempts/pd_wake.md. |
| At ss with bcs passives the trim DAC's kick oscillated at rest: its gate line fell 0.62 to 0.76 V below vdd every 420 ns, the supply current swung by 4.4 to 8.4 uA, and the outputs by 3.3 and 6.8 mV at codes +31 and -31, and step2 at those codes never settled at ss_bcs_1v32_100, nor at +31 at ss_bcs_1v20_27 (rest and step2 before the mend, `signoff sim corners/crossings.toml`, every cell extracted). The crossings ss_1v08_100 and ss_bcs_1v08_m20 showed it too once a bench read the rest (a scratch copy of the rest deck on the schematic), and none had read it before. | za rests 20 to 40 mV below nb with ss transistors and bcs passives, and from 40 mV below nb to 43 mV above it over every supply and temperature of tt, ss and ff with typical passives, ss with bcs and ff with wcs (a scratch op on the schematic with the kick cut from za). The comparator's one threshold, about 20 mV below nb, lay above those rests, so the kick sat in its active region and the loop from za through the comparator and xkc back to za oscillated. | Hysteresis: while kickb is high, xks joins xkx to the comparator's mirror, so the kick starts only when za falls 48 to 79 mV below nb, cold to hot. At ss_bcs_1v08_m20, where rest and start lie closest, the margin is 28.7 mV on average and 20.0 mV at least over 30 samples, with 3.1 mV of sigma (a scratch probe of the comparator on the schematic, its output cut from za and za swept against nb). The kick keeps no other state, and at the same 45 conditions at codes 0, +31 and -31 every operating point has it off (a scratch op: its gate line at most 1.7 mV below vdd). |
| The first hysteresis, xkx at 5.6/4 um, slowed the wake at fast_hot from 0.29 to 0.81 us at code -31 (a scratch wake deck on the schematic, one code at a time). | It doubled the gate area on the mirror line, which the sense pair must recharge before the kick stops, so the kick ran about 25 ns longer and za overshot its level by 60 mV. | xkx short and small, 4.2/1 um in two fingers, with a minimum switch at its drain: 0.26 us. |
| With the stop left where it was, about 19 mV below nb, the wake at ss_1v08_100 grew from 0.42 to 0.98 us at code -31 (the same scratch deck). | At slow and hot corners nb keeps rising after the kick stops, as vbp settles. The old kick fired again as za fell behind, and the hysteresis no longer lets it. | The stop moved to a mirror ratio of 1.1 (xkn 2.2/4 um), about 6 mV below nb. With every cell extracted the slowest wake is 0.80 us at the corners of CI and 0.87 us at the crossings of the lowest supply, and pd_wake is met at ff_wcs_1v08_100 (runs/attempts/pd_wake.md, attempt 5). |
| The post step refused the long off period as 200 us short (pd). | The deck's edges were exactly 200 us apart, and the measured period came out a fraction of a nanosecond under. | 205 us off. |
| The power-down current read 23.4 nA at tt where the steady figure is 20.3 nA (pd, the post step on a first window). | The driver draws up to 12 uA during pd's 2 ns edge, and the averaging window reached into it. | The window ends where pd starts to move. |

## Layout of the ota

Figures are from `signoff extract signoff/damtrim_ota.toml ota` and `signoff run signoff/damtrim_ota.toml`
on the GDS that `make gds` writes.

| symptom | cause | fix |
|---|---|---|
| LVS left two nets of MT unmatched, each with one PMOS source or drain. | MT is drawn as two halves of five fingers, whose strips run S D S D S D, so the last strip of each half is a drain; only strips 1 and 3 were wired. | Every odd strip is wired to the tail track. |
| DRC found pSD.b at ten places in the input pair's array. | Each pmos PCell draws its own pSD 0.18 um past its active area, so units 0.4 um apart left 0.04 um slivers between them. | One pSD rectangle covers each row of units. |
| The pair's dummies could not sit on vdd. | Their well is the tail net, and a vdd-tied P+ area in it would be forward biased. | Every terminal of a pair dummy is on tail, so LVS still drops them as shorted devices. |
| oppoint stopped on the extracted ota with "no such device" for X0. | ngspice keeps instance names in lower case, the extracted netlist names its devices X0, X1 and so on, and it may name a device's drain and source the other way round. | Probes are written in lower case, a reversed device is read with its drain and source swapped back, and a device with drain and source on one net is taken as a dummy and left out. |
| signoff refused the figures of the bench layout_rules. | It requires a command bench to read $SIGNOFF_NETLIST, and the rules are measured on the GDS. | Listed with a 'tool:' reason; `make rules` runs the same script in CI and fails on a violation. |
| The build of the fault cc_tenth_model failed with "No such file or directory: '/tmp/via_stack_code_pre.py'". | The kit's PCell library writes a preprocessed module under a fixed name in the temporary folder and deletes it after loading, and signoff built the two faults that patch the layout at once. | `make gds` gives each build a temporary folder of its own. |
| cc_tenth as a schematic patch alone no longer reached the simulation. | Every row now simulates the ota extracted from its layout, and a schematic that differs from the layout does not match. | The patch writes CC at a tenth in the schematic and in the layout's size table, and `make gds` rebuilds the GDS in the copy. |

## Layout of the cells and the macro

Figures are from `signoff extract` and `signoff run` on each cell's configuration and on
signoff/damtrim_macro.toml, on the GDS that `make gds` writes.

| symptom | cause | fix |
|---|---|---|
| fbnet's Rin could not share the array's centre with its own side's Rf. | Rin is one unit a side, so an array of whole units puts it off the centre on one side at least. | Each unit is drawn as two halves of 37.5 um in series, D C B A D C C D A B C D from the bottom, so every group's centroid is the array's centre. Two halves read 0.36 % more than a whole unit, from the extra pair of heads, and the ratio of Rf to Rin is unchanged. |
| The noise bench stopped once fbnet was split, and could not have named the devices of an extracted fbnet. | fbnet's share of the output noise was summed over its units by instance name. | A second noise analysis at 100 kHz prints every device's part, and the post step sums those under the feedback network's instance path. |
| psrr gave no value in any of its 90 runs with the trim DAC extracted (signoff/damtrim_trimdac.toml). | The deck read the DAC's current as the drain current of the sign switch by name, and an extracted cell's devices are renumbered. | The benches' levels carry a 0 V source on each of the DAC's lines, and the deck reads the current into the line it is steered to. |
| The trim DAC's gate lines and za read as shorted to vss (lvs). | The vss spine on the array's axis crossed the Metal3 bars of the full-width bottom rail's registration. | That rail is registered for the spines over its own span only. |
| The unit diode's gates sat on a net apart from za, and the sign switches' gates were open (lvs). | The za lines of the gate band and of the drains were never joined, and Mos.centre() gives the first finger's centre, so a riser missed the four-finger bar. | The za join bar is extended with its via, and the risers sit at the bar's centre. |
| The centre row's fingers and dummies reached vss only through the substrate (lvs). | Their ties were short Metal1 pieces that no wire joined. | Metal1 runs along each side dummy to the edge metal. |
| DRC found pSD.b, Gat.f, Cnt.j, M1.b and Cnt.g in the trim DAC. | The tie rows left 0.3 um gaps in pSD, the kick's shared gate bar crossed a taller active area, and the pd bar's end contacts lay outside its poly. | pSD bridged, xkn moved down to level the tops, and the poly widened. |
| Judged on every part of each N+ area, the channel included, the middle of the 40 um fingers in the trim DAC's rows about 20 um from its end tie rows lay 20.35 um from the nearest tie, against LU.b's 20 um, in four areas of the trim DAC and the same four in the macro (`make rules`). | A finger's channel is 40 um long, so its middle lies 20.64 um from ties at both ends of the row, and those rows were more than 20 um from the tie rows at the array's ends and from the short ties of its centre rows. The project's script left channels out of the N+ areas and read 5.45 um. | Two tie rows across the array, below rows 16 and 49, mirror images about the centre row, so the farthest point in the trim DAC lies 11.66 um from a tie. The script counts a channel as part of its N+ area, as the kit's deck does. |
| Mos drew the load mirror's 0.25 um fingers at the wrong pitch. | The kit draws fingers under 0.3 um at l + 0.44 um, and Mos assumes l + 0.38 um. | The trim DAC draws those rows with the kit's pitch itself. |
| The bias cell's first build was 235 um tall. | Its unit tuples carried ng, which shifted x and y into the wrong arguments. | Units are (w, l) tuples. |
| The macro's lvs left ip and in open from the input pair's gates. | The top's taps sat at x = -6 and +6 um, past the ends of the pair's gate tracks at 5.3 um. | The taps sit at -4.5 and +4.5 um, between the pair's a spines and the d spines, mirror images of each other. |
| The estimated wire loads could not stay in the levels once the macro was drawn. | The macro's lvs reads its schematic and holds devices only, and a capacitor of the kit's cparasitic has no drawn device. | ip/damtrim.spice joins the five cells alone and is the netlist that lvs reads, and the benches read ip/driver.spice, the same cells with the top's wiring as loads, which `make wire-loads` takes from the macro's extraction less the cells' own. A unit test holds the two equal but for the loads. |
| saturated_bias read -139.5 mV at ff_wcs_1v08_100 once bias was extracted (oppoint). | The kick's sense device came out of the extraction with its drain and source named the other way round, so its drain read vdd, and the rule that leaves out devices with a drain on the kick's nets missed it. | A device with its source on those nets is left out too. |
| The first run of signoff/damtrim.toml with the five cells extracted had done 66 of its 120 trim runs after 22 minutes on six cores, and its spec check took 2745 s. | An extracted cell has a device for every finger (about 600 in all against 170 instances), and every operating point first spent 100 Newton iterations that never converged and then about 500 in dynamic gmin stepping (620 in all, about 3 s). Each code of the trim search also reset the session, which expands the netlist again in about 1.5 s. | The operating point skips plain Newton and starts with gmin stepping (noopiter): 520 iterations. Source stepping alone (gminsteps=0) took 370 at tt but failed on some samples at slow_cold, where ngspice fell back to a transient operating point, so it was dropped. A new code at the same input moves the code pins' sources with alter, and only a new input resets; the output then differs from a reset's by 55 nV at most (a scratch session at tt). Two samples of the trim run at tt took 101 s against 311 s with both changes (scratch runs on two cores), and pd runs under a looser step cap (below). |
| The wake at tt rose from 0.49 to 0.70 us with every cell extracted (pd, under a 20 ns cap on the step). | The extracted trim DAC puts 846 fF of wiring on za and 126 fF on nb, on top of the gates, and the kick's comparator senses both. With the DAC alone extracted the wake read 0.66 us, and with bias alone 0.57 us (scratch pd runs at tt). | None: the row is still met at tt, slow_cold and fast_hot, and ff_wcs_1v08_100, where it was missed before, stays listed. |
| The planted faults cm_swapped and cm_swapped_startup were no longer caught, and the three that patch layout/ota.py no longer applied (signoff run, faults). | cmfb is simulated as extracted, so a swap in its schematic alone never reached a bench, and the ota's script had moved onto draw.py. | The patch swaps the pair's gates in cmfb's layout script too, and `make gds` rebuilds it in the copy; the ota's patches are written against its new script. |
| pd took about 325 s a corner on the extracted cells, and its rerun under the fault pd_stack_open set the length of the whole fault phase (signoff run). | The deck capped the step at 20 ns over 250 us, most of which is spent off, where nothing moves. | The cap is 100 ns under a tight truncation error (trtol=1): the slowest wake at tt read 0.51 us on the schematic, against 0.49 and 0.51 us under caps of 10 and 20 ns, in about half the time (scratch pd runs at tt). |

## Open against the plan's budgets

These miss a design target of the plan, not a limit. Every row of the specification is met at every corner
of CI with every cell extracted, and only the project row trim_range is missed (see the README).

| quantity | budget | now | run |
|---|---|---|---|
| stage-1 Gm, unity-gain frequency | about 230 uA/V, at least 9 MHz | about 150 uA/V, 6.4 to 9.1 MHz | ol, corners and crossings (runs/crossings.md) |
| gain-2 crossover | at least 3 MHz | 2.2 to 3.1 MHz | lg_dm, corners and crossings (runs/crossings.md) |
| phase margin at unity gain | at least 55 deg | 48.4 to 57.9 deg of open-loop phase at the unity-gain frequency (settle_unity still 149 to 159 ns at the corners of CI) | ol, corners and crossings (runs/crossings.md); step1 |
| untrimmed offset sigma at the driver input | at most 2 mV | 3.11 mV with every cell extracted, 2.28 mV with the ota alone | trim, 30 samples at tt |
| trim LSB | 0.25 to 0.30 mV | 0.337 to 0.482 mV over the corners (0.385 to 0.431 mV at tt) | trim, 30 samples at 27 C at the process and supply of each corner |
| saturation margin at the corners and crossings | about 25 mV asked | 10.1 mV (ff_bcs_1v08_100), 4.2 mV at the settled step levels (ff_wcs_1v08_100) | oppoint (runs/crossings.md, runs/attempts/saturated_ota.md, runs/attempts/saturated_ota_swing.md) |

With every cell extracted, the trim range covers each sample's own offset at least 1.398 times (trim,
sample 5 at fast_hot, where the step is smallest), short of the project's 1.5 (runs/attempts/trim_range.md). The step now follows dv = Ib R and so rppd's sheet resistance, which
spreads it over the corners, and the diode is set so that the highest step stays under 0.5 mV. The resized output stage (section Corners
and crossings) lowered the open-loop phase at the unity-gain frequency from 52.7 to 69.4 deg to 48.4 to
57.9 deg over the corners and crossings. The narrow MN1's lower transconductance, which lowers the
output pole, is the expected cause; it was not measured apart.
THD reads -112 dBc at tt (thd), and
it is the circuit's third harmonic, not the transient's accuracy: it does not move when the tolerance is
tightened a hundredfold, and it rises with the amplitude as a third harmonic does (runs/thd_accuracy.md).
