=====================================
ka_driver design review findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn, by hand calculation from
the kit's model cards. The table below lists each fault that was shown with a
failing case, the fix taken into the plan, and the bench and figure that show
the fault absent. Benches run at every corner unless the row says otherwise.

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
     - vbe1_v and ic1_high_ma in every bench; power.pdc_mw; the planted
       fault that returns Lin to vcc must fail spec:power.
   * - R2
     - One reference for all stages with the switched unit on it moved stage 1
       between ranges, made the step 18 to 22 dB and raised S11 to -6 dB.
     - high
     - One reference pin a stage; the switch adds units at iref2 and iref3
       only.
     - ic1_shift_pct in every bench; sparam.step_db; sparam.s11_max_low_db.
   * - R3
     - Input match centred at 31 GHz gave S11 of -4 to -7 dB at 26.5 GHz at
       fast_cold.
     - high
     - Input match centred on the band; the interstages alone sit above it.
     - sparam.s11_max_high_db and s11_max_low_db with their frequencies.
   * - R4
     - PTAT bias holds gm but not fT; slow_hot lost 4 to 7 dB of gain.
     - high
     - Local RC shunt feedback on every stage and emitter degeneration on
       stage 1 hold the gain spread; design targets per corner.
     - sparam.gain_min_high_db at slow_hot.
   * - R5
     - A range step taken from 20 log r overstates the step by about 3 dB a
       stage at 28 GHz, where the gain follows fT.
     - medium
     - r2 and r3 set from chain simulation as unit-count ratios.
     - sparam.step_db and transient.step_db.
   * - R6
     - One reference instance per stage moves every stage together, and a
       one-unit switch gives about 0.9 dB sigma on the step.
     - medium
     - Fixed and switched reference units are separate instances.
     - spec rows gain_high_mismatch and range_step_mismatch (not yet met,
       see the pending list).
   * - R7
     - A stage-3 load line drawn at 27 C drove the collector past the
       model's vce_max of 1.6 V at 1.26 V.
     - medium
     - Stage 3 at 12 mA in two devices, load set at -40 C and 1.26 V.
     - Not built yet: the stage-3 compression bench comes with the envelope
       model.
   * - R8
     - All base currents leaving one reference gave a 7.7 % error.
     - medium
     - Per-stage references with N of 4 to 12.
     - ic1 to ic3 in every bench at tt and slow_hot.
   * - R9
     - The input match at Q = 15 costs 0.7 to 1.1 dB of noise figure, and
       a resistor's temp= noise has been wrong in one ngspice release.
     - low
     - Budget corrected; the noise bench prints its source resistor's density
       against 4kT0R.
     - noise.nf28_high_db and noise.source_check.
