===================================================
Collector peaks past vce_max before the 1 dB point
===================================================

Failure
   With Q2 enlarged to Nx = 8, the high range reached an input P1dB of
   -11 to -16 dBm (design harness, schematic), but at fast_cold the
   collectors of Q2 and Q3 peaked at 2.0 and 1.9 V at the 1 dB point, and
   the low range expanded by 2.8 dB before it compressed. The model card
   is fitted up to a vce_max of 1.6 V.

Cause
   Each base is fed from its mirror through 0.5 to 2 kohm, a stiff voltage
   beside r_pi. Under drive the average collector current rises with the
   swing (class-AB action), so a stage does not compress at its bias
   current. At 1.26 V and -40 C the collectors then swing to about 2 V
   before the chain loses 1 dB. A larger base feed would make the bias
   stiffer in current, but the iref pins have no headroom for its drop.

Fix
   Q3 has 23 pH and Q2 24 pH of emitter inductance, which hold both close
   to class A in the high range, and the output match gives Q3 about 20 ohm.
   The high range shows no expansion, and its collector peaks read 1.36 to
   1.54 V at tt, slow_hot and slow_cold and 1.66 V at fast_cold (compression
   bench, schematic), so fast_cold is still 0.06 V over. A later change to
   Le2 and Le3 closes that corner (see the note on the high-range collector peak at
   fast_cold). In the low range Q2 runs at 0.75 mA and Q3 at 4.7 to 4.8 mA
   at -40 C, where the emitter inductances degenerate little. That range
   keeps its class-AB peaks (1.62 to 2.24 V) and its expansion (0.48 to
   4.1 dB), and both project rows stay open.
