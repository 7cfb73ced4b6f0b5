==============================
Rollett k below 1 at fast_cold
==============================

Failure
   A chain sized at tt alone had k = 0.37 near 20 GHz at fast_cold, where
   the HBTs have their most gain, and S11 of -8.8 dB.

Cause
   The RC feedback chosen at tt left too little margin for the 3 to 5 dB of
   extra gain at -40 C and 1.26 V.

Fix
   The network values and feedback resistors were chosen against tt,
   slow_hot and fast_cold together, with the noise figure included. k is now
   above 3 at every corner in both ranges (sparam bench, schematic).
