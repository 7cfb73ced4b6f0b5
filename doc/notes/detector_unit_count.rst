=================================================
Sixteen rectifier units cost 1.2 dB at 28 GHz
=================================================

Failure
   The first detector had sixteen npn13G2 Nx=1 units on each side and a
   Cdet of 216 fF, three times the base capacitance of the rectifier. With
   Lb1 re-tuned for the best gain at 28 GHz (300 pH), the high-range gain
   fell from 20.01 dB to 18.96 dB at 28 GHz, and the least in-band gain
   from 17.96 dB to 16.70 dB at best (chain S-parameters at tt with Lb1
   swept from 220 to 600 pH). The locked gain row has 1.07 dB of margin at
   slow_hot, so the chain would have lost it there.

Cause
   An Nx=1 unit shows about 4.75 fF at its base: the base-emitter junction,
   whose emitter is held by the filter capacitor, and the base-collector
   junctions. Sixteen units behind Cdet put about 56 fF on m1. Lb1 has a Q
   of 15, and the inductance that tunes the added capacitance out brings its
   own loss, about 0.015 dB of gain for every femtofarad at m1. Four units
   still cost 0.35 dB, and the 0.2 dB loading budget leaves room for about
   10 fF, which is one unit with its wiring and base feed.

Fix
   The rectifier is one unit with Cdet at 50 fF, five times its base node,
   and Lb1 is 530 pH. The replica carries no RF and keeps sixteen separate
   units. The rectifier's own area draw then dominates the offset, and the
   thresholds were placed so that the lower one (18.9 mV at tt) stands six
   sigma of the whole offset (3.2 mV over 30 samples) above zero. The
   loading bench reads -0.16 dB of gain, -0.08 dB of S11 and +0.03 dB of
   noise figure at 28 GHz.
