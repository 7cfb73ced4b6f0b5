================================
ka_driver design review findings
================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn, by hand calculation from
the kit's model cards. The table below lists each fault that was shown with a
failing case, the fix taken into the plan, and the bench and figure that show
the fault absent. Benches run at every corner unless the row says otherwise.
The figures are from the clean-clone run of ``.ci/run`` at commit 171ea20
(``signoff run signoff/ka_driver.toml``, extracted core and detector
schematic), in which every row named here was met and every planted fault of
the top level was caught.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lin on the DC base node of Q1 returned to vcc, so Vbe1 became 1.2 V,
       Q1 ran at tens of milliamps and the power passed 40 mW.
     - high
     - Lin returns to ground through its own bypass MIM Cbp (2 pF); the
       stage-1 base feed joins at Cbp.
     - Power bench, power.pdc_mw (row power): 35.28 mW at tt. Every deck
       bench prints vbe1_v and ic1_high_ma at its operating point. The
       planted fault lin_to_vcc.patch fails row power.
   * - R2
     - One reference for all stages with the switched unit on it moved stage 1
       between ranges, made the step 18 to 22 dB and raised S11 to -6 dB.
     - high
     - One reference pin a stage; the switch adds units at iref2 and iref3
       only.
     - Core sign-off, core_bias.ic1_shift_pct (row stage1_shift): 0.040 %
       at tt. Sparam bench, sparam.step_db (row range_step): 9.29 to
       10.49 dB; sparam.s11_max_low_db (row s11_low): -10.43 dB at worst
       (slow_cold).
   * - R3
     - Input match centred at 31 GHz gave S11 of -4 to -7 dB at 26.5 GHz at
       fast_cold.
     - high
     - Input match centred on the band; the interstages alone sit above it.
     - Sparam bench, sparam.s11_max_high_db (row s11_high): -9.23 dB at
       worst (slow_cold), and s11_max_low_db as under R2, each printed with
       its frequency.
   * - R4
     - PTAT bias holds gm but not fT; slow_hot lost 4 to 7 dB of gain.
     - high
     - Local RC shunt feedback on every stage and emitter degeneration on
       stage 1 hold the gain spread; design targets per corner.
     - Sparam bench, sparam.gain_min_high_db (row gain_high): 14.74 dB at
       slow_hot, the least over the corners.
   * - R5
     - A range step taken from 20 log r overstates the step by about 3 dB a
       stage at 28 GHz, where the gain follows fT.
     - medium
     - r2 and r3 set from chain simulation as unit-count ratios.
     - Sparam bench, sparam.step_db (rows range_step and
       range_step_mismatch): 9.29 to 10.49 dB over the corners and 9.19 to
       11.27 dB over 30 samples at tt. The transient bench no longer prints
       a step of its own.
   * - R6
     - One reference instance per stage moves every stage together, and a
       one-unit switch gives about 0.9 dB sigma on the step.
     - medium
     - Fixed and switched reference units are separate instances.
     - Sparam bench over 30 samples at tt, sparam.gain_min_high_db (row
       gain_high_mismatch): 17.00 dB in the worst sample; sparam.step_db
       (row range_step_mismatch): 9.19 to 11.27 dB.
   * - R7
     - A stage-3 load line drawn at 27 C drove the collector past the
       model's vce_max of 1.6 V at 1.26 V.
     - medium
     - Stage 3 at 14.9 mA in two devices (section 3, L1 and P3).
     - Compression bench, compression.vce_peak_high_v (row
       collector_peak_high): 1.54 V at fast_cold, the peak of Q2 and Q3 at
       the chain's 1 dB point. The stage benches of the model bench print
       each stage's peak at its own 1 dB point (stage 3, high range: 1.33
       to 1.68 V).
   * - R8
     - All base currents leaving one reference gave a 7.7 % error.
     - medium
     - Per-stage references with N of 4 to 12.
     - Printed with no row by every deck bench at its operating point
       (ic1_high_ma, ic2_high_ma, ic3_high_ma): 4.95, 5.61 and 14.86 mA at
       tt.
   * - R9
     - The input match at Q = 15 costs 0.7 to 1.1 dB of noise figure, and
       a resistor's temp= noise has been wrong in one ngspice release.
     - low
     - Budget corrected; the noise bench prints its source resistor's density
       against 4kT0R.
     - Noise bench, noise.nf28_high_db (row noise_figure): 5.14 dB at
       slow_hot, the worst corner; noise.source_check, the source
       resistor's density over 4kT0R, printed with no row.

