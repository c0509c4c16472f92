// =============================================================================
// sequencer.sv    spinning-phase sequencer of the Hall path
// =============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic sense1,
    output logic sense2,
    output logic bias,
    output logic demod,
    output logic ripple1,
    output logic ripple2,
    output logic settle,
    output logic fast
);

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------

    localparam int HALF_CYCLES    = 128;
    localparam int GAP_CYCLES     = 2;
    localparam int BLANK_CYCLES   = 8;
    localparam int SETTLE_PERIODS = 4;
    localparam int FAST_PERIODS   = 4;
    localparam int LAST_PERIOD    = SETTLE_PERIODS + FAST_PERIODS;
    // The ripple integrator holds over the blanked cycles and ramps over the
    // rest, so its triangle crosses its mean at cycle 68 of a half period.
    // fast falls there in the last half period of the fast mode, so that the
    // slow mode starts on the triangle's mean and not at a turning point.
    localparam int FAST_FALL      = HALF_CYCLES + (BLANK_CYCLES + HALF_CYCLES) / 2;

    logic [7:0] count;
    logic [7:0] count_next;
    logic [3:0] periods;

    assign count_next = count + 8'd1;

    // counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 8'd0;
            periods <= 4'd0;
        end else begin
            count <= count_next;
            if (count == 8'd255 && periods != LAST_PERIOD[3:0])
                periods <= periods + 4'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Phases
    // -------------------------------------------------------------------------

    // Each output is registered from the next count, so that it changes on the
    // same edge as the counter and never glitches.
    logic       phase_next;
    logic [6:0] position_next;
    logic       bias_next;
    logic       fast_next;

    assign phase_next    = count_next[7];
    assign position_next = count_next[6:0];
    // bias leads the phase by one cycle, the middle of the two-cycle gap
    assign bias_next     = count_next[7] ^ (count_next[6:0] == 7'd127);
    // count 255 of the last fast period is past the fall too
    assign fast_next     = periods >= SETTLE_PERIODS[3:0] && periods != LAST_PERIOD[3:0]
                           && !(periods == LAST_PERIOD[3:0] - 4'd1
                                && (count_next >= FAST_FALL[7:0] || count_next == 8'd0));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sense1  <= 1'b1;
            sense2  <= 1'b0;
            bias    <= 1'b0;
            demod   <= 1'b0;
            // the ripple loop stays closed in phase 1, so that its
            // integrator has a DC path while the channel is held in reset
            ripple1 <= 1'b1;
            ripple2 <= 1'b0;
            settle  <= 1'b1;
            fast    <= 1'b0;
        end else begin
            sense1  <= !phase_next && position_next < (HALF_CYCLES - GAP_CYCLES);
            sense2  <=  phase_next && position_next < (HALF_CYCLES - GAP_CYCLES);
            bias    <= bias_next;
            demod   <= phase_next;
            ripple1 <= !phase_next && position_next >= BLANK_CYCLES;
            ripple2 <=  phase_next && position_next >= BLANK_CYCLES;
            settle  <= periods < SETTLE_PERIODS[3:0];
            fast    <= fast_next;
        end
    end

endmodule
