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
   Q2 is now two Nx = 6 devices at 5.7 mA, with a third of the first
   circuit's series resistance and 0.48 mA/Nx. The spare gain is spent in
   light couplings (C12 of 88 fF, C23 of 65 fF), 24 pH and 23 pH at the
   emitters of Q2 and Q3 keep both close to class A, and the output match
   gives Q3 about 20 ohm. The high range reads -15.7 to -18.6 dBm, worst at
   slow_cold, and the low range -5.2 dBm or better (compression bench,
   schematic). The low range now compresses late through class-AB action,
   which the notes on the range step and on the collector peaks describe.
   Le2 and Le3 were later raised to 30 and 40 pH to hold the collector
   peaks at fast_cold, and the extracted core reads -16.2 to -19.4 dBm
   (``signoff run signoff/ka_driver.toml``).
