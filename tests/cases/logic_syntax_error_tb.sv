// =============================================================================
// logic_syntax_error_tb.sv   Stand-in testbench that does not compile
// =============================================================================

module range_loop_tb;

    initial begin
        $display("END logic_failures=0 reset_unknowns=0")
        $finish(0);
    end

endmodule
