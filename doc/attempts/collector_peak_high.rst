===============================================
Collector peak of the high range, transistors
===============================================

The project row collector_peak_high holds the greatest collector-emitter
voltage of Q2 and Q3 at the high range's input 1 dB point to the npn13G2
model card's vce_max of 1.6 V at every corner. The circuit with 23 pH at the
emitter of Q3 read 1.658 V at fast_cold. The current circuit, with 40 pH
there, 30 pH at the emitter of Q2 and iref3 at 2.0 mA, reads 1.565 V at
fast_cold and 1.48 V or less elsewhere, so the row is met.

1. Analysis
===========

At fast_cold the two collectors sit at 1.20 V (Q3) and 1.23 V (Q2) and the
chain lost 1 dB at -15.7 dBm in, with 0.44 V of swing at Q2 and 0.41 V at Q3.
At that point the troughs were at 0.77 and 0.78 V, just past the knee where
the base-collector junction of each device conducts. The chain therefore
compressed on collector voltage, and a collector that compresses on its
voltage peaks near twice its DC level less the knee, about 1.65 V at 1.26 V.

The reason the chain reached the knee before it lost 1 dB is the class-AB
rise of the stage currents. The bases are fed as voltage sources, so the
average current of Q3 rose from 11.8 to 15.2 mA and that of Q2 from 4.5 to
6.4 mA at -16 dBm (harness at fast_cold). While a stage's gain follows its
current, that rise holds the gain of the chain up. A stage whose gain rests
on its emitter feedback instead loses gain as its fundamental current
compresses, so the chain gets to 1 dB at a lower output power and a smaller
swing. In these runs a larger emitter inductance at Q3 also raised the
small-signal gain at 28 GHz, and that gain costs the input P1dB of the high
range at slow_cold (-18.6 dBm before these attempts, against the
specification's -20 dBm).

2. Attempts
===========

The table below lists each attempt. Runs named compression, sparam, noise,
power, stability and transient are the project's benches through
``signoff sim`` on the schematic at the corners given. The harness is the
compression bench's deck at fast_cold with the collector currents and the
base-emitter voltages of Q2 and Q3 saved, and its 1 dB points are taken
between levels as the bench does.

.. list-table::
   :header-rows: 1
   :widths: 5 27 18 32 18

   * - No.
     - Change
     - Run
     - Figures
     - Outcome
   * - 0
     - Reference: Le2 24 pH, Le3 23 pH, iref3 1.9 mA.
     - compression at four corners; sparam at four corners
     - Peak 1.658 V at fast_cold (Q2, Q3 1.617 V), 1.541 V tt, 1.428 V
       slow_hot, 1.361 V slow_cold. Input P1dB -15.7 dBm fast_cold,
       -16.0 tt, -15.8 slow_hot, -18.6 slow_cold. Gain at slow_hot
       15.84 dB, step 9.10 to 9.88 dB, S11 high -9.95 dB at slow_cold.
     - missed at fast_cold
   * - 1
     - Le2 60 pH and Le3 45 pH, to degenerate both stages.
     - compression at fast_cold; sparam at four corners
     - Peak 1.562 V at fast_cold (Q3, Q2 1.540 V), input P1dB -16.8 dBm.
       Gain at slow_hot 14.10 dB, step 8.01 dB at slow_hot, S11 high
       -9.68 dB at slow_cold.
     - Not adopted. The row is met, but the gain and the step keep only
       0.1 dB and 0.01 dB of margin.
   * - 2
     - Lb1 600 to 450 pH, less drive into Q2.
     - harness
     - Gain 18.08 dB (1.5 dB less), peak of Q2 about 1.62 V at the 1 dB
       point near -14.9 dBm.
     - Not adopted. The swing at the 1 dB point hardly moves, because the
       chain still compresses on the collectors, and the gain at slow_hot
       cannot give 1.5 dB.
   * - 3
     - Le2 of 40 and 45 pH, with Le3 of 23, 28 and 33 pH (four pairs).
     - sparam at four corners
     - Step 8.32 to 8.62 dB at slow_hot, S11 high -9.43 to -9.70 dB at
       slow_cold, gain at slow_hot 15.08 to 15.33 dB.
     - Not run for compression. Le2 takes the step and the S11 margin.
   * - 4
     - Le2 30 pH, Le3 33 pH.
     - compression at fast_cold; sparam at four corners
     - Peak 1.593 V at fast_cold (Q2), input P1dB -16.8 dBm. Gain at
       slow_hot 15.59 dB, step 9.13 dB at slow_hot, S11 high -10.05 dB.
     - Not adopted. Met by 7 mV only.
   * - 5
     - Le2 36 pH, Le3 30 pH.
     - compression at fast_cold; sparam at four corners
     - Peak 1.607 V at fast_cold (Q2). Step 8.82 dB at slow_hot.
     - Missed.
   * - 6
     - Le3 40 pH, Le2 unchanged.
     - compression at four corners; sparam at four corners
     - Peak 1.563 V at fast_cold, 1.477 V tt, 1.395 V slow_hot, 1.329 V
       slow_cold. Input P1dB -17.5 dBm fast_cold, -19.7 dBm slow_cold.
       Q3 at 11.11 mA against 11.75 mA at fast_cold. Gain at slow_hot
       15.59 dB, step 9.51 to 10.34 dB, S11 high -10.37 dB.
     - Not adopted. The 0.47 ohm loss of the lumped 40 pH inductor also
       drops at DC, and the lower Q3 current leaves the input P1dB at
       slow_cold 0.3 dB of margin.
   * - 7
     - Attempt 6 with iref3 1.9 to 2.0 mA, which restores Q3's current.
     - compression, sparam, noise, power, stability and transient at four
       corners; sparam over 30 mismatch samples at tt
     - Peak 1.568 V at fast_cold (Q2, Q3 1.556 V), 1.482 V tt, 1.401 V
       slow_hot, 1.332 V slow_cold. Input P1dB -17.3 dBm fast_cold,
       -17.1 tt, -16.3 slow_hot, -19.5 slow_cold. Gain at slow_hot
       15.69 dB, step 9.44 to 10.27 dB, and 9.52 to 11.65 dB over
       mismatch. Every other row met at the four corners.
     - Not adopted. The step over mismatch comes within 0.35 dB of 12 dB
       (9.08 to 11.20 dB on the reference circuit).
   * - 8
     - Attempt 7 with Le2 24 to 30 pH, to bring the step back to centre.
     - compression, sparam, noise, power, stability and transient at four
       corners; sparam over 30 mismatch samples at tt
     - Peak 1.565 V at fast_cold (Q2, Q3 1.560 V), 1.480 V tt, 1.400 V
       slow_hot, 1.331 V slow_cold. Input P1dB -17.3 dBm fast_cold,
       -16.9 tt, -16.0 slow_hot, -19.2 slow_cold. Gain at slow_hot
       15.46 dB, step 9.18 to 10.16 dB, and 9.30 to 11.42 dB over
       mismatch, least gain over mismatch 17.60 dB. S11 high -10.21 dB and
       low -11.64 dB at slow_cold, k 4.61 and 12.37 at least, noise figure
       5.14 dB at slow_hot, power 34.98 mW at tt, no unstable interstage
       node, spurs -53.0 to -55.4 dBc.
     - Adopted.

3. Result
=========

The adopted circuit meets the row at every corner with 35 mV of margin at
fast_cold. It pays with 0.6 dB of input P1dB at slow_cold, where the high
range now reads -19.2 dBm against -20 dBm, because the gain at 28 GHz rose
by 0.3 to 0.7 dB, and with 0.4 dB of gain at slow_hot. The harness at
fast_cold shows Q3's current still rising to 16.6 mA at -16 dBm (with Le2 at
24 pH), so the margin rests on the emitter feedback and not on a stiffer
bias.
