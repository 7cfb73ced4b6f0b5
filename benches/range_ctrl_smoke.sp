* range_ctrl smoke test: loop decisions of the logic between standard cells
* =============================================================================
* range_ctrl_smoke.sp   Loop decisions of the range logic at hold 0
* =============================================================================
* The logic runs at 500 MHz from reset with hold 0 and the range pin low, and
* auto rises five cycles after reset is released. strong arrives through the
* kit's buffer, weak first, then strong, weak inside the dwell, a single
* strong cycle and strong again. Each input step lands about 0.25 ns after a
* clock edge at the logic.
.include benches/range_ctrl.sp

* -----------------------------------------------------------------------------
* Supply and logic
* -----------------------------------------------------------------------------
Vvddd     vddd       0          {vddd}

xrc       clk rst_n auto range hold1 hold0 freeze strong
+         range_state range_sel sel_high vddd 0  range_ctrl_cells

* -----------------------------------------------------------------------------
* Clock and controls
* -----------------------------------------------------------------------------
* 30 ps edges through 100 ohm, the first rising edge at 1 ns
Vclk      clk_src    0          pulse(0 {vddd} 1n 30p 30p 970p 2n)
Rclk      clk_src    clk        100
Vrst      rst_src    0          pwl(0 0 4n 0 4.03n {vddd})
Rrst      rst_src    rst_n      100
Vauto     auto_src   0          pwl(0 0 14n 0 14.03n {vddd})
Rauto     auto_src   auto       100
Rrange    range      0          100
Rhold1    hold1      0          100
Rhold0    hold0      0          100
Rfreeze   freeze     0          100

* -----------------------------------------------------------------------------
* Detector output
* -----------------------------------------------------------------------------
* The comparator is stood in for by a source behind 1 kohm and the buffer
* that ka_driver places after it.
Vstrong   cmp_src    0          pwl(0 0
+                               35.2n 0 35.23n {vddd}
+                               45.2n {vddd} 45.23n 0
+                               61.2n 0 61.23n {vddd}
+                               63.2n {vddd} 63.23n 0
+                               69.2n 0 69.23n {vddd})
Rstrong   cmp_src    cmp        1k
xbcmp     strong     cmp        vddd  0  sg13g2_buf_1
Ccmp      cmp        0          20f

* top-level loads of range_sel and sel_high
xbcore    range_core range_sel  vddd  0  sg13g2_buf_4
xbdet     sel_det    sel_high   vddd  0  sg13g2_buf_1
Ccore     range_core 0          60f
Cdet      sel_det    0          20f
Cstate    range_state 0         10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(strong) v(range_sel) v(sel_high) v(range_state) v(vddd)
tran 2p 82n 0 5p

* thresholds
let vdd  = v(vddd)[0]
let mid  = 0.5*vdd
let lo   = 0.1*vdd
let hi   = 0.9*vdd
print vdd

* out_high of the bridge, which drives range_sel into the core's buffer
meas tran bridge_high max v(range_sel)

* clock at the logic's input
meas tran clk_first when v(clk)=$&mid rise=1
meas tran clk_tenth when v(clk)=$&mid rise=11
let period_ns = (clk_tenth - clk_first)/10*1e9
print period_ns

* range_sel edges
meas tran to_high_1 when v(range_sel)=$&mid rise=1
meas tran to_low_1  when v(range_sel)=$&mid fall=1
meas tran to_high_2 when v(range_sel)=$&mid rise=2
meas tran to_low_2  when v(range_sel)=$&mid fall=2

* strong at the logic's input
meas tran strong_1  when v(strong)=$&mid rise=1
meas tran weak_1    when v(strong)=$&mid fall=1
meas tran strong_3  when v(strong)=$&mid rise=3

* clock edges at the logic from an input step to the decision
let first_ns        = to_high_1*1e9
let decision_low_ns = (to_low_1 - strong_1)*1e9
let decision_low_cycles = decision_low_ns/2
let decision_low_edges  = floor((to_low_1 - clk_first)/2n) - floor((strong_1 - clk_first)/2n)
let decision_end_ns = (to_low_2 - strong_3)*1e9
let decision_end_cycles = decision_end_ns/2
let decision_end_edges  = floor((to_low_2 - clk_first)/2n) - floor((strong_3 - clk_first)/2n)
let change_to_change_edges = floor((to_high_2 - clk_first)/2n) - floor((to_low_1 - clk_first)/2n)
let weak_to_high_ns = (to_high_2 - weak_1)*1e9
print first_ns decision_low_ns decision_low_cycles decision_low_edges
print decision_end_ns decision_end_cycles decision_end_edges
print change_to_change_edges weak_to_high_ns

* every crossing of range_sel, at three levels, so that a runt shows as a count apart
let n     = length(time)
let above = v(range_sel) gt mid
let steps = abs(above[1,n-1] - above[0,n-2])
let crossings_mid = mean(steps)*length(steps)
let above = v(range_sel) gt lo
let steps = abs(above[1,n-1] - above[0,n-2])
let crossings_low = mean(steps)*length(steps)
let above = v(range_sel) gt hi
let steps = abs(above[1,n-1] - above[0,n-2])
let crossings_high = mean(steps)*length(steps)
print crossings_low crossings_mid crossings_high

* rising clock edges at the logic's input over the run
let above = v(clk) gt mid
let steps = pos(above[1,n-1] - above[0,n-2])
let clock_edges = mean(steps)*length(steps)
print clock_edges

* edge rates of range_sel at the core's buffer
meas tran sel_rise_10 when v(range_sel)=$&lo rise=1
meas tran sel_rise_90 when v(range_sel)=$&hi rise=1
meas tran sel_fall_90 when v(range_sel)=$&hi fall=1
meas tran sel_fall_10 when v(range_sel)=$&lo fall=1
let sel_rise_ps = (sel_rise_90 - sel_rise_10)*1e12
let sel_fall_ps = (sel_fall_10 - sel_fall_90)*1e12
print sel_rise_ps sel_fall_ps

* N + 2 edges to a decision at hold 0 (two synchroniser flops and two
* samples), M + N from a change to the next, four changes, 41 clock edges
let smoke_misses = (decision_low_edges ne 4) + (decision_end_edges ne 4)
+                + (change_to_change_edges ne 6) + (crossings_low ne 4)
+                + (crossings_mid ne 4) + (crossings_high ne 4)
+                + (clock_edges ne 41) + (abs(bridge_high - vdd) gt 1m)
print smoke_misses

wrdata range_ctrl_smoke.dat v(clk) v(strong) v(range_sel) v(sel_high) v(range_state)
.endc

.end
