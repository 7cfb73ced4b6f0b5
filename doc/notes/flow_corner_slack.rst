=========================================================
The flow's metrics give one worst slack over both corners
=========================================================

Failure
   The first flow run printed finish__timing__setup__ws and
   finish__timing__hold__ws in logs/.../6_report.json, each the worst over
   the slow and the fast Liberty corner together, and no key of either
   corner alone. The route step stops on an unrouted net without counting
   it, so no report held that count either.

Cause
   With CORNERS = slow fast the stock flow loads both corners into one
   session, and its metrics record only the combined worst.

Fix
   flow/final_report.tcl runs in the flow's own session after its final
   report (POST_FINAL_REPORT_TCL), with the same parasitics and derate, and
   adds each corner's worst setup and hold slack and the count of nets
   with pins but no wire to the metrics. flow/flow.tcl reads each corner by
   its own key and fails unless the worse of the two equals the flow's
   combined worst. The count was checked once by deleting one net's wiring
   in a copy of the routed database, which gave 1.
