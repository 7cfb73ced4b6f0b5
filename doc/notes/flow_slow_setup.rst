====================================================
Setup slack at the slow Liberty corner after routing
====================================================

Failure
   With the flow's default repair margins the routed logic met setup at the
   slow Liberty corner (1.08 V, 125 C, 5 % derate) by about 30 ps.

Cause
   The worst path is the agreeing-sample counter, from its register through
   the compare against the hold setting and the increment back to its
   register (or4, a221oi, nand2, or3, a buffer and a21oi). Repair stops
   once the estimated slack is positive, and routing takes part of it back.

Fix
   SETUP_SLACK_MARGIN = 0.2 ns makes the flow repair that path further,
   which leaves 70 ps after routing (0.3 ns gave 78 ps, and neither ABC's
   clock target nor footprint matching moved it). The clock, the derate
   and the checks are unchanged. More margin would have to come from the
   logic, for example a counter that counts down to zero or a registered
   compare. The slow Liberty corner lies below the IP's own supply range
   (1.14 V) and above its temperature range (85 C).
