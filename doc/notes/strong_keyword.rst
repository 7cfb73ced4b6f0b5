==========================================
The port strong is a SystemVerilog keyword
==========================================

Failure
   ``iverilog -g2012`` stopped at the port declaration of strong in
   rtl/range_ctrl.sv with a syntax error.

Cause
   IEEE 1800-2009 made strong and weak keywords (property strength), so a
   2012 front end does not take them as names.

Fix
   rtl/range_ctrl.sv and its testbench sit between
   ```begin_keywords "1800-2005"`` and ```end_keywords``, which Icarus and
   yosys's read_slang both honour, so the pin keeps the name that ka_driver
   gives it. yosys's own read_verilog does not know the directive, so the
   logic is read with read_slang.
