// =============================================================================
// sweep.sv   Power sweep of the fitted ka_driver model
// =============================================================================

module ka_driver_sweep;

    `include "ka_driver_params.svh"

    localparam real PIN_FIRST_DBM = -50.0;
    localparam real PIN_STEP_DB   = 0.05;
    localparam int  STEPS         = 1200;
    localparam real Z0            = 50.0;

    real  in_i, in_q, out_i, out_q;
    logic range;

    ka_driver #(
        .S1_GAIN               (S1_GAIN),
        .S1_PHASE_DEG          (S1_PHASE_DEG),
        .S1_SAT                (S1_SAT),
        .S1_SMOOTH             (S1_SMOOTH),
        .S1_EXPAND             (S1_EXPAND),
        .S1_EXPAND_AT          (S1_EXPAND_AT),
        .S1_PM_EXPAND_DEG      (S1_PM_EXPAND_DEG),
        .S1_PM_SAT_DEG         (S1_PM_SAT_DEG),
        .S2_HIGH_GAIN          (S2_HIGH_GAIN),
        .S2_HIGH_PHASE_DEG     (S2_HIGH_PHASE_DEG),
        .S2_HIGH_SAT           (S2_HIGH_SAT),
        .S2_HIGH_SMOOTH        (S2_HIGH_SMOOTH),
        .S2_HIGH_EXPAND        (S2_HIGH_EXPAND),
        .S2_HIGH_EXPAND_AT     (S2_HIGH_EXPAND_AT),
        .S2_HIGH_PM_EXPAND_DEG (S2_HIGH_PM_EXPAND_DEG),
        .S2_HIGH_PM_SAT_DEG    (S2_HIGH_PM_SAT_DEG),
        .S2_LOW_GAIN           (S2_LOW_GAIN),
        .S2_LOW_PHASE_DEG      (S2_LOW_PHASE_DEG),
        .S2_LOW_SAT            (S2_LOW_SAT),
        .S2_LOW_SMOOTH         (S2_LOW_SMOOTH),
        .S2_LOW_EXPAND         (S2_LOW_EXPAND),
        .S2_LOW_EXPAND_AT      (S2_LOW_EXPAND_AT),
        .S2_LOW_PM_EXPAND_DEG  (S2_LOW_PM_EXPAND_DEG),
        .S2_LOW_PM_SAT_DEG     (S2_LOW_PM_SAT_DEG),
        .S3_HIGH_GAIN          (S3_HIGH_GAIN),
        .S3_HIGH_PHASE_DEG     (S3_HIGH_PHASE_DEG),
        .S3_HIGH_SAT           (S3_HIGH_SAT),
        .S3_HIGH_SMOOTH        (S3_HIGH_SMOOTH),
        .S3_HIGH_EXPAND        (S3_HIGH_EXPAND),
        .S3_HIGH_EXPAND_AT     (S3_HIGH_EXPAND_AT),
        .S3_HIGH_PM_EXPAND_DEG (S3_HIGH_PM_EXPAND_DEG),
        .S3_HIGH_PM_SAT_DEG    (S3_HIGH_PM_SAT_DEG),
        .S3_LOW_GAIN           (S3_LOW_GAIN),
        .S3_LOW_PHASE_DEG      (S3_LOW_PHASE_DEG),
        .S3_LOW_SAT            (S3_LOW_SAT),
        .S3_LOW_SMOOTH         (S3_LOW_SMOOTH),
        .S3_LOW_EXPAND         (S3_LOW_EXPAND),
        .S3_LOW_EXPAND_AT      (S3_LOW_EXPAND_AT),
        .S3_LOW_PM_EXPAND_DEG  (S3_LOW_PM_EXPAND_DEG),
        .S3_LOW_PM_SAT_DEG     (S3_LOW_PM_SAT_DEG)
    ) dut (
        .in_i  (in_i),
        .in_q  (in_q),
        .range (range),
        .out_i (out_i),
        .out_q (out_q)
    );

    `include "envelope.svh"

    task automatic sweep(input logic high);
        string name;
        real   pin;
        name  = high ? "high" : "low";
        range = high;
        for (int k = 0; k <= STEPS; k++) begin
            pin  = PIN_FIRST_DBM + k*PIN_STEP_DB;
            in_i = wave(pin);
            in_q = 0.0;
            #1;
            $display("sweep %s %.6f %.6f %.6f", name, pin,
                     power_dbm(out_i, out_q), $atan2(out_q, out_i)*180.0/3.14159265358979323846);
        end
    endtask

    initial begin
        sweep(1'b1);
        sweep(1'b0);
        $finish(0);
    end

endmodule
