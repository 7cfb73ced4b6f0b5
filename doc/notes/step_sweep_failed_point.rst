===============================================
A failed sweep point voided the low-range step
===============================================

Failure
   At slow_hot the range-step sweep failed its operating point at r2 = 8,
   r3 = 1.8, and the low-range step printed after the sweep was lost with
   it. ``make step-sweep`` stopped without writing its file, and its table
   writer would have printed 0.000 for the failed row's fields.

Cause
   The low range was simulated last, from the state the failed point left,
   and the table writer formatted empty fields as numbers.

Fix
   The low range is simulated ahead of the sweep, a failed point is written
   as failed, and the target exits with the simulation's status after the
   file is written. The rerun on the current schematic has no failed point.
