// =============================================================================
// ka_driver.sv   Envelope model of the two-range ka_driver
// =============================================================================
// Envelopes are complex amplitudes in volts peak: the incident wave at rfin
// (Pin = |in|^2 / 100 ohm) and the voltage across the 50 ohm load at rfout.
// Between stages the envelope is a current, the interstage node's voltage
// over the node's small-signal impedance, so the stage gains are in S, A/A
// and ohm. stage1_i and stage1_q carry stage 1's output current at m1, the
// node that the power detector senses. Every stage follows the law of
// model/fit.tcl:
//
//   u = gain r / sat,   v = (r / expand_at)^2
//   G(r)   = gain (1 + expand v) / (1 + v) / (1 + u^(2 smooth))^(1/(2 smooth))
//   phi(r) = phase_deg + pm_expand_deg v / (1 + v) + pm_sat_deg u^2 / (1 + u^2)
//   y      = G(|x|) exp(j phi(|x|)) x

module ka_driver #(
    // Every parameter defaults to NaN, so the output stays NaN until the
    // fitted set (ka_driver_params.svh) or a testbench's own set is given.

    // stage 1, both ranges
    parameter real S1_GAIN                = 0.0/0.0,
    parameter real S1_PHASE_DEG           = 0.0/0.0,
    parameter real S1_SAT                 = 0.0/0.0,
    parameter real S1_SMOOTH              = 0.0/0.0,
    parameter real S1_EXPAND              = 0.0/0.0,
    parameter real S1_EXPAND_AT           = 0.0/0.0,
    parameter real S1_PM_EXPAND_DEG       = 0.0/0.0,
    parameter real S1_PM_SAT_DEG          = 0.0/0.0,

    // stage 2, high range
    parameter real S2_HIGH_GAIN           = 0.0/0.0,
    parameter real S2_HIGH_PHASE_DEG      = 0.0/0.0,
    parameter real S2_HIGH_SAT            = 0.0/0.0,
    parameter real S2_HIGH_SMOOTH         = 0.0/0.0,
    parameter real S2_HIGH_EXPAND         = 0.0/0.0,
    parameter real S2_HIGH_EXPAND_AT      = 0.0/0.0,
    parameter real S2_HIGH_PM_EXPAND_DEG  = 0.0/0.0,
    parameter real S2_HIGH_PM_SAT_DEG     = 0.0/0.0,

    // stage 2, low range
    parameter real S2_LOW_GAIN            = 0.0/0.0,
    parameter real S2_LOW_PHASE_DEG       = 0.0/0.0,
    parameter real S2_LOW_SAT             = 0.0/0.0,
    parameter real S2_LOW_SMOOTH          = 0.0/0.0,
    parameter real S2_LOW_EXPAND          = 0.0/0.0,
    parameter real S2_LOW_EXPAND_AT       = 0.0/0.0,
    parameter real S2_LOW_PM_EXPAND_DEG   = 0.0/0.0,
    parameter real S2_LOW_PM_SAT_DEG      = 0.0/0.0,

    // stage 3, high range
    parameter real S3_HIGH_GAIN           = 0.0/0.0,
    parameter real S3_HIGH_PHASE_DEG      = 0.0/0.0,
    parameter real S3_HIGH_SAT            = 0.0/0.0,
    parameter real S3_HIGH_SMOOTH         = 0.0/0.0,
    parameter real S3_HIGH_EXPAND         = 0.0/0.0,
    parameter real S3_HIGH_EXPAND_AT      = 0.0/0.0,
    parameter real S3_HIGH_PM_EXPAND_DEG  = 0.0/0.0,
    parameter real S3_HIGH_PM_SAT_DEG     = 0.0/0.0,

    // stage 3, low range
    parameter real S3_LOW_GAIN            = 0.0/0.0,
    parameter real S3_LOW_PHASE_DEG       = 0.0/0.0,
    parameter real S3_LOW_SAT             = 0.0/0.0,
    parameter real S3_LOW_SMOOTH          = 0.0/0.0,
    parameter real S3_LOW_EXPAND          = 0.0/0.0,
    parameter real S3_LOW_EXPAND_AT       = 0.0/0.0,
    parameter real S3_LOW_PM_EXPAND_DEG   = 0.0/0.0,
    parameter real S3_LOW_PM_SAT_DEG      = 0.0/0.0
) (
    input  real  in_i,
    input  real  in_q,
    input  logic range,
    output real  out_i,
    output real  out_q,
    output real  stage1_i,
    output real  stage1_q
);

    localparam real RADIAN = 3.14159265358979323846/180.0;

    // quiet NaN, by function because Icarus does not fold $bitstoreal
    function automatic real unknown();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    real i1_i, i1_q;
    real i2_i, i2_q;

    assign stage1_i = i1_i;
    assign stage1_q = i1_q;

    // -------------------------------------------------------------------------
    // Stage law
    // -------------------------------------------------------------------------

    task automatic stage(input  real x_i, x_q,
                         input  real gain, phase_deg, sat, smooth,
                         input  real expand, expand_at, pm_expand_deg, pm_sat_deg,
                         output real y_i, y_q);
        real r, u, v, g, phi;
        r   = $hypot(x_i, x_q);
        u   = gain*r/sat;
        v   = (r/expand_at)**2;
        g   = gain*(1.0 + expand*v)/(1.0 + v)/(1.0 + u**(2.0*smooth))**(0.5/smooth);
        phi = RADIAN*(phase_deg + pm_expand_deg*v/(1.0 + v) + pm_sat_deg*u*u/(1.0 + u*u));
        y_i = g*($cos(phi)*x_i - $sin(phi)*x_q);
        y_q = g*($sin(phi)*x_i + $cos(phi)*x_q);
    endtask

    // -------------------------------------------------------------------------
    // Chain
    // -------------------------------------------------------------------------
    // An X or Z on range sets both outputs to NaN. NaN passes through every
    // later sum and product and fails every comparison, so a bench that reads
    // an unknown range sees no plausible power.

    always @* begin
        stage(in_i, in_q, S1_GAIN, S1_PHASE_DEG, S1_SAT, S1_SMOOTH,
              S1_EXPAND, S1_EXPAND_AT, S1_PM_EXPAND_DEG, S1_PM_SAT_DEG, i1_i, i1_q);

        if (range === 1'b1) begin
            stage(i1_i, i1_q, S2_HIGH_GAIN, S2_HIGH_PHASE_DEG, S2_HIGH_SAT, S2_HIGH_SMOOTH,
                  S2_HIGH_EXPAND, S2_HIGH_EXPAND_AT, S2_HIGH_PM_EXPAND_DEG, S2_HIGH_PM_SAT_DEG,
                  i2_i, i2_q);
            stage(i2_i, i2_q, S3_HIGH_GAIN, S3_HIGH_PHASE_DEG, S3_HIGH_SAT, S3_HIGH_SMOOTH,
                  S3_HIGH_EXPAND, S3_HIGH_EXPAND_AT, S3_HIGH_PM_EXPAND_DEG, S3_HIGH_PM_SAT_DEG,
                  out_i, out_q);
        end else if (range === 1'b0) begin
            stage(i1_i, i1_q, S2_LOW_GAIN, S2_LOW_PHASE_DEG, S2_LOW_SAT, S2_LOW_SMOOTH,
                  S2_LOW_EXPAND, S2_LOW_EXPAND_AT, S2_LOW_PM_EXPAND_DEG, S2_LOW_PM_SAT_DEG,
                  i2_i, i2_q);
            stage(i2_i, i2_q, S3_LOW_GAIN, S3_LOW_PHASE_DEG, S3_LOW_SAT, S3_LOW_SMOOTH,
                  S3_LOW_EXPAND, S3_LOW_EXPAND_AT, S3_LOW_PM_EXPAND_DEG, S3_LOW_PM_SAT_DEG,
                  out_i, out_q);
        end else begin
            i2_i  = unknown();
            i2_q  = unknown();
            out_i = unknown();
            out_q = unknown();
        end
    end

endmodule
