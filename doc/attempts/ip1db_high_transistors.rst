===================================================
Input compression of the high range, transistors
===================================================

The project row ip1db_high_transistors holds the compression bench to the
specification's -20 dBm at every corner. The first circuit read -25.9 dBm at
tt and -28.6 dBm at fast_cold. The current circuit reads -16.0 to -19.2 dBm
(compression bench, schematic, worst at slow_cold), so the row is met. The
records below are the attempts that led there, with the rows they moved
(expansion, collector peaks and range step) beside the compression point.
After them, Le3 was raised from 23 to 40 pH and Le2 from 24 to 30 pH for the
collector peak of the high range, which took 0.6 dB from slow_cold (see the
attempts on the collector peak of the high range).

1. Analysis
===========

In the first circuit the tone at the collector of Q2 was about 0.2 V peak at
the 1 dB point at tt, and at its base about 90 mV, in antiphase. The collector
sat at 1.18 V and the base at 0.9 V, and the series resistances of an Nx = 4
device drop about 0.3 V at 10 mA, so the base-collector junction reached
forward bias and Q2 compressed first.

Three further limits showed up once Q2 was larger. Bases fed from the
mirrors act as voltage sources, so a stage's average current rises with the
drive (class-AB action) and the collectors swing past the model's vce_max
of 1.6 V before the chain compresses at fast_cold. A second interstage that
loads Q2 with reactance makes Q2 supply current that never reaches Q3. The
range step comes only from the dependence of the stage gains on their
currents, which every linearity fix in stage 2 reduces.

2. Attempts
===========

The table below lists each attempt and its outcome. Figures marked harness
come from the design harness, a copy of the compression bench's stepped tone
with a 2 or 3 ps step, at fast_cold unless stated. All are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Outcome
   * - 1
     - Stage 1 moved from 3 mA on Nx = 2 to 5 mA on Nx = 4 with a 73 pH
       emitter inductance, so stage 1 holds its own input swing.
     - Adopted. Stage 1 no longer limits, the low range passes at three
       corners, and the high range moves to Q2: -25.9 dBm at tt.
   * - 2
     - All network values, the three feedback resistors, the stage-1
       emitter inductance and a new shunt MIM at rfout chosen together at
       tt, slow_hot and fast_cold, with the collector swings of Q1 to Q3 at
       -18 dBm held under 0.2, 0.22 and 0.3 V beside the gain, S11, k,
       step and noise targets (400 simplex steps on the design harness).
     - Not adopted. The swings stayed 30 to 75 % over their bounds at
       fast_cold while the gain at slow_hot fell to 14.2 dB and the noise
       figure rose to 7.9 dB.
   * - 3
     - Stage-2 and stage-3 feedback lowered (Rf2 239, 150, 100 ohm; Rf3 165,
       110 ohm), with and without a 300 fF shunt MIM at rfout, twelve
       combinations at tt, fast_cold and slow_hot.
     - Not adopted. Every combination that brings the swing at Q2's collector
       under 0.22 V at fast_cold leaves less than 14 dB of gain at
       slow_hot, and S11 near -10 dB.
   * - 4
     - Q2 as Nx = 8 at 5 mA, nothing else changed.
     - Harness: -17.0 dBm, but 1.1 dB of expansion and collector peaks of
       2.25 V (Q2) and 1.88 V (Q3). Quasi-saturation of Q2 is gone.
   * - 5
     - Attempt 4 with Q3 as two Nx = 8 at 16 mA and a step-down output
       match (series line, shunt MIM at rfout) giving Q3 about 23 ohm.
     - Harness: -19.7 dBm at 28 dB of gain, peaks 2.0 and 1.7 V.
   * - 6
     - Networks chosen again for the small-signal targets with 38 pH at
       Q2's emitter (r2 = 3, r3 = 5/3).
     - Harness: -11.3 dBm (fast_cold) to -16.3 dBm (slow_hot), peaks 2.0
       and 1.9 V at fast_cold, low-range expansion 2.8 dB, step 4.5 dB.
   * - 7
     - Attempt 6 with 15 pH at Q3's emitter and lighter stage-3 feedback.
     - Harness: -18.1 dBm with no expansion and peaks 1.59 and 1.67 V;
       Q3 now compresses near its bias current. Step 6.7 dB (r2 = 4,
       r3 = 1.75).
   * - 8
     - Networks chosen for a 40 to 55 ohm real part at Q2's collector and
       for the step, with less degeneration at Q2.
     - Not adopted. Step 9.7 dB, but -30.7 dBm: Q2 drove a mostly inductive
       load and its current rose from 4 to 10 mA.
   * - 9
     - Q2 and Q3 driven through small couplings (C12 41 fF, C23 50 fF), no
       feedback on Q2.
     - Not adopted. Linear (-13.4 dBm, no expansion) and the gain within
       0.4 dB over corners, but a step of 3 dB and a peak of 1.97 V.
   * - 10
     - Between 8 and 9: C12 of 88 fF, the low-impedance second interstage
       of attempt 8, r2 = 5, r3 = 2.5 (circuit of the first commit of this
       work).
     - Not adopted. Compression bench: -17.8 to -20.4 dBm (slow_cold
       missed), peaks 1.53 V high and 2.07 V low, step 9.5 to 9.7 dB.
   * - 11
     - Second interstage tuned near real at Q2's collector, Q2 as two
       Nx = 6 at 5.7 mA, Q3 load about 20 ohm, r2 = 6, r3 = 2.5.
     - Adopted. Compression bench: -15.7 to -18.6 dBm, no expansion in the
       high range, peaks 1.36 to 1.66 V (fast_cold 0.06 V over). Step 9.1
       to 9.9 dB. The low range expands by up to 4.1 dB and peaks at up to
       2.24 V.

3. Next step
============

The high range has its least margin at slow_cold (-19.2 dBm since Le3 is
40 pH). The low range keeps Q2 at
0.75 to 1.15 mA, where it acts class AB, and that range's expansion and
collector peaks remain open. A bias feed that is stiff in current for Q2 in
the low range, or a step taken from another mechanism than the stage current,
would be needed to close them, and both change the architecture.
