=========================================
High-range compression below -20 dBm
=========================================

Failure
   The first compression bench on the whole chain gave an input 1 dB
   compression point of -25.9 dBm at tt and -28.6 dBm at fast_cold in the
   high range, against the specification's -20 dBm. The low range gave
   -20.4 dBm at slow_hot against -15 dBm.

Cause
   The collector of Q2 sits at 1.18 V with its base at 0.9 V, so the
   base-collector junction reaches forward bias at about 0.2 V of swing,
   which 17 dB of gain ahead of it reaches at -26 dBm. In the low range Q2
   runs at 1 mA, which compresses early at 85 C.

Fix
   None yet. Three attempts with the network and the feedback are recorded
   under doc/attempts, and none gives the swing without losing the gain or
   the noise figure. The stage 2 and stage 3 load lines are the next design
   step. The project rows ip1db_high_transistors and ip1db_low_transistors
   stay on the pending list.
