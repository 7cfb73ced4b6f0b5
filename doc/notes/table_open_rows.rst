=====================================================
make table failed on rows that sign-off reads as open
=====================================================

Failure
   ``make table``, the README's main job, ran its benches one after
   another for 611 s from a fresh clone and ended with make's Error 1,
   because expansion_low and collector_peak_low miss at tt, while
   sign-off reads the same rows as open from signoff/pending.

Cause
   The target passed on the exit status of ``signoff sim``, which fails on
   any missed row and knows nothing of the pending list.

Fix
   The benches run side by side in one ``signoff sim`` call with -j, and
   meas/open_rows.tcl reads its log against signoff/pending: a missed row
   that stands there is printed as open with its reason, and any other
   miss, any row that a bench could not measure, a log with no judged row
   and a missing pending list fail the target (tests/open_rows.test). At
   commit 752384d on eight cores the target took 626 s and exited 0 with
   expansion_low, collector_peak_low and backoff printed as open.
