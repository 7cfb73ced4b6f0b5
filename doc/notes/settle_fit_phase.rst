===============================================
Settling times read short at some output phases
===============================================

Failure
   The test case transient-settle-phase read both settling times about
   0.18 % short of their hand-known answers at an output phase of 0.7 rad
   (1.7008 against 1.7040 ns, 1.3333 against 1.3358 ns), against the
   case's 0.1 % tolerance, and was kept as a listed miss.

Cause
   meas/transient.tcl took the amplitude of each cycle from a one-cycle
   least-squares fit of a fixed-amplitude tone. While the tone settles, its
   amplitude slopes, and a one-cycle fit then takes up to (da/dt) T/(4 pi)
   into its phasor, with a sign that follows the phase of the tone in the
   window. The error was in the measurement, not a resolution limit of the
   record.

Fix
   Each cycle's amplitude is the mean phasor of two one-cycle fits a
   quarter cycle apart, whose slope errors cancel, and it is placed at the
   middle of the two windows (0.625 of a cycle). The cases at 0.7 and
   2.2 rad now read within 0.1 % of the hand values and are no longer a
   listed miss; the case and its tolerance are unchanged.
