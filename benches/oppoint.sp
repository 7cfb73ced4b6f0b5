* =============================================================================
* oppoint.sp   Operating point of both ranges, printed by every bench
* =============================================================================
* Collector currents are read in the collector terminal inductances, which
* carry each stage's whole DC current. Vrange is left at its high level.

.control
set range_high = $&@vrange[dc]

* high range
op
let ic1_high_ma = -1000*i(l.xdut.xtc1.xwire.lbody)
let ic2_high_ma = -1000*i(l.xdut.xtc2.xwire.lbody)
let ic3_high_ma = -1000*i(l.xdut.xtc3.xwire.lbody)
let vbe1_v      = v(xdut.b1) - v(xdut.e1)
set ic1_high    = $&ic1_high_ma
echo "ic1_high_ma = $&ic1_high_ma"
echo "ic2_high_ma = $&ic2_high_ma"
echo "ic3_high_ma = $&ic3_high_ma"
echo "vbe1_v = $&vbe1_v"
echo "viref1_v = $&v(iref1)"
echo "viref2_v = $&v(iref2)"
echo "viref3_v = $&v(iref3)"
destroy

* low range
alter vrange dc = 0
op
let ic1_low_ma    = -1000*i(l.xdut.xtc1.xwire.lbody)
let ic2_low_ma    = -1000*i(l.xdut.xtc2.xwire.lbody)
let ic3_low_ma    = -1000*i(l.xdut.xtc3.xwire.lbody)
let ic1_shift_pct = 100*(ic1_low_ma/$ic1_high - 1)
echo "ic1_low_ma = $&ic1_low_ma"
echo "ic2_low_ma = $&ic2_low_ma"
echo "ic3_low_ma = $&ic3_low_ma"
echo "ic1_shift_pct = $&ic1_shift_pct"
destroy
alter vrange dc = $range_high
.endc
