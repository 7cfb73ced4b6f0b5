// =============================================================================
// range_ctrl_tb.sv   Self-checking testbench of the range logic
// =============================================================================

`timescale 1ns / 1ps

`begin_keywords "1800-2005"

module range_ctrl_tb;

    logic       run    = 1'b0;
    logic       auto   = 1'b0;
    logic [1:0] hold   = 2'd0;
    logic       strong = 1'b0;

    // -------------------------------------------------------------------------
    // Range logic, monitors and checks
    // -------------------------------------------------------------------------

    localparam int NAME_WIDTH  = 34;
    localparam int VALUE_WIDTH = 6;

    `include "range_bench.svh"

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Reset with the pin low and the clock stopped, then the pin set to the
    // given range, the clock started, and auto raised with an input that
    // agrees with the range. The pin then turns over to show that the loop
    // holds the range.
    task automatic start_auto(input logic high, input logic [1:0] setting);
        idle(setting);
        strong = !high;
        #(AFTER);
        rst_n = 1'b0;
        #(AFTER);
        range = high;
        #(4 * PERIOD);
        release_into_auto(high);
        if (high) check_level("auto-holds-high", 1'b1);
        else      check_level("auto-holds-low", 1'b0);
    endtask

    // Time from a disagreeing input to the decision, then from the decision
    // to the next one with the input turned straight back.
    task automatic decision_and_dwell(input logic [1:0] setting);
        int n, m, taken;
        n = samples(setting);
        m = 2 * n;
        start_auto(1'b1, setting);
        strong = 1'b1;
        edges_to_change(4 * m, taken);
        check($sformatf("hold-%0d-decision-edges", setting), taken, n + SYNC);
        check_level($sformatf("hold-%0d-to-low", setting), 1'b0);
        strong = 1'b0;
        edges_to_change(4 * m, taken);
        check($sformatf("hold-%0d-dwell-and-decision-edges", setting), taken, m + n);
        check_level($sformatf("hold-%0d-back-to-high", setting), 1'b1);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        int taken, mark;

        // reset with no clock: manual use follows the pin
        #(AFTER);
        rst_n = 1'b0;
        range = 1'b1;
        #(3 * PERIOD);
        check_level("reset-manual-pin-high", 1'b1);
        range = 1'b0;
        #(PERIOD);
        check_level("reset-manual-pin-low", 1'b0);
        rst_n = 1'b1;
        range = 1'b1;
        #(PERIOD);
        check_level("manual-no-clock-high", 1'b1);
        range = 1'b0;
        #(PERIOD);
        check_level("manual-no-clock-low", 1'b0);
        check("reset-range-register", int'(dut.range_q), 0);
        check("reset-count", int'(dut.count_q), 0);

        // V2: clock stopped in manual use, pin high, register low from reset
        range = 1'b1;
        #(PERIOD);
        mark = changes;
        v2_into_freeze(mark);
        check_level("v2-high-in-freeze", 1'b1);
        v2_after_freeze(mark);

        // V2 with auto rising as the clock starts, no cycles before it
        run   = 1'b0;
        rst_n = 1'b0;
        auto  = 1'b0;
        #(AFTER);
        range = 1'b1;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(2 * PERIOD);
        mark = changes;
        run  = 1'b1;
        auto = 1'b1;
        cycles(12);
        range = 1'b0;
        cycles(6);
        check("v2-unclocked-changes", changes - mark, 0);
        check_level("v2-unclocked-loop-holds-high", 1'b1);

        // reset from the high range, clock stopped, into the low pin
        rst_n = 1'b0;
        #(AFTER);
        check_level("reset-asserts-without-clock", 1'b0);
        run = 1'b1;
        rst_n = 1'b1;
        cycles(3);
        check("reset-range-register-after-loop", int'(dut.range_q), 0);
        check("reset-count-after-loop", int'(dut.count_q), 0);

        // loop out of reset in the low range, weak input
        range  = 1'b0;
        strong = 1'b0;
        auto   = 1'b1;
        hold   = 2'd0;
        rst_n  = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        check_level("reset-into-low", 1'b0);
        edges_to_change(40, taken);
        check_level("from-reset-weak-to-high", 1'b1);

        // decision and dwell at every hold setting
        for (int setting = 0; setting < 4; setting++) begin
            decision_and_dwell(setting[1:0]);
        end

        // a disagreeing sample clears the count
        start_auto(1'b1, 2'd0);
        mark = changes;
        for (int i = 0; i < 20; i++) begin
            strong = !strong;
            cycles(1);
        end
        strong = 1'b0;
        cycles(6);
        check("hold-0-alternate-changes", changes - mark, 0);

        start_auto(1'b1, 2'd1);
        mark = changes;
        for (int i = 0; i < 4; i++) begin
            strong = 1'b1;
            cycles(15);
            strong = 1'b0;
            cycles(1);
        end
        cycles(6);
        check("hold-1-fifteen-strong-changes", changes - mark, 0);
        strong = 1'b1;
        edges_to_change(40, taken);
        check("hold-1-sixteen-strong-edges", taken, 16 + SYNC);

        // freeze holds the range and clears the count
        start_auto(1'b1, 2'd1);
        mark = changes;
        freeze = 1'b1;
        strong = 1'b1;
        cycles(100);
        check("freeze-holds-high", changes - mark, 0);
        freeze = 1'b0;
        strong = 1'b0;
        cycles(6);
        strong = 1'b1;
        cycles(10);
        freeze = 1'b1;
        cycles(3);
        freeze = 1'b0;
        cycles(10);
        strong = 1'b0;
        cycles(6);
        check("freeze-clears-count", changes - mark, 0);

        // auto falling during freeze keeps the loop's range
        start_auto(1'b0, 2'd0);
        range  = 1'b1;
        freeze = 1'b1;
        cycles(1);
        mark = changes;
        auto = 1'b0;
        cycles(12);
        check("auto-off-in-freeze-changes", changes - mark, 0);
        check_level("auto-off-in-freeze-low", 1'b0);
        freeze = 1'b0;
        cycles(12);
        check("auto-off-after-freeze-changes", changes - mark, 1);
        check_level("auto-off-after-freeze-pin", 1'b1);
        range = 1'b0;
        #(AFTER);
        check_level("manual-again-follows-pin", 1'b0);

        // auto falling outside freeze, register and pin apart
        start_auto(1'b1, 2'd0);
        mark = changes;
        range = 1'b0;
        auto  = 1'b0;
        cycles(12);
        check("auto-off-changes", changes - mark, 1);
        check_level("auto-off-pin", 1'b0);

        check("zero-width-glitches", glitches, 0);
        check("output-mismatches", mismatches, 0);

        if (failures == 0) begin
            $display("PASS");
            $finish(0);
        end
        $display("FAIL %0d miss(es):%s", failures, missed);
        $fatal(1, "range_ctrl_tb failed");
    end

    initial begin
        #1_000_000;
        $display("FAIL time-out");
        $fatal(1, "range_ctrl_tb ran out of time");
    end

endmodule

`end_keywords
