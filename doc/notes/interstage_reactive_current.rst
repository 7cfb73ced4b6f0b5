==========================================
Second interstage drove Q2 with reactance
==========================================

Failure
   A second interstage chosen for gain, S11, k, noise and the range step,
   with 40 to 55 ohm asked of the real part at Q2's collector, gave an
   input P1dB of -25 dBm at fast_cold in the high range (design harness,
   schematic). The gain fell steadily from -36 dBm on.

Cause
   The network met its targets with a 60 pH Lb2 that nearly shorted the
   far end of a 28 ohm line. Q2's collector saw 51 ohm in parallel with
   12.5 ohm of inductive reactance, so Q2 supplied mostly reactive current.
   Its average current rose from 4 to 10 mA at -20 dBm, and its base swung
   by 0.15 V.

Fix
   The interstage is tuned near real at Q2's collector: 39 ohm with 260 ohm
   of parallel reactance at 28 GHz and tt (design harness, schematic), from
   Lc2 = 700 pH and Lb2 = 720 pH. The gain that the HBTs have to spare is spent in light
   couplings instead (C12 of 88 fF, C23 of 65 fF), which cost Q2 no current.
   The high range then compressed at -15.7 to -18.6 dBm (compression bench,
   schematic, with 24 and 23 pH at the emitters of Q2 and Q3).
