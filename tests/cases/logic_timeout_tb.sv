// =============================================================================
// logic_timeout_tb.sv   Stand-in testbench that runs out of time
// =============================================================================

`timescale 1ns / 1ps

module range_loop_tb;

    logic done = 1'b0;

    initial begin
        $display("ok    unknown-power-up-in-reset-range_sel            0");
        wait (done);
        $display("END logic_failures=0 reset_unknowns=0");
        $finish(0);
    end

    initial begin
        #1000;
        $display("time-out at %0t", $time);
        $fatal(1, "range_loop_tb ran out of time");
    end

endmodule
