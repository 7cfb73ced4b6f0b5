===================================================
Input compression of the high range, transistors
===================================================

The project row ip1db_high_transistors holds the compression bench to the
specification's -20 dBm at every corner. The first circuit reads -25.9 dBm at
tt and -28.6 dBm at fast_cold (compression bench, schematic). The records
below are the attempts made so far. The row stays on the pending list.

1. Analysis
===========

At the 1 dB point at tt the tone at the collector of Q2 is about 0.2 V peak
and at the base of Q2 about 90 mV, in antiphase. The collector sits at
1.18 V and the base at 0.9 V, so the base-collector junction reaches forward
bias at the peak and Q2 compresses first, with stage 3 about 1 dB behind.
Gain ahead of Q2's collector is 17 dB above the source EMF, so the input
reaches that swing at -26 dBm. The same nodes set the limit at fast_cold,
where the gain is 2 dB higher. The chain has 7 dB more gain at slow_hot than
the 14 dB row needs, but the gain moves by 5.5 dB between slow_hot and
fast_cold, so any gain given up for compression at fast_cold is taken from
the margin at slow_hot.

2. Attempts
===========

The table below lists each attempt and its outcome.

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

3. Next step
============

The compression point needs more swing at the collectors of Q2 and Q3, not
less gain. The next design step sizes stage 2 and stage 3 for their load lines
(current, device area and a lower load resistance at each collector) and
takes the per-stage compression benches that the envelope model needs.
