================================================
Detector stalled the operating point at slow_hot
================================================

Failure
   With the detector in place, the S-parameter bench at slow_hot lost its
   operating point: dynamic and true gmin stepping and source stepping all
   failed, and the transient operating point stopped on a time step too
   small. The detector alone converged at every corner, and the chain with
   an empty detector converged at slow_hot.

Cause
   In the high range the series switch xmsw is open, and the drain of the
   switched replica sink (node nsl) was held only by that sink at zero
   current, a node with almost no conductance of its own. Gmin stepping of
   the whole chain did not recover it, and a change of one finger in the
   sink was enough to move the outcome.

Fix
   A small NMOS (xmsk) ties nsl to ground while sel_high is high. It
   carries no current in either range. The chain's operating point then
   converges by dynamic gmin stepping in both ranges at all four corners, as
   it did without the detector.
