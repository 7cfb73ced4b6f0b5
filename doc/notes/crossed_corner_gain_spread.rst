==========================================
Gain spread at the crossed passive corners
==========================================

Failure
   At the crossed corners (``make crossed``, extracted core) the high-range
   gain is 13.93 dB at 26.5 GHz with slow HBTs and fast passives, under the
   14 dB row, and the input P1dB of the high range is -22.27 dBm with fast
   HBTs and slow passives, under the project row's -20 dBm. Both are inside
   their rows at the four locked corners.

Cause
   Rf2 and Rf3 (about 120 ohm of rppd) set the gain of stages 2 and 3, so
   the rppd corner moves the gain against the HBT corner. With rppd 10 %
   high and fast HBTs the gain at 28 GHz reaches 24.1 dB while the output
   P1dB stays near +0.8 dBm. Split runs at the slow crossing put most of the
   effect on rppd (14.02 dB with rppd alone moved, 15.78 dB with the MIMs
   alone moved, schematic before the emitter inductances were raised).

Fix
   Not made. The stage gain would have to depend on a ratio of like
   devices rather than on an absolute rppd value, which changes every row.
   Both cases are listed in the README's crossed-corner table.
