=============================================
Operating point lost under KLU at slow_hot
=============================================

Failure
   With the supply bypass of 2 ohm behind 10.2 pF drawn, the clean-clone
   run of .ci/run lost the operating point of the transient bench at
   slow_hot: a singular matrix at the base of a switched reference unit in
   the first Newton step, a NaN in the HBT temperature limiting, then gmin
   stepping, source stepping and the transient operating point all failed,
   and rows function, closed_loop and low_range_spurs had no value there.
   The other benches converged at every corner.

Cause
   KLU has only a relative pivot tolerance, 1e-3 by default, so in the
   first steps it accepts a pivot that is near zero against its column, and
   whether it meets one depends on the order of the nodes. Runs of every
   operating point of the transient, compression and stability decks
   (their analyses replaced by op) showed it as chance. At slow_hot, with
   rshunt of 1e12 the transient deck failed, with 1e11 the compression and
   stability decks, with 1e9 the transient deck again, and with 1e10 none;
   with the drawn netlist's Rdamp set to 23, 67, 80, 133 and 200 um the
   compression deck failed for 23, 67 and 200 um.

Fix
   benches/solver.sp sets pivrel=0.1. In the same runs every operating
   point converged: the three decks at all four corners, rshunt of 1e9 to
   1e12 at slow_hot and tt, and all five Rdamp widths at slow_hot.
