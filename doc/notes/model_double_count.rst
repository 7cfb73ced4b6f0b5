=====================================================
Stage laws counted the next stage's input compression
=====================================================

Failure
   The first envelope model put the high-range input 1 dB point at
   -14.6 dBm at tt, while the transistors of the same chain compressed at
   -17.1 dBm. The stage fits themselves were within 0.1 dB of their tables,
   and the small-signal gain agreed within 0.05 dB.

Cause
   Stages 2 and 3 were tabulated from the current injected into their input
   node, while stage 1's output was its node voltage over the node's
   small-signal impedance. A stage's own input (the base of the next HBT)
   compresses that node voltage, so the compression of each base appeared
   once in the stage before, through the node voltage, and once more in the
   stage itself, through the injected current. Composed, the stages
   compressed later than the chain, which the tables chained by hand
   confirmed (-14.75 dBm from the injected currents, -16.9 dBm from the node
   voltages).

Fix
   meas/stage.tcl takes every stage's input as its node voltage over the
   same small-signal impedance that the stage before is divided by, so the
   stage transfers telescope to the chain's transfer at every level. The
   model now lands within 0.2 dB of the chain's own 1 dB point at tt (model
   bench, extracted core). The model bench prints that difference
   (ip1db_error_high_db, ip1db_error_low_db) at every corner. tests/stage.test
   holds a case in which the node compresses under the stage's own input.
