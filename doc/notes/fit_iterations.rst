===============================
Stage-law fit out of iterations
===============================

Failure
   With Lco at 325 pH and the line of interstage 1 at 35 degrees, the
   planted fault rb3_one_unit no longer failed its row: at fast_cold the
   model bench stopped with "the AM-AM fit did not converge from any of
   18 starts", so ip1db_high had no value there (run of ``.ci/run`` at
   commit 3c0f010). The same fault gave -21.34 dBm at slow_cold.

Cause
   Under the fault, stage 3's low-range gain at fast_cold first falls by
   0.39 dB and then rises by 0.46 dB before it compresses, and each start
   of the Levenberg-Marquardt fit needs 2900 to 18600 iterations on that
   table, against a limit of 2000. A start that runs out is dropped.

Fix
   The limit is 10000 iterations a start, and 12 of the fault's 18 starts
   on that table now end. On the design's own 20 tables of the same run
   the fitted law is the same to five digits as with 2000 on 19 of them,
   and on the twentieth (stage 3, low range, fast_cold) its residual
   moves from 0.16828 to 0.16826 dB.
