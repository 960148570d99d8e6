Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. The first round found findings 1 to 10, with finding 1 met while the
plan was drafted. A second reading of the plan found case 11. The reading of the first whole driver, with
its shortest benches run at three crossings, found cases 12 to 14. The mend of case 12 removed the fixed
PMOS sources M9 and M10, so the changed plan was reviewed again from the requirements and the changed
plan alone, which found cases 15 to 18. The plan for power-down, the trim over temperature and the whole
macro was reviewed before design work on them, which found cases 19 to 23, and a reading of the drawn
ota, the model and the datasheet found cases 24 to 29. The replica-fed trim DAC was then read against
the plan for power-down, which found cases 30 to 33 and changed the plan for cases 19 to 21. Drawing
the other four cells and the macro met cases 34 to 39, the crossings case 40, and LU.b judged on
every part of each N+ area case 41. Each row
gives the failing case, its severity, the fix and the test or run that covers it now. The figures of
the fixes come from `signoff run signoff/damtrim.toml` with the ota extracted, and from rows 34 on with
every cell extracted, unless a row names another run.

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
       and M12, five copies of the loop's diode M31, carry all 10 uA of each d node, so the loop
       supplies the common-mode part of the trim current. The error stays between -4.2 mV (code 0,
       fast_hot) and +5.5 mV (codes +31 and -31, ff_wcs_1v08_100) at the corners of CI (op, extracted
       ota).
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
   * - 19
     - Power-down pulled gp1 to vdd and d1 to vss but left the stack nodes vbn2 and vbp2 to relax on
       their own, so the floating pairs kept conducting from gp1 to d1, about 1 uA for 60 to 100 us.
     - serious
     - vbn2 is clamped to vss and vbp2 to vdd by switches on pd and pdb, the same edge as the gate
       pulls. The supply current in power-down is read 20 us after entry and after 205 us: 21.2 and
       21.0 nA at tt. With the vbp2 clamp left out (tests/faults/pd_stack_open.patch, schematic and
       layout alike) it reads 1762 nA 20 us after entry and 1008 nA after 205 us.
     - pd (pd_current at tt, printed at every corner); faults: pd_stack_open, caught by pd_current
   * - 20
     - With MB opened from ib and vbp pulled to vdd, the reference's 1 uA had only vdd to come from,
       through the pull-up and RB, or, with a PMOS switch, from nowhere.
     - serious
     - ib is taken to vss by an NMOS switch, and a transmission gate opens MB's diode from it, so the
       reference may keep drawing its 1 uA, from vss. The pd bench draws ib throughout.
     - pd (pd_current, 21.2 nA at tt with ib drawn)
   * - 21
     - The trim DAC's gate line decays in power-down and recharges on waking from about 1 uA, so at code
       +31 the correction at the output was inside its band only 2 to 2.6 us after waking, which a
       start-up at code 0 cannot show.
     - serious
     - Replaced by cases 30 and 31: both DAC lines are pulled to vss and recharged with a kick, and the
       wake runs at codes 0, +31 and -31 after both off times.
     - pd (pd_wake, three codes at every corner)
   * - 22
     - A replica that makes the trim step follow the stage-1 transconductance removes the drift that
       follows the code, but not the untrimmed offset's own drift (up to 0.27 mV from 27 C to 100 C
       at code 0) or the residual of the 27 C search (up to half a step), so 0.4 mV over temperature
       on every one of 30 samples cannot be promised.
     - moderate
     - The replica's goal is the step: within 3 % of its 27 C value at -20 C and at 100 C on every
       sample, held by the project rows trim_step_m20 and trim_step_100. The offset over temperature
       with the 27 C code is printed by the stretch row offset_temp against an aim of 0.6 mV.
     - trim (30 samples at the process and supply of every corner, 27 C, with the step and offset at
       -20 C and 100 C in the same session); tests/test_trim_bench.py
   * - 23
     - A small replica cannot feed the DAC: at dv = 15 mV a pair of stage-1 size needs about 9 uA of
       tail, and its own offset (about 1.1 mV) scales the step by about 7 % sigma, so the lowest step
       of 30 samples may no longer cover 1.5 times the worst offset.
     - moderate
     - The replica copies M1, M2 and MT at full size (10 uA, counted in the supply current), dv is
       about 29 mV, and the curvature that the larger dv brings when cold is cancelled with 1.5 um of
       rhigh in series with the rppd. The unit diode is re-set so that the lowest step at fast_hot
       still covers 1.5 times its sample's offset and the highest at slow_cold stays under 0.5 mV.
     - trim (project rows trim_range and trim_step, every sample at every corner); op
       (supply_current)
   * - 24
     - The locked supply rejection ran its samples at tt only. At slow_cold the 30 samples read 57.2 to
       59.3 dB, because the DAC's full-scale current moved about 97 nA per volt of vdd while stage 1's
       transconductance moved more, so the correction referred to the input followed vdd.
     - serious
     - The DAC's unit now comes from the replica, whose tail is uncascoded like MT and whose gates are
       ground-referenced like the input pair's, so the full-scale current follows stage 1's
       transconductance. The group and sign switches are four times as wide, so their drop, which
       follows the gates' vdd, no longer moves the units. The raw full-scale current moves about
       256 nA/V at slow_cold by design, and the part that stage 1 does not follow, the only part that
       reaches the output, is about 3.5 nA/V there (psrr, extracted ota, without mismatch). A DAC
       current held still against vdd read 56.8 dB at slow_cold in a scratch run, because stage 1's
       transconductance moves by about 15 % a volt there.
     - psrr (psrr_1k at every corner, 30 samples; project row dac_supply_net, at most 30 nA/V)
   * - 25
     - The psrr bench held the code pins on DC sources, which do not follow a ripple on vdd, while
       the DAC's sign inverter on vdd does, and in use the pins come from logic on the same supply.
       Without mismatch at slow_cold the bench read 60.4 dB at code +31 and 58.4 dB at -31 this way,
       and 63.3 dB at both with the pins on vdd (psrr, extracted ota).
     - moderate
     - The fixture drives every code pin from the vdd node through a controlled source of gain sign
       or mag. Every bench that includes it follows (cmrr, lg_cm, lg_dm, noise, ol, op, psrr,
       psrr_sweep, range, startup, step2, thd, thd_check and thd_tight), and only psrr and
       psrr_sweep move vdd at a code other than 0. op, step2 and psrr keep their dc results at codes
       0, +31 and -31. No static-pin run is kept.
     - psrr (psrr_1k and psrr_1m, 30 samples at every corner); psrr_sweep of the datasheet
   * - 26
     - The datasheet said that mismatch sets the supply rejection. Yet the worst of the 30 samples
       at tt in CI (66.9 dB) sat close to the figures without mismatch at codes +31 and -31 (69.1 and
       68.9 dB, psrr with the static pins on a copy), and code 0 read 131.7 dB there (psrr, extracted
       ota). The trim DAC sets the rejection at full scale.
     - moderate
     - psrr also runs code 0 and prints psrr_1k_code0_db and psrr_1m_code0_db, while psrr_1k and
       psrr_1m stay the worse of +31 and -31, which bound every code. The datasheet gives the
       rejection at 1 kHz at codes 0, +31 and -31, the least at each corner and over the corners.
       psrr_sweep runs the three codes and its curve and caption show them: at tt the worst sample
       reads 67.3 dB at full scale and 81.8 dB at code 0 (pins on vdd).
     - psrr (30 samples at every corner); the datasheet's supply rejection table and psrr_sweep
       curve; tests/test_post.py, tests/test_curves.py and tests/test_datasheet.py
   * - 27
     - startup asked only that each output stop moving. With the common-mode error amplifier's inputs
       swapped (cm_swapped applied to a copy), the outputs stop at a rail (about 4 mV at tt) and the
       row still read met, at 0.82 us at tt, 0.97 us at slow_cold and 0.92 us at fast_hot (startup
       on the copy, extracted ota).
     - moderate
     - The deck also runs an op at the final vdd and ib and writes the outputs there. A ramp has
       started up only once each output holds within 10 mV of its final value, the output common
       mode within 15 mV of vocm and the differential output within 10 mV of its value at the
       operating point. Outputs that end outside those bands read the whole record after the supply
       reached 90 % (about 50 us), a lower bound that misses the limit, with op_reached = 0. On the
       copy the outputs end 446 mV below vocm at tt and slow_cold, and at
       fast_hot at the upper rail (867 mV above vocm) after the slow ramp and at the lower rail after
       the fast one.
     - startup (t_up_us, with ocm_final_mv and out_diff_final_mv) at every corner; faults:
       cm_swapped_startup, the same patch, fails startup; tests/test_post.py
   * - 28
     - The integrated output noise summed the closed-loop output density, which has already rolled
       off, only to pi/2 times the -3 dB bandwidth, so the roll-off was counted twice, while a
       sampling SAR sees the whole band. It read 288 uV rms at tt this way (noise of the datasheet,
       extracted ota).
     - minor
     - The noise post step integrates the output density from 1 Hz to the end of the sweep, and
       fails unless the sweep ends at 100 MHz, the band that the datasheet row names: 338 uV rms at
       tt.
     - noise of the datasheet (out_noise_uv); tests/test_characterise.py (known spectra, sweeps that
       miss the band)
   * - 29
     - The rule rows lu_b_distance and wide_space named no corner, so the command bench layout_rules
       ran at all three corners, and signoff refused its figures at each because the command reads
       the GDS and not the netlist.
     - minor
     - Both rows carry corners = ["tt"] with a reason, so the bench runs once. Their rows in
       signoff/pending name the refusal alone, and `make rules` stands in.
     - signoff run of signoff/damtrim_ota.toml, with `make rules` standing in (12.154 um to the
       farthest tie, no space under the wide-line rules)
   * - 30
     - The DAC's two lines held 4144 um2 of gate, nb 2720 um2 of it in MLA and MLB. With the plan's
       pulls, codes +31 and -31 woke in 2.63 to 2.87 us over tt, slow_cold and fast_hot (0.83 to 1.21
       us at code 0), because nb recharged on the replica's 4 uA and za overshot while nb lagged.
     - serious
     - MLA and MLB at 31 um2 each in 0.25 um fingers at about two thirds of the unit's density, so za
       and nb sit within 6 mV at those corners, and the unit diode at 61 fingers to re-centre the step.
       A comparator drives 22 to 36 uA into za from vdd while za is more than about 19 mV below nb. The
       wake reads 0.49 us at tt and slow_cold and 0.32 us at fast_hot at the slowest code. At
       ff_wcs_1v08_100 it reads 1.05 us, because za rests 28 mV above nb there and climbs the last
       46 mV on the DAC's own current. pd_wake was listed in signoff/pending after the attempts of
       runs/attempts/pd_wake.md. The trim rows hold: step 0.340 to 0.481 mV, least range 2.15.
     - pd (pd_wake at every corner and code); trim (trim_step, trim_range, trim_step_m20,
       trim_step_100, every sample at every corner); `make crossings` (pd at the 1.08 V crossings)
   * - 31
     - A held DAC line drops about 50 mV on entry, droops in power-down through gate tunnelling and
       switch leakage, and is drained on waking before the replica is back, so the DAC was within
       15 % only 1.8 to 2.1 us after waking.
     - serious
     - Both lines are pulled to vss in power-down and never held. The kick on za ends on what the
       comparator senses, because za's own level moves from 0.24 to 0.40 V with the corner and sample.
       The wake is the same after 20 us and 205 us off (0.491 and 0.491 us at tt, code -31).
     - pd (wake after both off times)
   * - 32
     - Even at code 0 the pulls alone missed 1 us at slow_cold (1.21 us), because ib's 1 uA brought vbp
       down through about 280 um2 of PMOS gate and CB while the outputs swung back by about 560 mV.
     - moderate
     - A kick in bias sinks vbp and vcp from pd falling until a copy of three reference-diode units on
       vbp outruns an NMOS pull-down, and an inverter takes its line to a rail, so it leaks nothing
       once it ends and draws nothing in power-down. A first kick ended on vgn, which lags vbp, and
       overshot the level. The wake at code 0 reads 0.35, 0.47, 0.30 and 0.34 us at tt, slow_cold,
       fast_hot and ff_wcs_1v08_100. With pd low, the kicks' sensing and the switches' leakage raise
       the supply current at tt from 112.5 to 115.2 uA.
     - pd at every corner; `make crossings` (pd at the 1.08 V crossings); op (supply_current)
   * - 33
     - At fast_hot, code 0 sank 15.4 nA from d2 through the five off group switches, so codes +0 and -0
       put +0.315 and -0.315 mV on the output at 100 C.
     - moderate
     - The groups are switched on their units' gates, to za or to vss, and the drain switches are gone.
       An off unit still conducts 0.64 nA at zero gate voltage when fast and hot, so a twin of the 31
       units with its gate at vss is steered to the other d node. op runs codes +0 and -0 and the
       project row split_zero holds their difference at 0.02 mV or less: 1.3e-5 mV at fast_hot and
       1.7e-5 mV at ff_wcs_1v08_100. The datasheet no longer says that the units carry no current at
       code 0.
     - op (split_zero at every corner); trim (offset_temp, 0.36 mV at worst)
   * - 34
     - A bench that reads a device by its instance name fails once that cell is extracted, because an
       extracted cell's devices are renumbered: psrr gave no value in any of its 90 runs on the drawn
       trim DAC, and the noise bench summed fbnet's units by name.
     - serious
     - The benches' levels carry a 0 V source on each of the DAC's lines, and psrr reads the current into
       the line the DAC is steered to. The noise bench prints every device's part at 100 kHz and sums those
       under fbnet's instance path. oppoint leaves out the power-down devices by their nets, the source
       included, since an extracted device may swap its drain and source.
     - psrr and trim on the extracted cells (damtrim, damtrim_trimdac); the noise bench of the datasheet;
       tests/test_characterise.py and tests/test_benches.py
   * - 35
     - Estimated wire loads in the levels would put capacitors the layout does not draw into the netlist
       that the macro's LVS reads.
     - moderate
     - ip/damtrim.spice joins the five cells and holds devices only; the benches read ip/driver.spice,
       the same cells with the top's wiring as loads, each the extracted macro less the cells' own
       (`make wire-loads`, runs/wire_loads.txt). A unit test holds the two equal but for the loads.
     - lvs of damtrim_macro; tests/test_views.py
   * - 36
     - The macro's LVS left ip and in open from the input pair's gates.
     - serious
     - The top's taps sat past the ends of the pair's gate tracks. They now sit on them, mirror images
       of each other.
     - lvs of damtrim_macro
   * - 37
     - The trim DAC's first layout shorted its gate lines and za to vss, left the diode's gates off za and
       the sign switches' gates open, and joined its centre row to vss only through the substrate.
     - serious
     - Each mended in layout/trimdac.py (doc/design_notes.md, section Layout of the cells and the macro).
     - lvs of damtrim_trimdac and damtrim_macro
   * - 38
     - With every cell extracted, CI would have run far past 30 minutes: each operating point spent about
       600 iterations in failed Newton steps and gmin stepping, and each code of the trim search reset
       the session.
     - moderate
     - Operating points skip plain Newton, a new code at the same input moves the pins' sources without
       a reset (the output within 55 nV of a reset's), pd caps its step at 100 ns under a tight
       truncation error, and the cells' configurations run beside the driver's in make test.
     - runs/ci_wall_time.txt; tests/test_benches.py (no reset for a new code)
   * - 39
     - With the extracted cells' own mismatch draws, one sample's untrimmed offset is 7.90 mV, and 31
       steps at fast_hot cover it only 1.415 times against the project's 1.5.
     - minor
     - None within the frozen circuit: the step follows rppd over the corners, and the row trim_step
       holds the highest step at slow_cold under 0.5 mV. The attempts are in runs/attempts/trim_range.md
       and the row is listed in signoff/pending. offset_trimmed is met on every sample.
     - trim (trim_range, trim_step, offset_trimmed on every sample at every corner)
   * - 40
     - With ss transistors and bcs passives za rests up to 40 mV below nb, past the kick's threshold,
       so the kick oscillated.
     - serious
     - Comparator hysteresis: the kick starts 48 to 79 mV below nb.
     - make crossings (kick_rest, settle_gain2_trimmed)
   * - 41
     - Judged on every part of each N+ area, the channel included, the middle of the trim DAC's 40 um
       fingers lay 20.35 um from the nearest substrate tie in the rows about 20 um from the array's end
       tie rows, against LU.b's 20 um: four areas in the trim DAC and the same four in the macro.
     - moderate
     - Two tie rows across the array, mirror images about its centre row, and the project's script
       counts a channel as part of its N+ area: 11.66 um at most in the trim DAC, 12.154 um in the ota.
     - make rules on every GDS (lu_b_violations); tests/test_layout_rules.py (a 40 um channel between
       end ties); drc and lvs of damtrim_trimdac and damtrim_macro
