* =============================================================================
* range_ctrl.sp   Range logic in d_cosim between standard cells
* =============================================================================
* The logic runs in Icarus from the image that make logic builds. Every pin
* reaches or leaves it through one of the kit's buffers on vddd, except
* strong, which the detector's own buffer already drives.

.subckt range_ctrl_cells clk rst_n auto range hold1 hold0 freeze strong
+                        range_state range_sel sel_high vddd gnd

* -----------------------------------------------------------------------------
* Input cells
* -----------------------------------------------------------------------------
xbclk     clk_in     clk      vddd  gnd  sg13g2_buf_1
xbrst     rst_in     rst_n    vddd  gnd  sg13g2_buf_1
xbauto    auto_in    auto     vddd  gnd  sg13g2_buf_1
xbrange   range_in   range    vddd  gnd  sg13g2_buf_1
xbhold1   hold1_in   hold1    vddd  gnd  sg13g2_buf_1
xbhold0   hold0_in   hold0    vddd  gnd  sg13g2_buf_1
xbfreeze  freeze_in  freeze   vddd  gnd  sg13g2_buf_1

* flop inputs and wiring of the logic, 3 fF a pin
Cclk      clk_in     gnd  3f
Crst      rst_in     gnd  3f
Cauto     auto_in    gnd  3f
Crange    range_in   gnd  3f
Chold1    hold1_in   gnd  3f
Chold0    hold0_in   gnd  3f
Cfreeze   freeze_in  gnd  3f
Cstrong   strong     gnd  3f

* -----------------------------------------------------------------------------
* Bridges and logic
* -----------------------------------------------------------------------------
* in_low equals in_high, because a level between them reads as unknown and
* Icarus takes both 0 to x and x to 1 as a rising edge, so every clock edge
* would count twice. Bridges and d_cosim default to 1 ns of delay.
aadc      [clk_in rst_in auto_in range_in hold1_in hold0_in freeze_in strong]
+         [clk_dig rst_dig auto_dig range_dig hold1_dig hold0_dig freeze_dig strong_dig]
+         range_ctrl_adc
alogic    [clk_dig rst_dig auto_dig range_dig hold1_dig hold0_dig freeze_dig strong_dig]
+         [state_dig sel_dig high_dig]
+         range_ctrl_logic
adac      [state_dig sel_dig high_dig] [state_out sel_out high_out] range_ctrl_dac

.model range_ctrl_adc   adc_bridge  in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model range_ctrl_logic d_cosim     simulation="ivlng" sim_args=["$ROOT/build/range_ctrl/range_ctrl.vvp"] delay=10p
.model range_ctrl_dac   dac_bridge  out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* -----------------------------------------------------------------------------
* Output cells
* -----------------------------------------------------------------------------
xbstate   range_state  state_out  vddd  gnd  sg13g2_buf_1
xbsel     range_sel    sel_out    vddd  gnd  sg13g2_buf_1
xbhigh    sel_high     high_out   vddd  gnd  sg13g2_buf_1

.ends range_ctrl_cells