2. Findings on the second reading
=================================

A second reading of the plan and the specification found three more cases,
again by hand and without simulation. Each was then run on the first circuit
at the corner that shows it. The table below gives the outcome, and the
figures in the last column are from the clean-clone run at commit 171ea20.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Stage 1 at 3 mA cannot carry -15 dBm in the low range at -40 C, where
       PTAT leaves it 2.3 mA, and compression was first to be simulated after
       layout.
     - high
     - Stage 1 runs at 5 mA on Nx = 4 with a 73 pH emitter inductance, and a
       transistor compression bench runs from the first circuit on. The low
       range now compresses at -8.9 to -10.3 dBm at three corners, but at
       -20.4 dBm at slow_hot, where Q2 at 1 mA limits; the high range
       compresses at -23.6 to -28.6 dBm, limited by the swing at the
       collector of Q2. Both stayed open until the fixes of L1 and L2.
     - Compression bench, compression.ip1db_high_dbm and ip1db_low_dbm
       (rows ip1db_high_transistors and ip1db_low_transistors): -19.20 dBm
       at worst (slow_cold) and -5.11 dBm at worst (slow_hot), both met.
   * - S2
     - No supply impedance in the benches, so feedback through vcc showed in
       no figure; 100 pH of wiring is 18 ohm at 28 GHz.
     - high
     - Every bench feeds vcc through 100 pH and 0.2 ohm, the pin table
       states that as the greatest supply impedance, and the core bypass
       (3 pF with a damped 10.2 pF branch, row S4) is sized against it.
       Without the bypass, k falls to 0.78 at tt and 0.66 at fast_cold.
     - Sparam bench, sparam.k_min_high (row k_high): 4.72 at worst
       (fast_cold). The planted fault no_vcc_bypass.patch, which deletes
       the bypass, fails row range_step, the row that its configuration
       names for it.
   * - S3
     - An oscillation of one stage on its own resonators passes every row,
       because stage stability was only printed and the transient measured
       the gain after returning to the high range.
     - medium
     - A project row counts, at every interstage node in both ranges, the
       natural frequencies in the right half plane seen in the node's
       driving-point impedance; a second row bounds the non-harmonic
       content of the output in the low interval of the round trip.
     - Stability bench, stability.unstable_nodes (row
       interstage_stability): 0 at every corner. Transient bench,
       transient.spur_low_dbc (row low_range_spurs): -47.1 dBc at worst
       (fast_cold).
   * - S4
     - 5 to 10 pH of supply wiring resonated with the 3 pF bypass: range
       step 7.36 dB at slow_hot.
     - medium
     - Rdamp 2 ohm behind 10.2 pF of Cdamp.
     - Row range_step_wiring: 8.20 dB at worst (slow_hot, 5 pH); CI run
       at commit 3b564b6.

3. Findings on the first landing
================================

