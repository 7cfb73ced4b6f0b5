// =============================================================================
// range_ctrl.sv   Range selection logic of ka_driver
// =============================================================================

`timescale 1ns / 1ps

// strong is a keyword from IEEE 1800-2009 on, and the pin keeps its name
`begin_keywords "1800-2005"

module range_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       auto,
    input  logic       range,
    input  logic [1:0] hold,
    input  logic       freeze,
    input  logic       strong,
    output logic       range_state,
    output logic       range_sel,
    output logic       sel_high
);

    localparam int CountWidth = 11;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync_q;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync_q <= 2'b00;
        end else begin
            reset_sync_q <= {reset_sync_q[0], 1'b1};
        end
    end

    assign reset_n = reset_sync_q[1];

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] strong_sync_q, auto_sync_q, freeze_sync_q, range_sync_q;
    logic       strong_s, auto_s, freeze_s, range_s;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            strong_sync_q <= 2'b00;
            auto_sync_q   <= 2'b00;
            freeze_sync_q <= 2'b00;
            range_sync_q  <= 2'b00;
        end else begin
            strong_sync_q <= {strong_sync_q[0], strong};
            auto_sync_q   <= {auto_sync_q[0],   auto};
            freeze_sync_q <= {freeze_sync_q[0], freeze};
            range_sync_q  <= {range_sync_q[0],  range};
        end
    end

    assign strong_s = strong_sync_q[1];
    assign auto_s   = auto_sync_q[1];
    assign freeze_s = freeze_sync_q[1];
    assign range_s  = range_sync_q[1];

    // -------------------------------------------------------------------------
    // Agreeing samples and dwell
    // -------------------------------------------------------------------------
    // hold is static while the loop runs. The counter compares with >= so
    // that a change of hold in a dwell cannot send it round its whole range.

    logic [CountWidth-1:0] samples_last, dwell_last;

    always_comb begin
        unique case (hold)
            2'd0:    begin samples_last = 11'd1;    dwell_last = 11'd3;    end
            2'd1:    begin samples_last = 11'd15;   dwell_last = 11'd31;   end
            2'd2:    begin samples_last = 11'd127;  dwell_last = 11'd255;  end
            default: begin samples_last = 11'd1023; dwell_last = 11'd2047; end
        endcase
    end

    // -------------------------------------------------------------------------
    // Mode
    // -------------------------------------------------------------------------
    // Bit 0 enables the pin's path to the outputs and bit 1 the register's.
    // The encoding is kept out of FSM recoding because the two bits drive the
    // output selection directly, and each step changes only one of them.

    typedef enum logic [2:0] {
        ModeManual   = 3'b001,
        ModeToAuto   = 3'b011,
        ModeAuto     = 3'b010,
        ModeToManual = 3'b111
    } mode_e;

    (* fsm_encoding = "none" *) mode_e mode_q;
    mode_e mode_d;
    logic  pin_path, loop_path;

    assign pin_path  = mode_q[0];
    assign loop_path = mode_q[1];

    always_comb begin
        mode_d = mode_q;
        unique case (mode_q)
            ModeManual:   if (auto_s && !freeze_s)  mode_d = ModeToAuto;
            ModeToAuto:                             mode_d = ModeAuto;
            ModeAuto:     if (!auto_s && !freeze_s) mode_d = ModeToManual;
            ModeToManual:                           mode_d = ModeManual;
            default:                                mode_d = ModeManual;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode_q <= ModeManual;
        end else begin
            mode_q <= mode_d;
        end
    end

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------

    typedef enum logic {
        StTrack,
        StDwell
    } state_e;

    state_e                state_d, state_q;
    logic                  range_d, range_q;
    logic [CountWidth-1:0] count_d, count_q;
    logic                  disagree;

    // a strong sample in the high range, a weak one in the low range
    assign disagree = strong_s ^ !range_q;

    always_comb begin
        state_d = state_q;
        range_d = range_q;
        count_d = count_q;

        if (pin_path) begin
            // manual: the register follows the pin, so a change to auto
            // finds both paths at the same level
            state_d = StTrack;
            range_d = range_s;
            count_d = '0;
        end else begin
            unique case (state_q)
                StTrack: begin
                    if (freeze_s || !disagree) begin
                        count_d = '0;
                    end else if (count_q >= samples_last) begin
                        state_d = StDwell;
                        range_d = !range_q;
                        count_d = '0;
                    end else begin
                        count_d = count_q + 1'b1;
                    end
                end
                StDwell: begin
                    if (count_q >= dwell_last) begin
                        state_d = StTrack;
                        count_d = '0;
                    end else begin
                        count_d = count_q + 1'b1;
                    end
                end
                default: begin
                    state_d = StTrack;
                    count_d = '0;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state_q <= StTrack;
            range_q <= 1'b0;
            count_q <= '0;
        end else begin
            state_q <= state_d;
            range_q <= range_d;
            count_q <= count_d;
        end
    end

    // -------------------------------------------------------------------------
    // Range in force
    // -------------------------------------------------------------------------
    // A 2:1 multiplexer puts the select and its complement into two products
    // and can drop the output for a gate delay when the select changes while
    // both data inputs are high. The consensus term that would cover this is
    // redundant, so synthesis removes it. Each product here has its own enable
    // flop instead, and a mode change sets the new enable one clock before it
    // clears the old one. Only one enable moves at an edge and no input is
    // inverted, so the NAND-NAND form that synthesis makes has no static
    // hazard. Reset is the exception, because it swaps both enables at once,
    // and it is asserted with the range pin low, where the output can only
    // fall.

    logic in_force;

    assign in_force    = (pin_path & range) | (loop_path & range_q);

    assign range_sel   = in_force;
    assign sel_high    = in_force;
    assign range_state = in_force;

endmodule

`end_keywords
