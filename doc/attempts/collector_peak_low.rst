===============================================
Collector peak of the low range, transistors
===============================================

The project row collector_peak_low holds the greatest collector-emitter
voltage of Q2 and Q3 at the low range's input 1 dB point to the npn13G2 model
card's vce_max of 1.6 V at every corner. The schematic reads 2.119 V at
fast_cold, 1.766 V at tt, 1.700 V at slow_cold and 1.611 V at slow_hot, and
the extracted core 2.093, 1.833, 1.752 and 1.651 V (``signoff run
signoff/ka_driver.toml``), so the row stays missed at every corner. It cannot be met while the low range
expands (see the gain expansion of the low range).

1. Analysis
===========

At fast_cold, tt and slow_cold the low range never loses 1 dB within the
sweep, which ends at -4 dBm. The class-AB rise of Q2 and Q3 holds its gain
up (Q2 at 12.8 mA and Q3 at 28.5 mA on average at -4 dBm, from 0.76 and
4.8 mA, in the harness at fast_cold). At -4 dBm the gain is still 2.6 dB
over its small-signal value at fast_cold, 0.5 dB over at tt and 0.6 dB under
at slow_cold (reference circuit). The bench then flags the compression point
as a bound and takes the peak at the last level, where at fast_cold Q2's
collector swings by about 1 V around 1.24 V. At slow_hot the low range does reach its point
(-5.2 dBm), and the peak there is 1.61 to 1.62 V.

Even without the expansion, a chain that compresses on its collector voltage
peaks near twice the collector's DC level less the knee, about 1.65 V at
1.26 V, which the high range showed before its emitter inductance at Q3 was
raised. The low range therefore needs its expansion removed first and then
the same kind of feedback that now holds the high range. The analysis of the
expansion shows that the first step needs a base feed for Q2 that is stiff
in current, which is a change to the bias block of the core.

2. Attempts
===========

The table below lists each attempt. Runs named compression and sparam are the
project's benches through ``signoff sim`` on the schematic at the corners
given, and the harness is the compression bench's deck at fast_cold with the
stage currents saved. Each attempt is described in full under the gain
expansion of the low range or the collector peak of the high range, with
the same numbers.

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
     - 2.235 V fast_cold (Q2, Q3 1.957 V), 1.851 V tt, 1.685 V
       slow_cold, 1.618 V slow_hot. Point a bound at -4 dBm except at
       slow_hot (-5.25 dBm).
     - missed at every corner
   * - 1
     - Le2 60 pH and Le3 45 pH.
     - compression at fast_cold
     - 2.069 V (Q2), point a bound at -4 dBm.
     - Not adopted. The gain and step margins of the high range are lost.
   * - 2
     - iref2 0.475 to 0.7125 mA.
     - compression at fast_cold; sparam at four corners
     - 2.286 V (Q2), point a bound at -4 dBm. Range step below 8 dB at
       three corners.
     - Not adopted. More current in Q2 lets it swing further.
   * - 3
     - Lb1 600 to 450 pH.
     - harness
     - 2.12 V (Q2) at -4 dBm, where the gain is still 3.9 dB above its
       small-signal value.
     - Not adopted.
   * - 4
     - Le2 30 pH with Le3 33 pH, and Le2 36 pH with Le3 30 pH.
     - compression at fast_cold
     - 2.165 V and 2.155 V (Q2), points a bound at -4 dBm.
     - Not adopted.
   * - 5
     - Le3 40 pH and iref3 2.0 mA.
     - compression at four corners
     - 2.128 V fast_cold (Q2, Q3 1.985 V), 1.773 V tt, 1.688 V slow_cold,
       1.612 V slow_hot. Point a bound at -4 dBm except at slow_hot
       (-5.22 dBm).
     - Not adopted (see the collector peak of the high range, attempt 7).
   * - 6
     - Attempt 5 with Le2 30 pH, the circuit adopted for the high range.
     - compression at four corners
     - 2.119 V fast_cold (Q2, Q3 1.969 V), 1.766 V tt, 1.700 V slow_cold,
       1.611 V slow_hot. Point a bound at -4 dBm except at slow_hot
       (-5.24 dBm).
     - Adopted for the other row. This row stays missed.
