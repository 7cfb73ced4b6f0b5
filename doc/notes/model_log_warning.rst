=================================================
The model bench took a warning for a failed run
=================================================

Failure
   In the first sign-off run with the model bench, every model row had no
   value at slow_hot. The bench stopped on its stage-1 run with "Warning:
   singular matrix: check node xdut.xcore.well_390_005_88_38" from the log.

Cause
   The bench failed a run on any log line matching "singular matrix".
   ngspice prints that warning during dynamic gmin stepping of the extracted
   core's operating point at slow_hot, in every bench of the run, and then
   completes the stepping and the transient. The sign-off decks of the same
   run were accepted with the same lines in their logs.

Fix
   benches/model.tcl no longer lists that warning among the failures. A run
   still fails on its exit status, an error line, an abort, a step too
   small, an operating point taken from a transient, or a missing output
   file, and the comment beside the check says why the warning is left out.
