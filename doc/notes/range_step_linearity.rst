=======================================
Range step lost to the linearity fixes
=======================================

Failure
   The network variants that made the high range linear gave range steps
   of only 3 to 4.5 dB with r2 = 3 to 4.8 and r3 = 1.7 to 1.8 (sparam,
   design harness, schematic). On the chosen circuit the split r2 = 3,
   r3 = 1.8 gives 4.9 dB at tt (recorded step sweep).

Cause
   The step comes only from the dependence of each stage's gain on its
   current. Emitter degeneration, shunt feedback and drive through a small
   coupling capacitor, which hold the high range linear and its gain flat
   over the corners, all cut that dependence. Stage 3 cannot carry much of
   the step either, because its own current sets the low range's output.

Fix
   Q2 runs at 0.48 mA/Nx, so its gain still follows its current, and the
   ratios were taken from the recorded step sweep: r2 = 6 (one fixed and
   five switched units) and r3 = 2.5 (two fixed and three switched). The
   step reads 9.1 to 9.9 dB at 28 GHz over the corners and 8.5 to 11.5 dB
   over mismatch (sparam, schematic). The price is the low range, where Q2
   at 0.75 to 1.15 mA acts class AB: the low range compresses above
   -5.2 dBm, but it expands by up to 4.1 dB and its collectors peak past
   1.6 V (compression bench, schematic). Those two project rows stay open.