The first landing was read from its netlists and from the corner runs of a
clean-clone CI run, and the revised plan was then read once more from the
specification and the model card. The table below gives each finding that
bears on the circuit, its fix and the run that covers it. Figures are from
the clean-clone run of ``.ci/run`` at commit 171ea20 (``signoff run
signoff/ka_driver.toml`` at the four locked corners, extracted core and
detector schematic), unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - High-range input P1dB of -23.6 to -28.6 dBm against -20 dBm, with 7
       to 11 dB more gain than the 14 dB row needs ahead of collectors that
       swung 0.2 to 0.3 V at 1.14 V.
     - high
     - Stage 2 as two Nx = 6 devices at 5.6 mA with 30 pH of emitter
       inductance, stage 3 as two Nx = 8 devices at 14.9 mA with 40 pH,
       lighter coupling into Q2 (C12 88 fF), a step-down output match and
       feedback resistors of about 120 ohm on both stages.
     - Compression bench: compression.ip1db_high_dbm (row
       ip1db_high_transistors) met, -19.20 dBm at worst (slow_cold);
       op1db_high_dbm +1.8 dBm at tt and -1.1 to +1.6 dBm over the corners;
       vce_peak_high_v (row collector_peak_high) met, 1.54 V at fast_cold.
       Sparam bench: gain_min_high_db (row gain_high) 14.74 dB at
       slow_hot, short of the 15.5 dB design target but inside the 14 dB
       row (15.07 dB before the detector was added, at commit 641fb2f).
   * - L2
     - The low range took its whole step from stage 2 at 1 mA, so it was
       less linear than the high range, expanded by 3.3 dB at fast_cold
       and tilted across the band.
     - high
     - The step is shared as r2 = 6 (1 fixed and 5 switched units) and
       r3 = 2.5 (2 fixed and 3 switched units), taken from the range-step
       sweep (``make step-sweep``, doc/step_sweep.csv, schematic). The step
       is printed at both band edges.
     - Compression bench: ip1db_low_dbm (row ip1db_low_transistors) met,
       -5.11 dBm at worst (slow_hot); expansion_high_db (row
       expansion_high) met, 0 dB; expansion_low_db (row expansion_low)
       4.30 dB at fast_cold, open, with three recorded attempts. Sparam
       bench: step_db 9.29 to 10.49 dB at 28 GHz; at tt 10.21 dB at
       26.5 GHz and 8.27 dB at 31.5 GHz, and 7.14 dB at 31.5 GHz at
       slow_hot, printed with no row.
   * - L3
     - S11 margins were taken with estimated wire loads of 3 to 5 fF a
       node, and the drawn core adds more at b1x and b1.
     - medium
     - At least 1.5 dB of S11 margin on the schematic before drawing.
     - Sparam bench, s11_max_high_db and s11_max_low_db (rows s11_high and
       s11_low). Schematic before drawing: -10.21 dB and -11.64 dB at
       slow_cold, 2.21 and 3.64 dB of margin. Extracted core with the
       detector: -9.23 dB and -10.43 dB at slow_cold, 1.23 and 2.43 dB of
       margin.
   * - L4
     - The power bench charged the reference currents at the pin voltage.
     - low
     - The reference currents are charged at the supply voltage.
     - Power bench, power.pdc_mw (row power): 35.28 mW at tt, with the
       detector.
   * - L5
     - The S-parameter script looked up column names case-sensitively.
     - low
     - Names are matched without regard to case.
     - Test cases sparam-names-lower and sparam-names-upper of the Tcl
       suite, which ``make test`` runs beside sign-off in the same run.
   * - L6
     - The S-parameter test cases were skipped, not failed, without
       ngspice.
     - low
     - The test suite stops with a failure at its start when ngspice is
       missing.
     - The start of tests/all.tcl, which ``make unit`` runs and ``make
       test`` starts beside sign-off. No run has been made without
       ngspice, so the stop has not fired in any run on record.
   * - P1
     - A split near r2 = r3 = 2.5 gives too small a step.
     - high
     - Ratios from the recorded sweep. At tt and r3 = 2.5 it gives 3.9 dB
       at r2 = 2, 5.8 dB at r2 = 3 and 10.1 dB at the chosen r2 = 6.
     - Sparam bench, step_db: row range_step 9.29 dB at worst (slow_hot),
       and row range_step_mismatch 9.19 to 11.27 dB over 30 samples at
       tt.
   * - P2
     - Stage 3 at r3 = 2.5 was expected to fall short of the low range's
       output at fast_cold, so the plan bounded r3 near 1.8.
     - high
     - Stage 3 was raised to 14.9 mA in the high range, so the low range
       keeps 6.3 mA at tt and 4.9 mA at fast_cold, and r3 = 2.5 is kept.
       The bases are fed from low-impedance mirrors, so the average
       current rises with the drive.
     - Compression bench, ip1db_low_dbm (row ip1db_low_transistors) met at
       every corner; at three corners the sweep ends at -4 dBm without
       1 dB of compression, so the figure is that bound. The price is the
       class-AB expansion of row expansion_low and the collector peaks of
       row collector_peak_low (vce_peak_low_v, 2.07 V at fast_cold), both
       open.
   * - P3
     - +2 dBm on 40 ohm needs more stage-3 current than PTAT leaves at
       -40 C, and the collector then peaks above vce_max, near the 40 mW
       limit.
     - medium
     - Stage 3 at 14.9 mA with a step-down output match to about 20 ohm
       and 40 pH of emitter inductance. The references of stages 2 and 3
       were cut from 1.25 and 3 mA to 0.475 and 2.0 mA to pay for it.
     - Power bench, power.pdc_mw 35.28 mW at tt. Compression bench, row
       collector_peak_high met (1.54 V at fast_cold), and row
       collector_peak_low (2.07 V at fast_cold) open. No reason for a
       higher safe value is claimed, because the model is not fitted above
       vce_max. Instead, the datasheet rates each range's input at the
       greatest level at which every collector holds 1.6 V, from
       compression.pin_vce_max_high_dbm and pin_vce_max_low_dbm with their
       bound flags, printed with no row. In the clean-clone run of
       ``.ci/run`` at commit e352235 (extracted core and detector
       schematic) they are -14.03, -10.36, -11.77 and -16.32 dBm in the
       high range and -9.53, -6.48, -8.07 and -12.05 dBm in the low range
       at tt, slow_hot, slow_cold and fast_cold.
   * - P4
     - A detector at rfout sees the range step. With its thresholds 14 dB
       apart, a 12 dB step and two opposite 1 dB comparator offsets leave
       no hysteresis, and the range toggles.
     - medium
     - The plan's fix, thresholds 17 to 18 dB apart, was not built. The
       detector moved to m1, after stage 1, which the range does not
       switch, so the step stays out of the loop, and one comparator
       whose threshold follows the range moves both thresholds alike with
       its own offset (V1).
     - Compression bench, compression.hysteresis_db (row hysteresis): 6.0,
       7.5, 6.5 and 5.0 dB at tt, slow_hot, slow_cold and fast_cold.
       Detector bench, detector.hysteresis_db (row detector_hysteresis):
       5.25 to 7.70 dB over 30 samples at tt. Transient bench,
       transient.loop_errors (rows closed_loop_typical and closed_loop): 0
       at every corner, with no extra change. No closed-loop run holds a
       steady input at a threshold; the stepped levels of the compression
       sweep near each threshold stand in for it.

