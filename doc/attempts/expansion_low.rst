===============================================
Gain expansion of the low range, transistors
===============================================

The project row expansion_low holds the greatest rise of the low range's gain
over its small-signal value, across the 28 GHz compression sweep, to 0.5 dB
at every corner. The schematic reads 4.11 dB at fast_cold, 2.31 dB at tt,
1.59 dB at slow_cold and 0.52 dB at slow_hot, and the extracted core 4.36,
2.52, 1.73 and 0.55 dB (``signoff run signoff/ka_driver.toml``), so the row
stays missed. No
attempt below closed it, and the analysis shows that closing it needs a
change to the bias block of the core.

1. Analysis
===========

In the low range Q2 runs at 0.75 mA and Q3 at 4.8 mA at fast_cold. Both bases
are fed as voltage sources (a 500 ohm feed from a diode-connected mirror
node, which is about 1 ohm when referred to the emitter through beta), so
the average current follows the modified Bessel function I0(x) of the
junction swing x in units of kT/q, which is 20 mV at -40 C. The harness at
fast_cold shows the result on the reference circuit.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20 24

   * - Input (dBm)
     - Vbe swing of Q2 (mV)
     - Ic2 (mA)
     - Ic3 (mA)
     - Gain over small signal (dB)
   * - -40
     - 6
     - 0.76
     - 4.82
     - 0
   * - -30
     - 19
     - 0.87
     - 4.88
     - +0.20
   * - -26
     - 30
     - 1.05
     - 4.98
     - +0.48
   * - -20
     - 57
     - 1.79
     - 5.75
     - +1.37
   * - -14
     - 103
     - 4.07
     - 9.27
     - +2.52

Q2 runs at 0.08 mA/Nx in this range so that its gain follows its current,
which is what gives the range step (8 to 12 dB). The same dependence turns
the rectified rise of Ic2 into gain. The row allows about 40 % of rise in
Ic2 (0.5 dB at -26 dBm), while the low range must hold its 1 dB point at
-15 dBm or above, where the swing at Q2 is about 95 mV. Q2's base would then
need about 10 dB less drive in the low range, and the interstage and C12
serve both ranges, so the high range would lose the same 10 dB against a
margin of under 2 dB at slow_hot. The swing at Q2 per input power is already
twice as large in the low range as in the high range (6 against 3 mV at
-40 dBm), because Q2's input capacitance falls with its current.

What the row needs is a base feed for Q2 that is stiff in current at the
rate of the envelope, about beta/gm or 10 kohm at 1 mA and a beta of 400, or
a range step taken from something other than the stage current. A 10 kohm
feed drops 0.14 V at 5.7 mA in the high range, and each reference unit's
feed would have to carry the matching drop (120 kohm), which the iref2 pin
cannot give at 1.14 V. Both ways change the bias block of the core, which is
not a value change.

2. Attempts
===========

The table below lists each attempt. Runs named compression and sparam are the
project's benches through ``signoff sim`` on the schematic at the corners
given. The harness is the compression bench's deck at fast_cold with the
collector currents and the base-emitter voltages of Q2 and Q3 saved, and it
reads 4.05 dB on the reference circuit where the bench reads 4.15 dB, so
harness figures are compared only with each other.

.. list-table::
   :header-rows: 1
   :widths: 5 27 18 32 18

   * - No.
     - Change
     - Run
     - Figures
     - Outcome
   * - 0
     - Reference: Le2 24 pH, Le3 23 pH, iref2 0.475 mA, iref3 1.9 mA.
     - compression at four corners
     - 4.15 dB fast_cold, 2.30 dB tt, 1.60 dB slow_cold, 0.48 dB
       slow_hot.
     - missed at three corners
   * - 1
     - Emitter degeneration: Le2 60 pH alone, Le3 60 pH alone, then Le2
       60 pH with Le3 45 pH.
     - harness (each alone); compression at fast_cold (the pair)
     - Harness 3.67 dB (Le2) and 4.08 dB (Le3). Compression 3.98 dB.
     - Not adopted. At 0.75 mA, 1/gm of Q2 is 27 ohm against 10 ohm of
       Le2 at 28 GHz, so the inductor degenerates little, while the high
       range loses its gain and step margins (see the collector peak of
       the high range, attempt 1).
   * - 2
     - iref2 0.475 to 0.7125 mA, Q2 at 1.5 times its current in both
       ranges.
     - compression at fast_cold; sparam at four corners
     - 2.05 dB at fast_cold. Range step 7.40 to 8.04 dB, below 8 dB at
       three corners. Collector peak of the high range 1.723 V.
     - Not adopted. Halving the expansion costs the range step, as the
       analysis predicts.
   * - 3
     - Lb1 600 to 450 pH, less drive into Q2.
     - harness
     - 4.13 dB. Gain of the high range 1.5 dB lower.
     - Not adopted. Q2's own current dependence sets the expansion, and
       the lower drive only moves it to a higher input.
   * - 4
     - Le3 40 pH and iref3 2.0 mA.
     - compression at four corners
     - 4.14 dB fast_cold, 2.36 dB tt, 1.70 dB slow_cold, 0.56 dB
       slow_hot.
     - Not adopted (see the collector peak of the high range, attempt 7).
   * - 5
     - Attempt 4 with Le2 30 pH, the circuit adopted for the collector
       peak of the high range.
     - compression at four corners
     - 4.11 dB fast_cold, 2.31 dB tt, 1.59 dB slow_cold, 0.52 dB
       slow_hot.
     - Adopted for the other row. This row moves by less than 0.05 dB.
