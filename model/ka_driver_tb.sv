// =============================================================================
// ka_driver_tb.sv   Self-checking testbench of the envelope model
// =============================================================================

module ka_driver_tb;

    localparam real Z0 = 50.0;
    localparam real PI = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Known chain
    // -------------------------------------------------------------------------
    // Stages 1 and 2 are linear but for the low range's expansion, and each
    // range compresses in stage 3 alone, a Rapp law with smooth = 2.
    //
    //   high  0.1 S x 10 x 50 ohm = 50, 33.9794 dB, phase 30 - 20 + 0 = 10 deg
    //   low   0.1 S x 3.16228 x 50 ohm = 15.81, 23.9794 dB, 30 + 40 + 0 = 70 deg
    //
    // High range: stage 3 loses 1 dB at u = (10^0.2 - 1)^(1/4) = 0.874519,
    // u = 50 ohm x a / 1 V, so a = 17.4904 mV and Pin = -25.1440 dBm.
    //
    // Low range: stage 2 expands by 2 (6.0206 dB) around 0.1 mA, so the chain
    // is 1 dB down when stage 3 has lost 7.0206 dB, at u = 2.221579. There
    // u = 50 ohm x 0.632456 a / 2 V, so a = 140.505 mV and Pin = -7.0462 dBm.
    //
    // Stage 3 high turns by -20 deg x u^2 / (1 + u^2), -10 deg at a = 20 mV.
    // Stage 2 low turns by 12 deg x v / (1 + v), 6 deg at a = 1 mV.

    localparam real GAIN_HIGH_DB  = 33.979400;
    localparam real GAIN_LOW_DB   = 23.979400;
    localparam real PHASE_HIGH    = 10.0;
    localparam real PHASE_LOW     = 70.0;
    localparam real P1DB_HIGH_DBM = -25.144017;
    localparam real P1DB_LOW_DBM  = -7.046166;
    localparam real EXPANSION_DB  = 3.521825;      // (1 + 2) / (1 + 1) at v = 1

    // tolerances
    localparam real TOL_GAIN_DB   = 0.001;
    localparam real TOL_PHASE_DEG = 0.01;
    localparam real TOL_P1DB_DB   = 0.01;

    real  in_i  = 0.0;
    real  in_q  = 0.0;
    logic range = 1'b1;
    real  out_i, out_q;

    ka_driver #(
        .S1_GAIN               (0.1),
        .S1_PHASE_DEG          (30.0),
        .S1_SAT                (1e6),
        .S1_SMOOTH             (2.0),
        .S1_EXPAND             (1.0),
        .S1_EXPAND_AT          (1.0),
        .S1_PM_EXPAND_DEG      (0.0),
        .S1_PM_SAT_DEG         (0.0),
        .S2_HIGH_GAIN          (10.0),
        .S2_HIGH_PHASE_DEG     (-20.0),
        .S2_HIGH_SAT           (1e6),
        .S2_HIGH_SMOOTH        (2.0),
        .S2_HIGH_EXPAND        (1.0),
        .S2_HIGH_EXPAND_AT     (1.0),
        .S2_HIGH_PM_EXPAND_DEG (0.0),
        .S2_HIGH_PM_SAT_DEG    (0.0),
        .S2_LOW_GAIN           (3.16227766016838),
        .S2_LOW_PHASE_DEG      (40.0),
        .S2_LOW_SAT            (1e6),
        .S2_LOW_SMOOTH         (2.0),
        .S2_LOW_EXPAND         (2.0),
        .S2_LOW_EXPAND_AT      (1e-4),
        .S2_LOW_PM_EXPAND_DEG  (12.0),
        .S2_LOW_PM_SAT_DEG     (0.0),
        .S3_HIGH_GAIN          (50.0),
        .S3_HIGH_PHASE_DEG     (0.0),
        .S3_HIGH_SAT           (1.0),
        .S3_HIGH_SMOOTH        (2.0),
        .S3_HIGH_EXPAND        (1.0),
        .S3_HIGH_EXPAND_AT     (1.0),
        .S3_HIGH_PM_EXPAND_DEG (0.0),
        .S3_HIGH_PM_SAT_DEG    (-20.0),
        .S3_LOW_GAIN           (50.0),
        .S3_LOW_PHASE_DEG      (0.0),
        .S3_LOW_SAT            (2.0),
        .S3_LOW_SMOOTH         (2.0),
        .S3_LOW_EXPAND         (1.0),
        .S3_LOW_EXPAND_AT      (1.0),
        .S3_LOW_PM_EXPAND_DEG  (0.0),
        .S3_LOW_PM_SAT_DEG     (0.0)
    ) dut (
        .in_i  (in_i),
        .in_q  (in_q),
        .range (range),
        .out_i (out_i),
        .out_q (out_q)
    );

    // -------------------------------------------------------------------------
    // Envelope arithmetic
    // -------------------------------------------------------------------------

    `include "envelope.svh"

    function automatic real phase_deg(input real re, im);
        return $atan2(im, re)*180.0/PI;
    endfunction

    // difference in (-180, 180]
    function automatic real turn(input real deg);
        return deg - 360.0*$ceil((deg - 180.0)/360.0);
    endfunction

    function automatic bit finite(input real x);
        return x == x && x - x == 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int    misses = 0;
    string missed = "";
    bit    unknown_expected = 1'b0;

    task automatic miss(input string name);
        misses++;
        missed = {missed, " ", name};
    endtask

    task automatic check(input string name, input real got, want, tolerance);
        if (finite(got) && $abs(got - want) <= tolerance) begin
            $display("ok    %-22s %12.6f (%.6f +- %g)", name, got, want, tolerance);
        end else begin
            $display("MISS  %-22s %12.6f (%.6f +- %g)", name, got, want, tolerance);
            miss(name);
        end
    endtask

    // Every output sample. A real holds no X or Z, so an unknown reaches
    // the outputs as NaN, and an overflow as infinity.
    always @(out_i, out_q) begin
        if (!unknown_expected && !(finite(out_i) && finite(out_q))) begin
            $display("MISS  unknown output at %0t: %f %f (range %b)", $time, out_i, out_q, range);
            miss("unknown-output");
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic drive(input real amplitude, input real angle_deg);
        in_i = amplitude*$cos(angle_deg*PI/180.0);
        in_q = amplitude*$sin(angle_deg*PI/180.0);
        #1;
    endtask

    function automatic real gain_db(input real amplitude);
        return power_dbm(out_i, out_q) - power_dbm(amplitude, 0.0);
    endfunction

    // First fall to the small-signal gain less 1 dB, in 0.01 dB steps of
    // input and linear between the two steps around it. The step leaves an
    // error far below TOL_P1DB_DB on these smooth laws.
    task automatic compression_point(input real small_db, output real p1db);
        real pin, gain, previous_pin, previous_gain;
        previous_pin  = -60.0;
        drive(wave(previous_pin), 0.0);
        previous_gain = gain_db(wave(previous_pin));
        p1db = 1e9;
        for (int k = 1; k <= 9000 && p1db == 1e9; k++) begin
            pin = -60.0 + 0.01*k;
            drive(wave(pin), 0.0);
            gain = gain_db(wave(pin));
            if (gain <= small_db - 1.0) begin
                p1db = previous_pin + (pin - previous_pin)
                       *(small_db - 1.0 - previous_gain)/(gain - previous_gain);
            end
            previous_pin  = pin;
            previous_gain = gain;
        end
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    real small_db, p1db, quiet;

    initial begin
        quiet = wave(-120.0);

        // high range
        range = 1'b1;
        drive(quiet, 0.0);
        small_db = gain_db(quiet);
        check("high-gain-db", small_db, GAIN_HIGH_DB, TOL_GAIN_DB);
        check("high-phase-deg", phase_deg(out_i, out_q), PHASE_HIGH, TOL_PHASE_DEG);
        drive(quiet, 45.0);
        check("high-input-phase-deg", turn(phase_deg(out_i, out_q) - 45.0), PHASE_HIGH, TOL_PHASE_DEG);
        compression_point(small_db, p1db);
        check("high-p1db-dbm", p1db, P1DB_HIGH_DBM, TOL_P1DB_DB);
        drive(0.02, 0.0);
        check("high-am-pm-deg", turn(phase_deg(out_i, out_q) - PHASE_HIGH), -10.0, TOL_PHASE_DEG);

        // low range
        range = 1'b0;
        drive(quiet, 0.0);
        small_db = gain_db(quiet);
        check("low-gain-db", small_db, GAIN_LOW_DB, TOL_GAIN_DB);
        check("low-phase-deg", phase_deg(out_i, out_q), PHASE_LOW, TOL_PHASE_DEG);
        drive(1e-3, 0.0);
        check("low-expansion-db", gain_db(1e-3) - small_db, EXPANSION_DB, TOL_GAIN_DB);
        check("low-am-pm-deg", turn(phase_deg(out_i, out_q) - PHASE_LOW), 6.0, TOL_PHASE_DEG);
        compression_point(small_db, p1db);
        check("low-p1db-dbm", p1db, P1DB_LOW_DBM, TOL_P1DB_DB);

        // range changes under a steady input
        drive(quiet, 0.0);
        range = 1'b1;
        #1;
        check("to-high-gain-db", gain_db(quiet), GAIN_HIGH_DB, TOL_GAIN_DB);
        range = 1'b0;
        #1;
        check("to-low-gain-db", gain_db(quiet), GAIN_LOW_DB, TOL_GAIN_DB);

        // an unknown range must not give a figure
        unknown_expected = 1'b1;
        for (int i = 0; i < 2; i++) begin
            range = i ? 1'bz : 1'bx;
            #1;
            if (finite(out_i) || finite(out_q)) begin
                $display("MISS  range %b gives %f %f, not NaN", range, out_i, out_q);
                miss($sformatf("range-%b", range));
            end else begin
                $display("ok    range %b gives NaN", range);
            end
        end
        range = 1'b1;
        #1;
        unknown_expected = 1'b0;
        check("recovered-gain-db", gain_db(quiet), GAIN_HIGH_DB, TOL_GAIN_DB);

        if (misses == 0) begin
            $display("PASS");
            $finish(0);
        end
        $display("FAIL %0d miss(es):%s", misses, missed);
        $fatal(1, "ka_driver_tb failed");
    end

endmodule
