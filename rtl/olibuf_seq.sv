// ---------------------------------------------------------------------------
// olibuf_seq.sv  Wake-up sequencer for the olibuf buffer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The bias phase is long because the hand-off detectors need about 0.8 us
// at ss, -40 C to charge their mirror gates and decide before PRE drives OUT.
module olibuf_seq #(
    parameter int SYNC_CYCLES  = 2,
    parameter int BIAS_CYCLES  = 20,
    parameter int PRE_CYCLES   = 13,
    parameter int CLOSE_CYCLES = 8
) (
    input  logic CLK,
    input  logic PD,
    output logic EN_BIAS,
    output logic EN_AMP,
    output logic PRE,
    output logic CLOSE,
    output logic READY
);

    // Step counts after release
    localparam int AMP_AT   = 1 + BIAS_CYCLES;
    localparam int BREAK_AT = AMP_AT + PRE_CYCLES;
    localparam int CLOSE_AT = BREAK_AT + 1;
    localparam int READY_AT = BREAK_AT + CLOSE_CYCLES;
    localparam int WIDTH    = $clog2(READY_AT + 1);

    // The break before make takes one cycle out of the CLOSE phase, so
    // CLOSE needs two cycles at least.
    if (SYNC_CYCLES < 2 || BIAS_CYCLES < 1 || PRE_CYCLES < 1 || CLOSE_CYCLES < 2) begin : check
        $error("olibuf_seq: SYNC_CYCLES >= 2, BIAS_CYCLES >= 1, PRE_CYCLES >= 1 and CLOSE_CYCLES >= 2 are needed");
    end

    // PD release synchroniser
    logic [SYNC_CYCLES-1:0] sync;
    logic                   released;

    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            sync <= '0;
        else
            sync <= {sync[SYNC_CYCLES-2:0], 1'b1};
    end

    assign released = sync[SYNC_CYCLES-1];

    // Step counter
    // The counter and the outputs take PD as their reset directly. Their inputs
    // equal their reset values until the synchroniser releases, so a PD release
    // close to a clock edge cannot upset them.
    logic [WIDTH-1:0] step;
    logic [WIDTH-1:0] step_next;

    always_comb begin
        step_next = step;
        if (released && step != WIDTH'(READY_AT))
            step_next = step + 1'b1;
    end

    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            step <= '0;
        else
            step <= step_next;
    end

    // Registered outputs
    // Decoding step_next rather than step moves each output on the same edge
    // as the counter, not one cycle later.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            EN_BIAS <= 1'b0;
            EN_AMP  <= 1'b0;
            PRE     <= 1'b0;
            CLOSE   <= 1'b0;
            READY   <= 1'b0;
        end else begin
            EN_BIAS <= step_next >= WIDTH'(1);
            EN_AMP  <= step_next >= WIDTH'(AMP_AT);
            PRE     <= step_next >= WIDTH'(AMP_AT) && step_next < WIDTH'(BREAK_AT);
            CLOSE   <= step_next >= WIDTH'(CLOSE_AT);
            READY   <= step_next >= WIDTH'(READY_AT);
        end
    end

endmodule
