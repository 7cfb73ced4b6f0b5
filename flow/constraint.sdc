# =============================================================================
# constraint.sdc   Timing constraints of range_ctrl
# =============================================================================

current_design range_ctrl

set clk_name      clk
set clk_port_name clk
set clk_period    2.0
set clk_io_pct    0.2

set clk_port [get_ports $clk_port_name]
set io_delay [expr {$clk_period * $clk_io_pct}]
set outputs  [get_ports {range_state range_sel sel_high}]

create_clock -name $clk_name -period $clk_period $clk_port

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Synchronous ports
# -----------------------------------------------------------------------------
# Each output drives one standard-cell buffer in the analog core.

set_input_delay  $io_delay -clock $clk_name [get_ports {hold[*]}]
set_output_delay $io_delay -clock $clk_name $outputs
set_load         0.010 $outputs

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------
# rst_n, strong, auto, freeze and range change with no relation to clk and
# enter two-flop synchronisers, so the first flop of each is not timed. The
# reset synchroniser clears at once and is released through its two flops.

set_false_path -from [get_ports {rst_n strong auto freeze}]
set_false_path -from [get_ports range] -to [all_registers]

# With auto at 0 the range pin also reaches the outputs through gates alone,
# and this path runs with no clock at all. It is held to one clock period,
# the output delay included.

set_max_delay $clk_period -from [get_ports range] -to $outputs
