=====================================================
Stability sweep too coarse for the extracted core
=====================================================

Failure
   On the extracted core the stability measurement stopped at every
   corner: the phase at node m1 stepped by 99 deg between 537 and
   549.5 GHz, too coarse to unwrap.

Cause
   The extracted coupling capacitors add resonances near 540 GHz, where
   100 points a decade are 12.5 GHz apart.

Fix
   The sweep takes 400 points a decade. The measurement's 60 deg bound on
   a step is unchanged, and every corner now reads 0 unstable nodes.
