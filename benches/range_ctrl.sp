* =============================================================================
* range_ctrl.sp   Range logic in d_cosim between standard cells
* =============================================================================
* The logic runs in Icarus from the image that make logic builds. Its
* outputs drive the kit's buffers at the top level of ka_driver, and strong
* comes from the cell that the comparator drives there. The controls from
* the bench reach the bridges directly: every cell costs time at each step
* of a 28 GHz transient, and these inputs are static in the benches or, as
* the clock, come with real edges from their source.

.subckt range_ctrl_cells clk rst_n auto range hold1 hold0 freeze strong
+                        range_state range_sel sel_high vddd gnd

* -----------------------------------------------------------------------------
* Input loads
* -----------------------------------------------------------------------------
* flop inputs and wiring of the logic, 3 fF a pin
Cclk      clk        gnd  3f
Crst      rst_n      gnd  3f
Cauto     auto       gnd  3f
Crange    range      gnd  3f
Chold1    hold1      gnd  3f
Chold0    hold0      gnd  3f
Cfreeze   freeze     gnd  3f
Cstrong   strong     gnd  3f

* -----------------------------------------------------------------------------
* Bridges and logic
* -----------------------------------------------------------------------------
* in_low equals in_high, because a level between them reads as unknown and
* Icarus takes both 0 to x and x to 1 as a rising edge, so every clock edge
* would count twice. Bridges and d_cosim default to 1 ns of delay.
aadc      [clk rst_n auto range hold1 hold0 freeze strong]
+         [clk_dig rst_dig auto_dig range_dig hold1_dig hold0_dig freeze_dig strong_dig]
+         range_ctrl_adc
alogic    [clk_dig rst_dig auto_dig range_dig hold1_dig hold0_dig freeze_dig strong_dig]
+         [state_dig sel_dig high_dig]
+         range_ctrl_logic
adac      [state_dig sel_dig high_dig] [range_state range_sel sel_high] range_ctrl_dac

.model range_ctrl_adc   adc_bridge  in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model range_ctrl_logic d_cosim     simulation="ivlng" sim_args=["$ROOT/build/range_ctrl/range_ctrl.vvp"] delay=10p
.model range_ctrl_dac   dac_bridge  out_low=0 out_high={vddd} t_rise=50p t_fall=50p

.ends range_ctrl_cells
