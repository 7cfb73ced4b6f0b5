// =============================================================================
// logic_known_tb.sv   Stand-in testbench with one miss and two unknowns
// =============================================================================

module range_loop_tb;

    initial begin
        $display("ok    unknown-power-up-in-reset-range_sel            0");
        $display("MISS  unknown-power-up-released-sel_high             2 (want 0)");
        $display("ok    step-hold-0-strong-edges                       4");
        $display("MISS  step-hold-0-weak-edges                         5 (want 4)");
        $display("END logic_failures=1 reset_unknowns=2");
        $finish(0);
    end

endmodule
