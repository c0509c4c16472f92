// =============================================================================
// sequencer_clock.sv    sequencer with its bench clock and reset
// =============================================================================

`timescale 1ns / 1ps

module sequencer_clock (
    output logic sense1,
    output logic sense2,
    output logic bias,
    output logic demod,
    output logic ripple1,
    output logic ripple2,
    output logic settle,
    output logic fast,
    output logic ahead
);

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------

    // Every output reaches ngspice DELAY after it changes here (the d_cosim
    // delay of spinning_phases), and the phases change LEAD after ahead rises.
    // Clock and reset therefore run DELAY + LEAD early, so that the phases
    // reach the channel at 100 ns plus whole periods, with reset released at
    // 20 us as with the analog clock.
    localparam real DELAY      = 1250.0;
    localparam real LEAD       = 1.0;
    localparam real PERIOD     = 390.625;
    localparam real FIRST_EDGE = 100.0 + 3 * PERIOD - DELAY - LEAD;
    localparam real RELEASE    = 20000.0 - DELAY - LEAD;

    // The supplies ramp up over the first 10 us. The bridges' high level is
    // the final vddl, so the phases stay low until 12 us, after the ramp.
    localparam real SUPPLIES_UP = 12000.0 - DELAY - LEAD;

    // the halves differ by 1 ps, so that the period is exact at 1 ps
    localparam real HIGH_TIME  = 195.312;
    localparam real LOW_TIME   = PERIOD - HIGH_TIME;

    logic clk;
    logic rst_n;
    logic powered;

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #FIRST_EDGE;
        forever begin
            clk = 1'b1;
            #HIGH_TIME;
            clk = 1'b0;
            #LOW_TIME;
        end
    end

    // Reset is asserted by a nonblocking assignment, so that the sequencer's
    // asynchronous reset is already waiting for the edge and sets its outputs
    // at time zero. A reset held by level from the start would leave them
    // unknown until the first clock edge.
    initial begin
        rst_n <= 1'b0;
        #RELEASE;
        rst_n = 1'b1;
    end

    initial begin
        powered = 1'b0;
        #SUPPLIES_UP;
        powered = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic [7:0] phases;

    sequencer core (
        .clk     (clk),
        .rst_n   (rst_n),
        .sense1  (phases[7]),
        .sense2  (phases[6]),
        .bias    (phases[5]),
        .demod   (phases[4]),
        .ripple1 (phases[3]),
        .ripple2 (phases[2]),
        .settle  (phases[1]),
        .fast    (phases[0])
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // ahead is high for LEAD before every change of the phases, the edge at
    // power-up included. Its bridge gives ngspice a breakpoint just ahead of
    // each phase edge, because an edge met after a long time step stalled the
    // channel (timestep too small).
    logic [7:0] gated;
    logic [7:0] delayed;

    assign gated = powered ? phases : 8'b0;

    initial delayed = 8'b0;

    always @(gated)
        delayed <= #(LEAD) gated;

    assign {sense1, sense2, bias, demod, ripple1, ripple2, settle, fast} = delayed;
    assign ahead = gated !== delayed;

endmodule
