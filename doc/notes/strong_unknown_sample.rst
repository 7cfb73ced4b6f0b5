================================================
An unknown strong counts as a disagreeing sample
================================================

Failure
   In the logic bench, with strong held at X or Z for 24 cycles, the range
   could change in simulation although no known sample asked for it.

Cause
   The synchroniser passes the X to the loop, and the tracking state's
   ``if`` on the agreeing sample takes its else branch on X, so each
   unknown sample counts toward a change. The outputs stay known, because
   the count and the range register only ever take known values in the RTL.
   On silicon the synchroniser resolves every sample to 0 or 1, so this is
   a property of the simulation only.

Fix
   None in the logic. The bench's cases with strong at X and at Z check that
   range_sel, sel_high and range_state stay known, and they judge the range
   only after strong is known again and the loop has had a full count and
   dwell to decide.
