// =============================================================================
// range_loop_tb.sv   Range logic closed around the envelope model
// =============================================================================

`timescale 1ns / 1ps

`begin_keywords "1800-2005"

module range_loop_tb;

    localparam int  HANDOVER = 4;           // auto synchroniser, then two mode steps
    localparam int  RELEASE  = 6;           // reset synchroniser, then the handover
    localparam real Z0       = 50.0;        // ohm
    localparam real ANGLE    = 30.0;        // deg, input phase
    localparam real DEGREE   = 3.14159265358979323846/180.0;

    // input levels
    localparam real WEAK_DBM   = -36.0;
    localparam real STRONG_DBM = -14.0;

    real        in_i = 0.0;
    real        in_q = 0.0;
    real        out_i, out_q, stage1_i, stage1_q;
    logic       run        = 1'b1;
    logic       auto       = 1'b1;
    logic [1:0] hold       = 2'd1;
    logic       comparator = 1'bx;
    wire        strong;

    // -------------------------------------------------------------------------
    // Range logic, monitors and checks
    // -------------------------------------------------------------------------

    localparam int NAME_WIDTH  = 46;
    localparam int VALUE_WIDTH = 0;

    `include "range_bench.svh"

    // -------------------------------------------------------------------------
    // Envelope model
    // -------------------------------------------------------------------------
    // This parameter set belongs to the testbench and follows no corner. It
    // lies near the fitted typical set: 19.50 dB of gain in the high range and
    // 10.0 dB less in the low range, input 1 dB points near -17.0 and -2.6 dBm,
    // and 42.5 mS in stage 1, which gives 14.4 dB from rfin to m1 on 124 ohm.

    localparam real GAIN_HIGH_DB  = 19.502;     // at -40 dBm
    localparam real RANGE_STEP_DB = 10.024;

    ka_driver #(
        .S1_GAIN               (0.0425),
        .S1_PHASE_DEG          (-150.0),
        .S1_SAT                (10.0e-3),
        .S1_SMOOTH             (1.0),
        .S1_EXPAND             (1.0),
        .S1_EXPAND_AT          (1.0),
        .S1_PM_EXPAND_DEG      (0.0),
        .S1_PM_SAT_DEG         (6.0),
        .S2_HIGH_GAIN          (2.2),
        .S2_HIGH_PHASE_DEG     (-160.0),
        .S2_HIGH_SAT           (12.0e-3),
        .S2_HIGH_SMOOTH        (2.0),
        .S2_HIGH_EXPAND        (1.0),
        .S2_HIGH_EXPAND_AT     (1.0),
        .S2_HIGH_PM_EXPAND_DEG (0.0),
        .S2_HIGH_PM_SAT_DEG    (-4.0),
        .S2_LOW_GAIN           (0.7),
        .S2_LOW_PHASE_DEG      (-155.0),
        .S2_LOW_SAT            (12.0e-3),
        .S2_LOW_SMOOTH         (2.0),
        .S2_LOW_EXPAND         (1.5),
        .S2_LOW_EXPAND_AT      (3.0e-3),
        .S2_LOW_PM_EXPAND_DEG  (8.0),
        .S2_LOW_PM_SAT_DEG     (-4.0),
        .S3_HIGH_GAIN          (101.0),
        .S3_HIGH_PHASE_DEG     (-170.0),
        .S3_HIGH_SAT           (0.5),
        .S3_HIGH_SMOOTH        (2.0),
        .S3_HIGH_EXPAND        (1.0),
        .S3_HIGH_EXPAND_AT     (1.0),
        .S3_HIGH_PM_EXPAND_DEG (0.0),
        .S3_HIGH_PM_SAT_DEG    (-10.0),
        .S3_LOW_GAIN           (100.0),
        .S3_LOW_PHASE_DEG      (-165.0),
        .S3_LOW_SAT            (0.8),
        .S3_LOW_SMOOTH         (2.0),
        .S3_LOW_EXPAND         (1.0),
        .S3_LOW_EXPAND_AT      (1.0),
        .S3_LOW_PM_EXPAND_DEG  (0.0),
        .S3_LOW_PM_SAT_DEG     (-8.0)
    ) chain (
        .in_i     (in_i),
        .in_q     (in_q),
        .range    (range_sel),
        .out_i    (out_i),
        .out_q    (out_q),
        .stage1_i (stage1_i),
        .stage1_q (stage1_q)
    );

    // -------------------------------------------------------------------------
    // Detector model
    // -------------------------------------------------------------------------
    // The level at m1 is |stage 1 output| times the node resistance of the
    // range in force, filtered with one time constant. The thresholds put the
    // trip points at -19.5 dBm of input in the high range (upper) and at
    // -25.5 dBm in the low range (lower), 6 dB of hysteresis, with the 1.3 dB
    // shift of the node between ranges inside the 7.2 dB threshold ratio.

    localparam real NODE_HIGH     = 124.0;      // ohm
    localparam real NODE_LOW      = 107.0;      // ohm
    localparam real TAU           = 0.5;        // ns
    localparam real STEP          = 0.1;        // ns, detector update
    localparam real UPPER         = 0.1748;     // V peak at m1
    localparam real LOWER         = 0.0762;     // V peak at m1
    localparam real TRIP_UP_DBM   = -19.5;
    localparam real TRIP_DOWN_DBM = -25.5;

    // strong is a net, so a release hands it straight back to the comparator
    assign strong = comparator;

    // The detector updates 50 ps past every 100 ps, so strong never moves at
    // a clock edge, where the synchroniser's sample would race it.
    real level = 0.0;

    initial begin
        real target;
        #(STEP / 2);
        forever begin
            target = $hypot(stage1_i, stage1_q)*(range_sel === 1'b1 ? NODE_HIGH : NODE_LOW);
            level  = level + (target - level)*(1.0 - $exp(-STEP/TAU));
            if (sel_high === 1'b1)      comparator = level > UPPER;
            else if (sel_high === 1'b0) comparator = level > LOWER;
            else                        comparator = 1'bx;
            #(STEP);
        end
    end

    // -------------------------------------------------------------------------
    // Runs of samples
    // -------------------------------------------------------------------------

    // longest runs of strong and weak samples since clear_runs
    int strong_run = 0, weak_run = 0, longest_strong = 0, longest_weak = 0;

    always @(posedge clk) begin
        if (strong === 1'b1) begin
            strong_run++;
            weak_run = 0;
        end else if (strong === 1'b0) begin
            weak_run++;
            strong_run = 0;
        end else begin
            strong_run = 0;
            weak_run   = 0;
        end
        if (strong_run > longest_strong) longest_strong = strong_run;
        if (weak_run > longest_weak)     longest_weak   = weak_run;
    end

    task automatic clear_runs();
        strong_run     = 0;
        weak_run       = 0;
        longest_strong = 0;
        longest_weak   = 0;
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int unknowns = 0;

    task automatic check_within(input string name, input real got, input real low, input real high);
        verdict(name, got >= low && got <= high, $sformatf("%.3f", got),
                $sformatf("%.3f to %.3f", low, high));
    endtask

    task automatic check_count(input string name, input int got, input int low, input int high);
        verdict(name, got >= low && got <= high, $sformatf("%0d", got), $sformatf("%0d to %0d", low, high));
    endtask

    // reset test: every unknown output sample counts one
    task automatic tally(input string name, input int count);
        if (count == 0) begin
            $display("ok    unknown-%-38s %0d", name, count);
        end else begin
            $display("MISS  unknown-%-38s %0d (want 0)", name, count);
            unknowns += count;
        end
    endtask

    // -------------------------------------------------------------------------
    // Envelope
    // -------------------------------------------------------------------------

    `include "envelope.svh"

    real input_dbm = WEAK_DBM;

    task automatic set_input(input real dbm);
        input_dbm = dbm;
        in_i = wave(dbm)*$cos(ANGLE*DEGREE);
        in_q = wave(dbm)*$sin(ANGLE*DEGREE);
    endtask

    // linear in dB, four updates a period
    task automatic ramp(input real to_dbm, input int periods);
        real from_dbm;
        from_dbm = input_dbm;
        for (int k = 1; k <= 4*periods; k++) begin
            set_input(from_dbm + (to_dbm - from_dbm)*k/(4.0*periods));
            #(PERIOD / 4);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    // Indexed by the range, low then high. The samples that favour leaving
    // a range are the strong ones in the high range and the weak ones in the
    // low range.
    string side         [2] = '{"low", "high"};
    string leaving      [2] = '{"weak", "strong"};
    real   leaving_dbm  [2] = '{WEAK_DBM, STRONG_DBM};
    real   agreeing_dbm [2] = '{STRONG_DBM, WEAK_DBM};

    function automatic int longest_leaving(input logic high);
        return high ? longest_strong : longest_weak;
    endfunction

    task automatic enter_reset(input logic [1:0] setting, input real dbm);
        cycles(4);
        idle(setting);
        set_input(dbm);
        #(AFTER);
        rst_n = 1'b0;
        #(2*PERIOD);
    endtask

    // Reset is asserted with the pin low, because it swaps both output
    // enables at once and is free of hazards only where range_sel can just
    // fall. The pin then takes the range, the clock runs, and auto rises on an
    // input that agrees.
    task automatic start_auto(input string name, input logic high, input logic [1:0] setting);
        enter_reset(setting, agreeing_dbm[high]);
        range = high;
        #(2*PERIOD);
        release_into_auto(high);
        check_level({name, "-start"}, high);
    endtask

    // in manual use with the clock stopped since reset
    task automatic manual_no_clock(input logic pin, input logic [1:0] setting, input real dbm);
        enter_reset(setting, dbm);
        rst_n = 1'b1;
        #(2*PERIOD);
        range = pin;
        #(2*PERIOD);
    endtask

    task automatic start_manual(input logic pin, input logic [1:0] setting, input real dbm);
        manual_no_clock(pin, setting, dbm);
        run = 1'b1;
        cycles(4);
    endtask

    // Waits for range_sel to change, then checks the clock edges it took and
    // the range it gave. The wait covers four decisions with their dwells
    // (3 N each) at the hold setting in force.
    task automatic expect_change(input string edges_name, input int want,
                                 input string level_name, input logic level);
        int taken;
        edges_to_change(12*samples(hold), taken);
        check(edges_name, taken, want);
        check_level(level_name, level);
    endtask

    // Each output is tested alone, because Icarus 13 returns 1 from
    // $isunknown on a concatenation even when every bit is known.
    task automatic count_unknown(inout int sel, inout int high, inout int state);
        if ($isunknown(range_sel))   sel++;
        if ($isunknown(sel_high))    high++;
        if ($isunknown(range_state)) state++;
    endtask

    task automatic count_unknown_over(input int clocks, inout int sel, inout int high, inout int state);
        for (int i = 0; i < clocks; i++) begin
            cycles(1);
            count_unknown(sel, high, state);
        end
    endtask

    task automatic tally_outputs(input string name, input int sel, input int high, input int state);
        tally({name, "-range_sel"},   sel);
        tally({name, "-sel_high"},    high);
        tally({name, "-range_state"}, state);
    endtask

    // Reset with every input driven and strong at X, then release.
    task automatic reset_test(input string name, input int after);
        int sel, high, state;
        sel = 0; high = 0; state = 0;
        rst_n = 1'b0;
        #(AFTER);
        count_unknown(sel, high, state);
        count_unknown_over(4, sel, high, state);
        tally_outputs({name, "-in-reset"}, sel, high, state);
        sel = 0; high = 0; state = 0;
        rst_n = 1'b1;
        count_unknown_over(after, sel, high, state);
        tally_outputs({name, "-released"}, sel, high, state);
    endtask

    // -------------------------------------------------------------------------
    // Cases in either range
    // -------------------------------------------------------------------------

    // levels between the thresholds
    task automatic between(input logic high, input int setting);
        int    n, m, mark;
        real   first_dbm, step_db;
        string tag;
        n         = samples(setting);
        m         = 2*n;
        tag       = $sformatf("between-hold-%0d-%s", setting, side[high]);
        first_dbm = high ? -25.0 : -20.0;
        step_db   = high ? 2.5 : -2.5;
        start_auto(tag, high, setting[1:0]);
        mark = changes;
        clear_runs();
        for (int level = 0; level < 3; level++) begin
            set_input(first_dbm + step_db*level);
            cycles(4*(m + n) + 20);
        end
        check({tag, "-changes"}, changes - mark, 0);
        check({tag, "-", leaving[high], "-samples"}, longest_leaving(high), 0);
    endtask

    // bursts shorter than the count, then one of the full count
    task automatic burst(input logic high, input int setting);
        int    n, mark;
        string tag;
        n   = samples(setting);
        tag = $sformatf("burst-hold-%0d-%s", setting, side[high]);
        start_auto(tag, high, setting[1:0]);
        mark = changes;
        clear_runs();
        repeat (4) begin
            set_input(leaving_dbm[high]);
            cycles(n - 1);
            set_input(agreeing_dbm[high]);
            cycles(1);
        end
        cycles(4);
        check({tag, "-changes"}, changes - mark, 0);
        check({tag, "-", leaving[high], "-samples"}, longest_leaving(high), n - 1);
        set_input(leaving_dbm[high]);
        cycles(n);
        set_input(agreeing_dbm[high]);
        cycles(SYNC + 1);
        check({tag, "-full-changes"}, changes - mark, 1);
        check({tag, "-full-", leaving[high], "-samples"}, longest_leaving(high), n);
    endtask

    // an envelope that crosses a threshold and returns within the count,
    // then three times slower
    task automatic crossing(input logic high, input int setting);
        int    n, mark;
        real   rest_dbm, peak_dbm;
        string tag;
        n        = samples(setting);
        tag      = $sformatf("ramp-hold-%0d-%s", setting, side[high]);
        rest_dbm = high ? -24.0 : -22.5;
        peak_dbm = high ? -18.0 : -27.0;
        start_auto(tag, high, setting[1:0]);
        set_input(rest_dbm);
        cycles(4);
        mark = changes;
        clear_runs();
        ramp(peak_dbm, n);
        ramp(rest_dbm, n);
        cycles(4);
        check({tag, "-changes"}, changes - mark, 0);
        check_count({tag, "-", leaving[high], "-samples"}, longest_leaving(high), 1, n - 1);
        ramp(peak_dbm, 3*n);
        ramp(rest_dbm, 3*n);
        cycles(4);
        check({tag, "-slow-changes"}, changes - mark, 1);
    endtask

    // -------------------------------------------------------------------------
    // Freeze cases
    // -------------------------------------------------------------------------

    // freeze raised halfway through a count and held for length clocks
    task automatic freeze_in_count(input string name, input int setting, input int length);
        int n, mark;
        n = samples(setting);
        start_auto(name, 1'b1, setting[1:0]);
        mark = changes;
        set_input(STRONG_DBM);
        cycles(n/2);
        freeze = 1'b1;
        cycles(length);
        check({name, "-holds"}, changes - mark, 0);
        // the count is cleared only once the freeze is through the synchroniser
        if (length > SYNC) check({name, "-count"}, int'(dut.count_q), 0);
        freeze = 1'b0;
        expect_change({name, "-edges-after"}, n + SYNC, {name, "-to-low"}, 1'b0);
    endtask

    // the range turned to low by a strong step, and the input weak again
    task automatic into_dwell(input string name, input int setting);
        int taken;
        start_auto(name, 1'b1, setting[1:0]);
        set_input(STRONG_DBM);
        edges_to_change(12*samples(setting), taken);
        set_input(WEAK_DBM);
    endtask

    // -------------------------------------------------------------------------
    // Mode and reset steps
    // -------------------------------------------------------------------------

    // auto falls in the low range, held there by a freeze or an agreeing pin
    task automatic drop_auto(input string name, output int mark, output int hazards);
        mark    = changes;
        hazards = glitches + runts;
        auto    = 1'b0;
        cycles(12);
        check({name, "-changes"}, changes - mark, 0);
        check_level({name, "-low"}, 1'b0);
    endtask

    // reset asserted in the loop, which puts the pin's path in force at once
    task automatic reset_in_loop(input string name);
        rst_n = 1'b0;
        #(AFTER);
        check_level({name, "-in-reset"}, 1'b0);
    endtask

    // reset released into a weak input, which the loop must leave for high
    task automatic release_to_high(input string name);
        cycles(3);
        rst_n = 1'b1;
        expect_change({name, "-edges-after"}, samples(hold) + RELEASE, {name, "-to-high"}, 1'b1);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        int    taken, mark, first, n, m, hazards;
        int    sel_unknown, high_unknown, state_unknown;
        real   reference;
        string tag, value;

        // reset from power-up with strong unknown
        force strong = 1'bx;
        cycles(2);
        reset_test("power-up", 48);
        release strong;
        known_after = 1'b1;

        // gain of the testbench's own set
        start_manual(1'b1, 2'd0, -40.0);
        #(PERIOD);
        check_within("chain-gain-high-db", power_dbm(out_i, out_q) + 40.0,
                     GAIN_HIGH_DB - 0.005, GAIN_HIGH_DB + 0.005);
        reference = power_dbm(out_i, out_q);
        range     = 1'b0;
        #(2*PERIOD);
        check_within("chain-range-step-db", reference - power_dbm(out_i, out_q),
                     RANGE_STEP_DB - 0.005, RANGE_STEP_DB + 0.005);

        // trip points of the detector in manual use
        range = 1'b1;
        set_input(-22.0);
        #(4*PERIOD);
        while (strong !== 1'b1 && input_dbm < -16.0) begin
            set_input(input_dbm + 0.02);
            #(4*PERIOD);
        end
        check_within("detector-trip-up-dbm", input_dbm, TRIP_UP_DBM - 0.1, TRIP_UP_DBM + 0.1);
        reference = input_dbm;
        range     = 1'b0;
        set_input(-23.0);
        #(4*PERIOD);
        while (strong !== 1'b0 && input_dbm > -29.0) begin
            set_input(input_dbm - 0.02);
            #(4*PERIOD);
        end
        check_within("detector-trip-down-dbm", input_dbm, TRIP_DOWN_DBM - 0.1, TRIP_DOWN_DBM + 0.1);
        check_within("detector-hysteresis-db", reference - input_dbm, 5.8, 6.2);

        // detector delay for a strong step in the high range, about 0.35 ns
        range = 1'b1;
        set_input(WEAK_DBM);
        #(10*PERIOD);
        set_input(STRONG_DBM);
        reference = $realtime;
        wait (strong === 1'b1);
        check_within("detector-delay-ns", $realtime - reference, 0.25, 0.45);
        #(2*PERIOD);

        // Steps at every hold setting. A step lands 0.2 ns after an edge and
        // the detector trips within 1.1 ns, so a decision from a settled range
        // takes N + SYNC edges.
        for (int setting = 0; setting < 4; setting++) begin
            n   = samples(setting);
            m   = 2*n;
            tag = $sformatf("step-hold-%0d", setting);
            start_auto(tag, 1'b1, setting[1:0]);
            set_input(STRONG_DBM);
            expect_change({tag, "-strong-edges"}, n + SYNC, {tag, "-strong-to-low"}, 1'b0);
            mark = changes;
            cycles(2*(m + n));
            check({tag, "-strong-stays-low"}, changes - mark, 0);
            set_input(WEAK_DBM);
            expect_change({tag, "-weak-edges"}, n + SYNC, {tag, "-weak-to-high"}, 1'b1);
            set_input(STRONG_DBM);
            expect_change({tag, "-strong-in-dwell-edges"}, m + n, {tag, "-strong-in-dwell-to-low"}, 1'b0);
            set_input(WEAK_DBM);
            expect_change({tag, "-weak-in-dwell-edges"}, m + n, {tag, "-weak-in-dwell-to-high"}, 1'b1);
            mark = changes;
            cycles(2*(m + n));
            check({tag, "-weak-stays-high"}, changes - mark, 0);
        end

        // mirrored cases, high range first
        for (int setting = 0; setting < 2; setting++) begin
            for (int high = 1; high >= 0; high--) between(high[0], setting);
        end
        for (int setting = 0; setting < 4; setting++) begin
            for (int high = 1; high >= 0; high--) burst(high[0], setting);
        end
        for (int setting = 1; setting < 4; setting++) begin
            for (int high = 1; high >= 0; high--) crossing(high[0], setting);
        end

        // freeze while counting and in a dwell
        for (int setting = 1; setting < 3; setting++) begin
            n   = samples(setting);
            m   = 2*n;
            tag = $sformatf("freeze-hold-%0d", setting);

            freeze_in_count({tag, "-counting"}, setting, 3*n + 8);
            freeze_in_count({tag, "-pulse"}, setting, 2);

            into_dwell({tag, "-dwell"}, setting);
            mark = changes;
            cycles(2);
            freeze = 1'b1;
            cycles(m + 2*n);
            check({tag, "-dwell-holds"}, changes - mark, 0);
            freeze = 1'b0;
            expect_change({tag, "-dwell-edges-after"}, n + SYNC, {tag, "-dwell-to-high"}, 1'b1);

            // a freeze that ends inside the dwell leaves its length alone
            into_dwell({tag, "-inside-dwell"}, setting);
            first = change_edge;
            cycles(2);
            freeze = 1'b1;
            cycles(m/2);
            freeze = 1'b0;
            edges_to_change(4*(m + n), taken);
            check({tag, "-inside-dwell-edges"}, change_edge - first, m + n);
            check_level({tag, "-inside-dwell-to-high"}, 1'b1);
        end

        // mode changes
        n = samples(1);
        m = 2*n;

        start_manual(1'b1, 2'd1, WEAK_DBM);
        mark    = changes;
        hazards = glitches + runts;
        auto    = 1'b1;
        cycles(12);
        check("to-auto-changes", changes - mark, 0);
        range = 1'b0;
        cycles(6);
        check_level("to-auto-loop-holds-high", 1'b1);
        check("to-auto-changes-pin-dropped", changes - mark, 0);
        set_input(STRONG_DBM);
        edges_to_change(4*(m + n), taken);
        check("to-auto-loop-decision-edges", taken, n + SYNC);
        check("to-auto-glitches-runts", glitches + runts - hazards, 0);

        start_manual(1'b1, 2'd1, STRONG_DBM);
        mark    = changes;
        hazards = glitches + runts;
        auto    = 1'b1;
        expect_change("to-auto-disagree-edges", n + HANDOVER, "to-auto-disagree-to-low", 1'b0);
        check("to-auto-disagree-changes", changes - mark, 1);
        check("to-auto-disagree-glitches-runts", glitches + runts - hazards, 0);

        start_manual(1'b1, 2'd1, WEAK_DBM);
        cycles(20);
        mark    = changes;
        hazards = glitches + runts;
        freeze  = 1'b1;
        cycles(2);
        auto = 1'b1;
        cycles(12);
        check("to-auto-in-freeze-changes", changes - mark, 0);
        check("to-auto-in-freeze-mode", int'(dut.mode_q), 3'b001);
        freeze = 1'b0;
        cycles(12);
        check("to-auto-after-freeze-changes", changes - mark, 0);
        check("to-auto-after-freeze-mode", int'(dut.mode_q), 3'b010);
        range = 1'b0;
        cycles(6);
        check_level("to-auto-after-freeze-holds-high", 1'b1);
        check("to-auto-freeze-glitches-runts", glitches + runts - hazards, 0);

        // clock stopped in manual use, restarted, freeze, auto rising
        manual_no_clock(1'b1, 2'd1, WEAK_DBM);
        check_level("v2-manual-no-clock", 1'b1);
        check("v2-register-low", int'(dut.range_q), 0);
        mark    = changes;
        hazards = glitches + runts;
        v2_into_freeze(mark);
        v2_after_freeze(mark);
        check("v2-glitches-runts", glitches + runts - hazards, 0);

        // auto to manual, pin and loop apart
        start_auto("to-manual", 1'b0, 2'd1);
        mark    = changes;
        hazards = glitches + runts;
        auto    = 1'b0;
        edges_to_change(16, taken);
        check("to-manual-edges", taken, SYNC + 1);
        check_level("to-manual-pin-high", 1'b1);
        cycles(12);
        check("to-manual-changes", changes - mark, 1);
        run   = 1'b0;
        range = 1'b0;
        #(2*PERIOD);
        check_level("to-manual-no-clock-low", 1'b0);
        range = 1'b1;
        #(2*PERIOD);
        check_level("to-manual-no-clock-high", 1'b1);
        run = 1'b1;
        cycles(4);
        check("to-manual-glitches-runts", glitches + runts - hazards, 0);

        start_auto("to-manual-freeze", 1'b0, 2'd1);
        freeze = 1'b1;
        cycles(2);
        drop_auto("to-manual-in-freeze", mark, hazards);
        freeze = 1'b0;
        edges_to_change(16, taken);
        check("to-manual-after-freeze-edges", taken, SYNC + 1);
        check_level("to-manual-after-freeze-pin-high", 1'b1);
        check("to-manual-freeze-glitches-runts", glitches + runts - hazards, 0);

        start_auto("to-manual-same", 1'b0, 2'd1);
        range = 1'b0;
        cycles(2);
        drop_auto("to-manual-same", mark, hazards);
        check("to-manual-same-glitches-runts", glitches + runts - hazards, 0);

        // reset in a count and in a dwell, pin low
        start_auto("reset-count-high", 1'b1, 2'd1);
        set_input(STRONG_DBM);
        cycles(n/2);
        reset_in_loop("reset-count-high");
        check("reset-count-high-register", int'(dut.range_q), 0);
        check("reset-count-high-count", int'(dut.count_q), 0);
        cycles(2);
        range = 1'b1;
        cycles(2);
        check_level("reset-count-high-pin-path-high", 1'b1);
        range = 1'b0;
        cycles(2);
        check_level("reset-count-high-pin-path-low", 1'b0);
        rst_n = 1'b1;
        first = edges;
        wait (dut.mode_q == 3'b010);
        check("reset-count-high-handover-edges", edges - first, RELEASE);
        mark = changes;
        cycles(m + n);
        check("reset-count-high-stays-low", changes - mark, 0);
        set_input(WEAK_DBM);
        edges_to_change(4*(m + n), taken);
        check("reset-count-high-next-edges", taken, n + SYNC);

        start_auto("reset-count-low", 1'b0, 2'd1);
        range = 1'b0;
        cycles(2);
        set_input(WEAK_DBM);
        cycles(n/2);
        reset_in_loop("reset-count-low");
        check("reset-count-low-count", int'(dut.count_q), 0);
        release_to_high("reset-count-low");

        into_dwell("reset-dwell", 1);
        cycles(m/2);
        reset_in_loop("reset-dwell");
        check("reset-dwell-state", int'(dut.state_q), 0);
        check("reset-dwell-count", int'(dut.count_q), 0);
        release_to_high("reset-dwell");

        // strong at X and at Z
        for (int setting = 0; setting < 2; setting++) begin
            n = samples(setting);
            m = 2*n;
            for (int floating = 0; floating < 2; floating++) begin
                for (int high = 1; high >= 0; high--) begin
                    value = floating ? "z" : "x";
                    tag   = $sformatf("strong-%s-%s-hold-%0d", value, side[high[0]], setting);
                    start_auto(tag, high[0], setting[1:0]);
                    if (floating) force strong = 1'bz;
                    else          force strong = 1'bx;
                    sel_unknown   = 0;
                    high_unknown  = 0;
                    state_unknown = 0;
                    count_unknown_over(24, sel_unknown, high_unknown, state_unknown);
                    check({tag, "-outputs-known"}, sel_unknown + high_unknown + state_unknown, 0);
                    // an unknown sample counts as disagreeing, so the range
                    // may have turned and come back, each time with a dwell
                    release strong;
                    cycles(2*(m + n) + 8);
                    check_level({tag, "-recovers"}, high[0]);
                    set_input(leaving_dbm[high[0]]);
                    expect_change({tag, "-decision-edges"}, n + SYNC, {tag, "-decides"}, !high[0]);
                end
            end
        end

        // reset with strong unknown, from manual use and from the loop
        cycles(4);
        range  = 1'b0;
        auto   = 1'b0;
        hold   = 2'd3;
        freeze = 1'b1;
        force strong = 1'bx;
        cycles(8);
        reset_test("manual", 16);
        auto   = 1'b1;
        hold   = 2'd0;
        freeze = 1'b0;
        cycles(40);
        reset_test("loop", 48);
        release strong;

        // whole run
        check("range-sel-glitches", glitches, 0);
        check("range-sel-runts", runts, 0);
        check("outputs-agree", mismatches, 0);
        check("outputs-known-after-first-reset", leaks, 0);

        $display("END logic_failures=%0d reset_unknowns=%0d", failures, unknowns);
        $finish(0);
    end

    initial begin
        #500_000;
        $display("time-out at %0t", $time);
        $fatal(1, "range_loop_tb ran out of time");
    end

endmodule

`end_keywords
