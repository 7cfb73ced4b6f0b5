===========================================================
Reset from the high range could drop range_sel for a moment
===========================================================

Failure
   In the first run of rtl/range_ctrl_tb.sv, range_sel changed twice in one
   time step (1 to 0 and back) when rst_n fell while the loop held the high
   range and the range pin was high.

Cause
   Reset clears the loop's path enable and sets the pin's path enable in
   the same instant, and the range register falls with them. Every other
   mode change sets the new enable one clock before it clears the old one.
   A clock cannot be used here, because manual use must work without one,
   so the swap is a race in gates and can leave a runt on range_sel.

Fix
   None in the logic. The range pin is held low while rst_n is asserted
   (reset leads into the low range in any case), and with the pin low
   range_sel can only fall. The testbench resets with the pin low and then
   sets the pin, and counts zero-width changes of range_sel in every case.
