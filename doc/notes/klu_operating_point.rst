===========================================
Operating point lost under KLU at slow_cold
===========================================

Failure
   With KLU, the operating point of the transient, compression and
   stability benches at slow_cold failed gmin and source stepping and was
   only reached by ngspice's transient fallback, which signoff notes as a
   possibly floating node.

Cause
   In the high range the emitter of every switched reference unit hangs on
   an open sg13_lv_nmos switch, so its DC level is set by leakage alone.
   The default solver gets past that by gmin stepping, KLU reports the
   matrix singular.

Fix
   benches/solver.sp sets rshunt=1e12, a 1 Tohm resistor from every node
   to ground, which ties those emitters without loading any signal node.
   The operating point then converges directly at every corner, and the
   figures at slow_cold did not move.
