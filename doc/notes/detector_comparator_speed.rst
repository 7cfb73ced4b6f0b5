=====================================================
First comparator decided late near its threshold
=====================================================

Failure
   The first comparator, a PMOS pair into an NMOS mirror with a common
   source stage behind it, was still low 3 ns into a step that put vdet
   13 mV past the upper threshold, so a stepped tone of 1 dB per 3 ns read
   the threshold two to three steps late (detector alone, tt). At slow_cold
   its input pair also ran out of headroom, since vdet and vrep fall to
   about 0.2 V there.

Cause
   The mirror node and the large second-stage gate gave the high-impedance
   output a few hundred femtofarads, charged by only the pair's small-signal
   current, and the mirror's diode raised the pair's drains to within a few
   tens of millivolts of its sources at slow_cold.

Fix
   The first stage now has 10 kohm loads, so its outputs sit near 0.3 V at
   every corner, and it drives a small PMOS pair with an NMOS mirror and a
   small common source stage at 80 and 20 uA. For a step from 1 or 2 mV
   below the lower threshold to as far above it, the comparator flips in
   3.9 to 4.8 ns and back in 3.3 to 3.4 ns at tt, where an intermediate
   version with larger second-stage devices took 9.6 to 13.9 ns. A stepped
   tone of 0.25 dB per 4 ns still reads each threshold one or two steps
   late, and the thresholds in doc/detector_sweep.csv carry that lag.

Left open
   In the compression bench, 1 dB a level and 1.5 ns a level on the whole
   chain, Pin_up at tt reads -19.52 dBm (``make table``), 1.8 dB above the
   -21.32 dBm at which vdet crosses vrep in a stepped tone of 0.5 dB per
   2 ns on the same circuit. The comparator's delay near its trip point
   takes most of that difference, and the back-off row, read from the
   compression bench, carries it; the row is on the pending list. A faster
   comparator (more stages, each with its own mismatch) or a longer dwell
   near the thresholds (about twice the compression bench's time) would
   close it; neither was built.
