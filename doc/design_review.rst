Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. The first round found findings 1 to 10, with finding 1 met while the
plan was drafted. A second reading of the plan found case 11. The reading of the first whole driver, with
its shortest benches run at three crossings, found cases 12 to 14. The mend of case 12 removed the fixed
PMOS sources M9 and M10, so the changed plan was reviewed again from the requirements and the changed
plan alone, which found cases 15 to 18. Each row gives the failing case, its severity, the fix and the
test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A separate common-source stage between d1 and the class-AB loop gives three high-impedance
       nodes, and the output pole near 3 MHz lands inside the 4 MHz crossover at gain 2.
     - serious
     - d1 drives MN1 and one end of the floating pair, gp1 drives MP1, and CC with RZ wraps the driver
       from the output back to d1. Two gain stages.
     - lg_dm (pm_diff) and step2 (settle_gain2) at every corner
   * - 2
     - The first diagram's feedback gave (outp - outn) = -2 (inp - inn), and swapping outputs to fix
       the sign makes the loop positive.
     - moderate
     - inp reaches ip through Rin, Rf returns to ip from outn, and side 1 (d1) drives outn.
     - step2.gain, signed, against function_tt and function
   * - 3
     - A trim DAC fed from a plain PMOS copy of Ib changes its current with vdd, which lowers PSRR on a
       trimmed part, and a psrr bench at code 0 would not see it.
     - serious
     - The DAC's feed is cascoded by vcp. psrr runs at codes +31 and -31 on every sample and prints
       the worse, which bounds every code.
     - psrr (psrr_1k, 30 samples, both codes)
   * - 4
     - A binary search on the output's sign ends at the largest code that does not overshoot, so one
       long carry step can leave more than 0.4 mV.
     - serious
     - The search also measures the next code across the sign change and keeps the smaller output.
     - tests/test_trim.py (carry errors of both signs at 7 to 8 and 15 to 16, offsets of both signs);
       trim (offset_trimmed, 30 samples)
   * - 5
     - With M28's drain on the PMOS diode M31, M28 reverses at fast_hot and the common-mode feedback
       turns positive.
     - serious
     - The pair is loaded by NMOS diodes only, and M32 copies M29 into M31.
     - op (ocm_error) and lg_cm (pm_cm) at every corner; oppoint (project row saturated_cmfb)
   * - 6
     - A tail one unit short moves no row far enough, so the planted fault would not be caught.
     - serious
     - The planted fault is cc_tenth, CC at a tenth of its value.
     - faults: cc_tenth fails pm_diff, and cc_tenth_model, the same patch, fails the project row
       model_gbw (the model's fitted gain-bandwidth) in the sign-off run
   * - 7
     - The OTA alone has no common-mode control, so step1 and ota_ol would measure an output at a rail.
     - moderate
     - step1 places bias and cmfb around the OTA, with cmo joined to cmg.
     - step1 (settle_unity); ota_ol (dc_gain of the drawn core in signoff/damtrim_ota.toml)
   * - 8
     - About 300 runs of up to 60 s, with each trim search spread over many runs, do not fit a
       30-minute CI.
     - moderate
     - Budgets by run type, and one ngspice session for a whole trim search.
     - trim (one libngspice session for each sample); the wall time of .ci/run in runs/
   * - 9
     - With a fixed 1 uA reference Gm falls with temperature, so fast_hot, not slow_cold, is the
       slowest corner.
     - moderate
     - The speed budgets hold at every corner.
     - ol.ugf_mhz and lg_dm.fc_mhz printed at every corner
   * - 10
     - At fast_hot d1 is about 0.28 V, which starves the cascode and mirror beneath it.
     - moderate
     - Budget: d1 at least 0.3 V at fast_hot.
     - op prints d1_v at every corner, held at 0.3 V or more by the project row d1_headroom; oppoint (saturated_ota)
   * - 11
     - The output common mode is checked only at code 0, but full-scale trim pulls about 0.7 uA of
       common-mode current from each side, which moves the outputs by 9 to 18 mV through the
       common-mode loop.
     - serious
     - op runs at codes 0, +31 and -31 and prints the error of largest magnitude with its sign. M11
       and M12 carry 8 of the 10 uA at each d node, which gives the loop about 100 uA/V, and M9 centres
       the error between code 0 and full scale.
     - op (ocm_error, the worst of three codes, and the project rows ocm_error_p31 and ocm_error_m31, at every corner); faults: cm_swapped fails ocm_error
   * - 12
     - The stage-1 column of ota had no room at the crossings: M7 and M8 at -28 mV of VDS - VDSAT
       at ff, 1.08 V, 100 C with the resistors at wcs, M13 and M14 at -13 mV at 1.32 V there, and
       M9 and M10 at -3 mV at ss, 1.08 V, 100 C. The cascode drops follow the resistors while VDSAT
       follows the transistors.
     - serious
     - M9 and M10 removed (M11 and M12 carry all 10 uA), M3 to M6 four times as wide, the drops
       re-centred and the output densities balanced between the hot and the cold end. The least
       margin was 11.0 mV after three attempts, and 10.1 mV once the output stage was resized for
       case 16, short of the 25 mV asked, which is listed.
     - oppoint at every corner of CI, the kept crossing ff_wcs_1v08_100 included (project row
       saturated_ota, at least 10 mV); `make crossings` (runs/crossings.md); runs/attempts/saturated_ota.md
   * - 13
     - fbnet tied each rppd's body to its own end, so the feedback network simulated without its
       capacitance to substrate.
     - moderate
     - fbnet has a vss port and every body is on it.
     - lg_dm (pm_diff) and step2 (settle_gain2) at every corner
   * - 14
     - startup read 0 us, because the outputs settled while vdd was still on its 10 us ramp, so the
       figure could not show a slow start.
     - moderate
     - startup also ramps vdd and ib in 100 ns and prints the later of the two settling times after
       the supply reaches 90 %.
     - startup (t_up_us) at every corner
   * - 15
     - With M11 and M12 at five copies of M31 and an 8 uA tail, M5 sinks only 7 to 8 uA, so the
       common-mode loop must cut M31's current and the outputs sit 12 to 20 mV below 0.45 V.
     - moderate
     - None needed. The tail is 10 uA (ten units), and M5 and M6 carry 9.4 to 9.9 uA, so the loop
       balances with the output common mode 0.4 to 4.8 mV below vocm at code 0 and within 5.9 mV at
       codes +31 and -31 over every corner and crossing.
     - op (ocm_error and the project rows ocm_error_p31, ocm_error_m31) at every corner of CI;
       `make crossings`
   * - 16
     - The saturation margins were checked at idle only. The class-AB shift at the settled step
       levels moves d1 and gp1 by 10 to 20 mV, about the whole 11 mV margin.
     - moderate
     - oppoint also runs with each output at 0.45 V +- 0.2 V and prints the least margin there. It
       was -3 mV (M13 or M14 at ff_wcs_1v32_100) and -2 mV (the floating pair at ss_bcs_1v08_m20).
       MN1 and MS1 in 0.3/0.5 um fingers and a denser MP1 mend it, the third of three recorded
       attempts, and the project row saturated_ota_swing holds it at 0 mV or more.
     - oppoint (saturated_ota_swing) at every corner of CI; `make crossings`;
       runs/attempts/saturated_ota_swing.md
   * - 17
     - The crossings covered one resistor diagonal only, so the bcs resistors when fast and hot at
       1.08 V and the wcs resistors when slow and cold at 1.32 V were not run.
     - moderate
     - Both added to the crossings (the other two are the corners fast_hot and slow_cold of CI).
     - `make crossings` (ff_bcs_1v08_100 and ss_wcs_1v32_m20)
   * - 18
     - The layout section of the plan still named M9 among the mirrored devices, so a script written
       from its text would not match the netlist.
     - minor
     - The layout script draws the devices of the netlist, M11 to M14 on each side.
     - lvs of signoff/damtrim_ota.toml
