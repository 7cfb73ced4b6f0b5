==================================================
High-range collector peak over 1.6 V at fast_cold
==================================================

Failure
   With 23 pH at the emitter of Q3, the high range reached its input 1 dB
   point at -15.7 dBm at fast_cold with collector peaks of 1.658 V (Q2)
   and 1.617 V (Q3), over the npn13G2 model card's vce_max of 1.6 V. The
   other three corners read 1.54 V or less (compression bench, schematic).

Cause
   The bases are fed as voltage sources, so the average current of Q3 rose
   from 11.8 to 15.2 mA at -16 dBm. With little emitter feedback the gain
   of Q3 follows that current, which held the chain's gain up until both
   collectors swung close to the knee. The 1 dB point then came with
   0.41 to 0.44 V of swing on collectors that sit at 1.20 to 1.23 V at
   1.26 V, and the output P1dB was +2.9 dBm.

Fix
   Le3 is now 40 pH (7 ohm at 28 GHz, about four times 1/gm of Q3), so the
   gain of Q3 rests on its emitter feedback and no longer rides on the
   class-AB rise. The chain loses 1 dB at an output P1dB of +2.0 dBm at
   fast_cold, and the peaks read 1.565 V (Q2) and 1.560 V (Q3). The lumped
   inductor's 0.47 ohm of loss also drops at DC and took 5 % off Q3's
   current, so iref3 is raised from 1.9 to 2.0 mA to restore it. Le3 alone
   raised the range step by 0.3 to 0.45 dB, to 11.65 dB at worst over
   mismatch, and Le2 now 30 pH instead of 24 pH brings it back to 11.42 dB.
   The gain at 28 GHz rises by 0.3 to 0.7 dB, which costs the input P1dB at
   slow_cold 0.6 dB (-19.2 dBm against -20).
