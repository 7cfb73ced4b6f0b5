* =============================================================================
* manual.sp   Range set by the bench, as the logic does with auto low
* =============================================================================
* With auto low the logic passes the range pin to range_sel and sel_high, so
* a bench without the logic drives both from one level, each through 1 kohm.
* Vrange, in each bench, holds that level and the operating point alters it.
Rrange    rdrive   range_sel  1k
Rselect   rdrive   sel_high   1k
