// ---------------------------------------------------------------------------
// olibuf_seq_ref.sv  Phase-by-phase reference of the wake-up sequencer
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// The reference counts the clock edges seen since PD fell and walks the
// phase table with that count. A release that falls exactly on a clock edge
// may or may not be taken by that edge, so two expectations are given: early
// counts the coincident edge, late does not. Away from such a release the
// two are equal.
module olibuf_seq_ref #(
    parameter int SYNC_CYCLES  = 2,
    parameter int BIAS_CYCLES  = 20,
    parameter int PRE_CYCLES   = 13,
    parameter int CLOSE_CYCLES = 8
) (
    input  logic       CLK,
    input  logic       PD,
    output logic [4:0] expected_early,
    output logic [4:0] expected_late,
    output int         phase_now
);

    // Phases and their outputs
    localparam int PHASE_OFF   = 0;
    localparam int PHASE_SYNC  = 1;
    localparam int PHASE_BIAS  = 2;
    localparam int PHASE_PRE   = 3;
    localparam int PHASE_BREAK = 4;
    localparam int PHASE_CLOSE = 5;
    localparam int PHASE_READY = 6;

    // Output order: EN_BIAS, EN_AMP, PRE, CLOSE, READY
    function automatic logic [4:0] outputs_of(input int phase);
        case (phase)
            PHASE_BIAS:  return 5'b10000;
            PHASE_PRE:   return 5'b11100;
            PHASE_BREAK: return 5'b11000;
            PHASE_CLOSE: return 5'b11010;
            PHASE_READY: return 5'b11011;
            default:     return 5'b00000;
        endcase
    endfunction

    // Edge n after the release ends cycle n of the wake-up. The break before
    // make is the first cycle of the CLOSE phase, so CLOSE itself is high for
    // one cycle less than the phase.
    function automatic int phase_of(input int edges);
        int last;

        last = SYNC_CYCLES;
        if (edges <= last) return PHASE_SYNC;
        last += BIAS_CYCLES;
        if (edges <= last) return PHASE_BIAS;
        last += PRE_CYCLES;
        if (edges <= last) return PHASE_PRE;
        last += 1;
        if (edges <= last) return PHASE_BREAK;
        last += CLOSE_CYCLES - 1;
        if (edges <= last) return PHASE_CLOSE;
        return PHASE_READY;
    endfunction

    // Edge count since the release
    // The two processes below may run in either order when PD falls on a
    // clock edge, and both orders leave count at 1 and coincident set.
    realtime last_edge = -1.0;
    realtime fall_time = -2.0;
    int      count     = 0;
    bit      coincident;
    bit      held      = 1'b1;

    always @(posedge CLK) begin
        last_edge = $realtime;
        count     = count + 1;
        if (last_edge == fall_time)
            coincident = 1'b1;
    end

    always @(posedge PD) held = 1'b1;

    always @(negedge PD) begin
        held       = 1'b0;
        fall_time  = $realtime;
        coincident = (last_edge == fall_time);
        count      = coincident ? 1 : 0;
    end

    // Expected outputs
    always_comb begin
        if (held || PD !== 1'b0) begin
            expected_early = '0;
            expected_late  = '0;
            phase_now      = PHASE_OFF;
        end else begin
            expected_early = outputs_of(phase_of(count));
            expected_late  = outputs_of(phase_of(count - int'(coincident)));
            phase_now      = phase_of(count - int'(coincident));
        end
    end

endmodule