4. Findings on the plan of the detector and the closed loop
===========================================================

Before the detector was built, its plan was read once more from the
specification, the limits and the kit's model and mismatch files, by hand
and without simulation. The table below gives each finding, the fix taken
and the run that covers it. Where the built circuit departs from the fix,
the row says so and why.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Four rectifier and four replica units, each with 10 % area sigma,
       leave a worst offset near 4 mV over 30 samples, while m1 swings only
       tens of millivolts between the thresholds. One sample then loses
       1.6 dB of hysteresis, and one that reads strong with no input keeps
       the loop in the low range after reset.
     - high
     - One comparator whose threshold follows the range, so its own offset
       moves both thresholds alike, and a lower threshold at least five
       sigma of the whole offset above zero. The replica has 16 separate
       units. The rectifier has one unit behind a 50 fF Cdet, not 16:
       every femtofarad on m1 costs about 0.015 dB of gain with Lb1
       re-tuned, 16 units behind a Cdet three times their base capacitance
       cost 1.2 dB at 28 GHz, and for a fixed gain cost the ratio of
       threshold to offset falls as the unit count rises. The thresholds
       were raised to hold the five sigma with the one unit's draw.
     - Detector bench at tt over 30 fixed-seed samples (``make table``
       at commit 752384d, detector schematic): detector.offset_mv, sigma
       3.16 mV (row detector_offset, at most 3.7 mV);
       detector.no_input_margin_mv, least 11.76 mV (row
       detector_no_input_mismatch); detector.hysteresis_db, 5.25 to
       7.70 dB (row detector_hysteresis). Loading bench at tt:
       loading.gain_shift_db -0.165 dB, s11_shift_db -0.082 dB,
       nf_shift_db +0.031 dB and level_shift_db 1.23 dB. Clean-clone run of
       ``.ci/run`` at commit 171ea20: detector.no_input_margin_mv 14.34 to
       23.62 mV at the four corners (row detector_no_input), the same
       30-sample figures, and transient.loop_errors 0 at every corner.
   * - V2
     - From manual use with the clock stopped, a start of the clock with
       freeze high and auto rising switched range_sel to a register still
       low from reset, a 10 dB step inside a frozen slot.
     - high
     - While auto is low and the clock runs, the register loads the
       synchronised range pin every cycle; auto passes its own
       synchroniser; the path to the core moves from the pin to the
       register one clock after the register's path is enabled, so no
       glitch can form; a change of auto during freeze keeps the range.
     - Logic bench, logic.logic_failures (row logic_bench): 0 in the
       clean-clone run of ``.ci/run`` at commit e352235. Its case 6
       (mode changes) runs this sequence in the checks v2-manual-no-clock,
       v2-register-low, v2-changes-in-freeze, v2-changes-after-freeze,
       v2-loop-holds-high, v2-changes-pin-dropped and v2-glitches-runts,
       beside the changes to the loop and back to manual use in and out of
       freeze (the checks named to-auto and to-manual). The checks range-sel-glitches
       and range-sel-runts count every glitch and runt of range_sel over
       the whole run. The RTL testbench (tests/range_ctrl.test) runs the
       sequence as well, also with the clock starting as auto rises.
   * - V3
     - A fixed window for the upper threshold is narrower than the
       threshold's own spread over corners and the rppd corner.
     - medium
     - The thresholds are VT ln(n), with n a ratio of unit counts and no
       resistor. The back-off is printed beside the high range's P1dB at
       every corner. A PTAT threshold does not track the P1dB at the two
       cold corners, because stage 1's gain to m1 spreads by 3 dB over the
       corners and the P1dB by 1.8 dB between slow_cold and fast_cold at
       the same temperature, so the back-off misses its window at slow_hot
       and fast_cold (note "Back-off of the upper threshold over corners").
     - Compression bench in the clean-clone run of ``.ci/run`` at commit
       171ea20, extracted core and detector schematic: compression.backoff_db
       2.49 dB (tt), -0.97 (slow_hot), 1.32 (slow_cold) and 5.89
       (fast_cold), row backoff missed at three corners and pending;
       hysteresis_db 6.0, 7.5, 6.5 and 5.0 dB (row hysteresis, met); no
       level from 1 dB over a threshold up reads the wrong way
       (weak_above_up_high and weak_above_down_low, rows strong_above_up
       and strong_above_down). The comparator's delay near its trip point reads
       Pin_up up to two levels late in that sweep
       (note "First comparator decided late near its threshold").
   * - V4
     - A separate closed-loop transient and a stepped detector sweep at 30
       samples would take about 80 minutes of CI.
     - medium
     - One whole-chain transient a corner carries the closed loop and the
       function rows, the thresholds come from the compression sweep, the
       mismatch from DC runs of the detector alone, and the stepped sweep
       is ``make detector-sweep`` (doc/detector_sweep.csv).
     - The clean-clone run of ``.ci/run`` at commit 171ea20 took 2446 s:
       the closed-loop transient 8.5 to 11.3 minutes a corner, the
       compression sweep 6.4 to 9.2, the detector bench 7 to 10 s a run over
       its four corners and 30 samples (from the run folders' file times;
       report.json holds each check's seconds: spec 1249 s, faults 1156 s).
       The stepped sweep at 30 samples is recorded in
       doc/detector_sweep.csv, outside CI.
   * - V5
     - The lock had no closed-loop, logic or flow rows and no vddd.
     - medium
     - Fixed in the lock, which the project copies.
     - Lock check of ``signoff run`` in the clean-clone run of ``.ci/run``
       at commit e352235, where the closed-loop, logic and flow rows were
       judged. vddd is set at every corner. The logic and flow rows were
       all met there: logic bench, logic.logic_failures 0 of 261 checks and
       logic.reset_unknowns 0 over 18 reset checks; flow bench,
       flow.route_violations 0, and the setup and hold slack at 500 MHz
       with a 5 % derate 0.070 and 0.276 ns at the slow Liberty corner and
       1.055 and 0.117 ns at the fast one. Timing at 500 MHz, which the
       review of the plan did not check, is covered by the same flow run.

5. Findings on the second and third landings
============================================

The second and third landings were read from a clean clone with an empty
home folder. The table below gives each finding and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - CI took 1352 to 1634 s and the model bench 5.1 to 11.7 minutes a
       corner at fast_cold, most of it in stage 1's record, which drives
       the whole chain to +2 dBm in both ranges.
     - medium
     - Stage 1's law is fitted in the high range alone, so its low-range
       record stops after the four small-signal levels that give the level
       at m1. The levels past compression, with the whole chain
       overdriven, take the smallest time steps. The check of the shared
       law against the low range and the chain's low-range P1dB from this
       bench go with them; the compression bench still gives the latter.
     - Clean-clone runs of ``.ci/run`` on eight cores: 2628 s at commit
       86a17a8 and 2446 s at commit 171ea20, not the 30 minutes asked. In
       the later run the model bench took 9.0, 7.9, 9.8 and 11.1 minutes at
       tt, slow_hot, slow_cold and fast_cold beside the other benches, and
       the planted fault rb3_one_unit, which re-runs it at every corner two
       at a time, 1154 s of the faults check's 1156 s. The detector nearly
       doubles the device work of every time step of the stage records,
       and the faster settings tried moved the figures (note "Model bench
       still twice its time with the detector"). The Tcl tests run beside
       sign-off (5.4 minutes on one thread), and the compression rows come
       first among the project's own, so that the bench starts early: the
       spec check took 1249 s against 1364 s. Open.
   * - M2
     - The settling time read 0.18 % short at an output phase of 0.7 rad.
     - low
     - A one-cycle fit of a tone whose amplitude slopes takes up to
       (da/dt) T/(4 pi) into its phasor, with a sign that follows the
       phase, so the error was in the measurement. The amplitude is now
       the mean phasor of two one-cycle fits a quarter cycle apart, whose
       errors cancel.
     - Test cases transient-settle-phase-0.7 and -2.2 of tests/meas.test,
       each within 0.1 % of the hand value; the case at 0.7 rad is no
       longer a listed miss. Both passed, with the two other settling
       cases, in the Tcl suite of the clean-clone run of ``.ci/run`` at
       commit e352235. The transient bench's settle_ns and settle_low_ns
       (2.71 and 3.97 ns at tt in the same run) use the fit.
   * - M3
     - ``make table`` ended with make's Error 1 on rows that sign-off
       reads as open, and ran its benches one after another.
     - low
     - The benches run side by side in one ``signoff sim`` with -j. A
       missed row on signoff/pending is printed as open with its reason,
       and any other miss or any row that a bench could not measure fails
       the target (meas/open_rows.tcl).
     - ``make table`` at commit 752384d on this machine, 8 jobs: 626 s
       (its longest bench, the closed-loop transient, 515 s of it), exit
       0, with expansion_low, collector_peak_low and backoff printed as
       open with their reasons. tests/open_rows.test (6 cases: a pending
       miss, a miss off the list, a pending row of another configuration,
       a row not measured, a log with no judged row, a missing pending
       list).
   * - M4
     - Strap resistance was in no bench; counted, the gain fell to
       11.50 dB at slow_hot.
     - high
     - Straps counted from RC extraction; emitter on the bars' Metal2,
       collector on Via1.
     - Row gain_high: 14.10 dB at slow_hot, CI at 079b312.
   * - M5
     - Benches ran only 100 pH supply wiring; with 2 pH the least gain was
       13.92 dB at slow_hot.
     - high
     - Lco and interstage 1's line re-centred for strap capacitance.
     - Row gain_high_wiring: 14.33 dB (slow_hot, 5 pH), CI at 0ecb79d.

6. Findings on the range logic and the datasheet
================================================

The range logic, the split sign-off and the datasheet's generator were read
while the logic bench and the flow script were added. The table below gives
each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - In the first run of the RTL testbench, range_sel changed twice in one
       time step when rst_n fell while the loop held the high range and
       the range pin was high. Reset swaps both path enables at once, so
       the swap is a race in gates and can leave a runt.
     - medium
     - None in the logic, because manual use must work without a clock.
       Reset is asserted with the range pin low, where range_sel can only
       fall, as the datasheet (section 4) and the README's use of the loop
       require.
     - RTL testbench (tests/range_ctrl.test), check zero-width-glitches.
       Logic bench, case 7 (reset in a count and in a dwell, pin low) and
       the checks range-sel-glitches and range-sel-runts over the whole
       run, logic.logic_failures 0; logic.reset_unknowns (row
       logic_reset) 0 over 18 reset checks. Both figures come from the
       clean-clone run of ``.ci/run`` at commit e352235.
   * - N2
     - ``make signoff`` stopped at the first configuration that failed, so
       the core's own sign-off was not run while the top level failed, and
       its core_bias bench failed unseen on an undefined vddd.
     - medium
     - Every configuration is signed off and the target fails at the end
       if any failed. The core's corners set vddd to their vdd.
     - Clean-clone run of ``.ci/run`` at commit 171ea20: ka_driver_core
       reads SIGNOFF PASS, with core_bias.ic1_shift_pct (row
       stage1_shift) 0.040 % at tt.
   * - N3
     - Sign-off calls a bench's netlist the schematic when any one cell
       in it is, so with the detector undrawn the datasheet's generator
       would have labelled every row of the extracted core as simulated
       on the schematic.
     - low
     - doc/plots.tcl reads which cells were extracted from the cells.spice
       of each bench folder.
     - ``make datasheet`` on the clean-clone run of ``.ci/run`` at commit
       e352235: every table and caption names the extracted core and the
       detector schematic, or the detector schematic alone for the
       detector bench.
