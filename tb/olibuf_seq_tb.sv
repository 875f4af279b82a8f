// ---------------------------------------------------------------------------
// olibuf_seq_tb.sv  Self-checking testbench of the wake-up sequencer
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// DEFAULTS = 1 leaves the sequencer at its own parameter values, which must
// then equal the phase lengths given here for the reference.
module olibuf_seq_tb #(
    parameter int SYNC_CYCLES  = 2,
    parameter int BIAS_CYCLES  = 20,
    parameter int PRE_CYCLES   = 13,
    parameter int CLOSE_CYCLES = 8,
    parameter bit DEFAULTS     = 1'b0,
    parameter int SEED         = 1,
    parameter int RANDOM_CASES = 200
);

    // -----------------------------------------------------------------------
    // Clock, 24 MHz
    // -----------------------------------------------------------------------

    localparam longint PERIOD     = 41666;
    localparam longint FIRST_EDGE = 50000;

    logic CLK = 1'b0;

    initial begin
        #(FIRST_EDGE);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    function automatic longint edge_time(input longint index);
        return FIRST_EDGE + index * PERIOD;
    endfunction

    // index of the last clock edge at or before a time
    function automatic longint edge_index(input longint at);
        return (at - FIRST_EDGE) / PERIOD;
    endfunction

    // -----------------------------------------------------------------------
    // Sequencer and reference
    // -----------------------------------------------------------------------

    logic       PD;
    logic       EN_BIAS, EN_AMP, PRE, CLOSE, READY;
    logic [4:0] expected_early, expected_late;
    int         phase_now;

    if (DEFAULTS) begin : product
        olibuf_seq dut (
            .CLK(CLK), .PD(PD), .EN_BIAS(EN_BIAS), .EN_AMP(EN_AMP),
            .PRE(PRE), .CLOSE(CLOSE), .READY(READY)
        );
    end else begin : custom
        olibuf_seq #(
            .SYNC_CYCLES (SYNC_CYCLES),
            .BIAS_CYCLES (BIAS_CYCLES),
            .PRE_CYCLES  (PRE_CYCLES),
            .CLOSE_CYCLES(CLOSE_CYCLES)
        ) dut (
            .CLK(CLK), .PD(PD), .EN_BIAS(EN_BIAS), .EN_AMP(EN_AMP),
            .PRE(PRE), .CLOSE(CLOSE), .READY(READY)
        );
    end

    olibuf_seq_ref #(
        .SYNC_CYCLES (SYNC_CYCLES),
        .BIAS_CYCLES (BIAS_CYCLES),
        .PRE_CYCLES  (PRE_CYCLES),
        .CLOSE_CYCLES(CLOSE_CYCLES)
    ) reference (
        .CLK(CLK), .PD(PD), .expected_early(expected_early),
        .expected_late(expected_late), .phase_now(phase_now)
    );

    // -----------------------------------------------------------------------
    // Compare points
    // -----------------------------------------------------------------------
    // Outputs are compared a quarter period after each clock edge, so once in
    // each clock phase, and 2 ps after every PD edge. The stimulus never moves
    // PD within 3 ps of a compare point or just before a clock edge.

    longint failures   = 0;
    longint compares   = 0;
    longint miss_early = 0;
    longint miss_late  = 0;
    int     shown      = 0;
    bit     armed      = 1'b0;
    int     phase_seen = 0;

    task automatic compare(input bit on_clock);
        logic [4:0] outputs;
        int         early;
        int         late;

        outputs = {EN_BIAS, EN_AMP, PRE, CLOSE, READY};
        if (on_clock)
            phase_seen = phase_now;
        if (!armed)
            return;

        compares++;
        early = 0;
        late  = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] !== expected_early[bit_index]) early++;
            if (outputs[bit_index] !== expected_late[bit_index])  late++;
        end
        miss_early += early;
        miss_late  += late;

        if (early != 0 && late != 0 && shown < 20) begin
            shown++;
            $display("mismatch at %0t ps: EN_BIAS EN_AMP PRE CLOSE READY = %b, expected %b (or %b)",
                     $time, outputs, expected_late, expected_early);
        end
    endtask

    // A release on a clock edge fixes one alignment for the whole wake-up,
    // so each wake-up is scored against the alignment that fits it better.
    task automatic close_wakeup();
        failures  += (miss_early < miss_late) ? miss_early : miss_late;
        miss_early = 0;
        miss_late  = 0;
    endtask

    initial begin
        #(FIRST_EDGE + PERIOD / 4);
        forever begin
            compare(1'b1);
            #(PERIOD / 2);
        end
    end

    always @(posedge PD) begin
        armed = 1'b1;
        close_wakeup();
    end

    always @(PD) begin
        #2;
        compare(1'b0);
    end

    // -----------------------------------------------------------------------
    // Coverage of the stimulus
    // -----------------------------------------------------------------------
    // Phases 1 to 6 are SYNC, BIAS, PRE, BREAK, CLOSE and READY. Positions are
    // 10 ps before a clock edge, on it, 10 ps after it, and elsewhere.

    localparam int BEFORE = 0;
    localparam int ON     = 1;
    localparam int AFTER  = 2;
    localparam int ELSE   = 3;

    int assert_hits  [1:6][0:3];
    int pulse_hits   [1:6];
    int release_hits [0:3];
    int ready_count = 0;

    always @(phase_now) if (phase_now == 6) ready_count++;

    function automatic int position_of(input longint at);
        longint offset;

        offset = (at - FIRST_EDGE) % PERIOD;
        if (offset == 0)            return ON;
        if (offset == 10)           return AFTER;
        if (offset == PERIOD - 10)  return BEFORE;
        return ELSE;
    endfunction

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    localparam longint SHORTEST = 20;

    int     seed  = SEED;
    int     cases = 0;
    longint release_base;

    function automatic int draw(input int range);
        return int'($unsigned($random(seed)) % $unsigned(range));
    endfunction

    // Random times stay off the compare points and the 3 ps before an edge.
    function automatic longint dodge(input longint at);
        longint offset;

        offset = (at - FIRST_EDGE) % PERIOD;
        if ((offset > PERIOD / 4 - 6 && offset < PERIOD / 4 + 6) ||
            (offset > 3 * PERIOD / 4 - 6 && offset < 3 * PERIOD / 4 + 6) ||
            offset > PERIOD - 4)
            return at + 13;
        return at;
    endfunction

    // a random time inside one clock cycle, after its edge
    function automatic longint random_offset();
        return SHORTEST + draw(int'(PERIOD - 2 * SHORTEST));
    endfunction

    // release and assertion positions around a clock edge
    function automatic longint offset_of(input int position);
        case (position)
            BEFORE:  return -10;
            ON:      return 0;
            AFTER:   return 10;
            default: return PERIOD / 2;
        endcase
    endfunction

    // a time at least SHORTEST from now, in whole periods
    function automatic longint later(input longint at);
        longint moved;

        moved = at;
        while (moved < $time + SHORTEST)
            moved += PERIOD;
        return moved;
    endfunction

    task automatic drive(input logic level, input longint at);
        if (at <= $time)
            $fatal(1, "stimulus out of order at %0t ps", $time);
        #(at - $time);
        PD = level;
    endtask

    // First cycle end of each wake-up phase, counted in clock edges from the
    // release (late alignment). READY is given four cycle ends.
    function automatic int phase_length(input int phase);
        case (phase)
            1:       return SYNC_CYCLES + 1;
            2:       return BIAS_CYCLES;
            3:       return PRE_CYCLES;
            4:       return 1;
            5:       return CLOSE_CYCLES - 1;
            default: return 4;
        endcase
    endfunction

    function automatic int phase_first(input int phase);
        int first;

        first = 1;
        for (int index = 1; index < phase; index++)
            first += phase_length(index);
        return first;
    endfunction

    function automatic int phase_last(input int phase);
        return phase_first(phase) + phase_length(phase) - 1;
    endfunction

    task automatic assert_pd(input longint at, input bit pulse);
        drive(1'b1, at);
        if (phase_seen >= 1 && phase_seen <= 6) begin
            assert_hits[phase_seen][position_of(at)]++;
            if (pulse)
                pulse_hits[phase_seen]++;
        end
    endtask

    task automatic release_pd(input longint at);
        drive(1'b0, at);
        release_hits[position_of(at)]++;
        release_base = edge_index(at);
    endtask

    // One case: PD asserted, held for some cycles and released, either at a
    // fixed position around an edge or at a random time.
    task automatic held_case(input longint assert_at, input int hold_cycles,
                             input int release_position, input bit random_release);
        longint release_at;

        assert_pd(assert_at, 1'b0);
        release_at = edge_time(edge_index(assert_at) + 1 + hold_cycles);
        if (random_release)
            release_at = dodge(release_at + random_offset());
        else
            release_at += offset_of(release_position);
        while (release_at < assert_at + SHORTEST)
            release_at += PERIOD;
        release_pd(release_at);
        cases++;
    endtask

    // One case: a PD pulse shorter than a cycle.
    task automatic pulse_case(input longint assert_at, input longint width);
        assert_pd(assert_at, 1'b1);
        release_pd(dodge(assert_at + width));
        cases++;
    endtask

    initial begin
        int     edge_n;
        longint assert_at;

        PD = 1'bx;
        #1000;
        PD = 1'b1;
        release_pd(edge_time(2) - 10);

        // PD around the first and the last cycle end of every phase
        for (int phase = 1; phase <= 6; phase++)
            for (int which = 0; which < 2; which++)
                for (int position = BEFORE; position <= AFTER; position++) begin
                    edge_n = which ? phase_last(phase) : phase_first(phase);
                    assert_at = later(edge_time(release_base + edge_n) + offset_of(position));
                    held_case(assert_at, cases % 3, cases % 4, 1'b0);
                end

        // pulses shorter than a cycle, inside the phase's first cycle and
        // across its first cycle end
        for (int phase = 1; phase <= 6; phase++) begin
            edge_n = phase_first(phase);
            pulse_case(later(edge_time(release_base + edge_n) - 3 * PERIOD / 8), PERIOD / 4);
            edge_n = phase_first(phase);
            pulse_case(later(edge_time(release_base + edge_n) - PERIOD / 8), PERIOD / 4);
        end

        // random cases from the fixed seed
        for (int index = 0; index < RANDOM_CASES; index++) begin
            edge_n = 1 + draw(phase_last(6));
            if (draw(4) != 0)
                assert_at = edge_time(release_base + edge_n) + offset_of(draw(3));
            else
                assert_at = dodge(edge_time(release_base + edge_n - 1) + random_offset());
            assert_at = later(assert_at);

            if (draw(3) == 0)
                pulse_case(assert_at, SHORTEST + draw(int'(PERIOD - 2 * SHORTEST)));
            else
                held_case(assert_at, draw(4), draw(4), draw(5) == 0);
        end

        // last wake-up to READY and beyond
        drive(1'b1, edge_time(release_base + phase_last(6) + 2) + PERIOD / 2);
        #(2 * PERIOD);
        close_wakeup();

        report();
        $finish;
    end

    // -----------------------------------------------------------------------
    // Figures
    // -----------------------------------------------------------------------

    task automatic report();
        int uncovered;

        uncovered = 0;
        for (int phase = 1; phase <= 6; phase++) begin
            for (int position = BEFORE; position <= AFTER; position++)
                if (assert_hits[phase][position] == 0) begin
                    uncovered++;
                    $display("uncovered: PD asserted in phase %0d at position %0d", phase, position);
                end
            if (pulse_hits[phase] == 0) begin
                uncovered++;
                $display("uncovered: short PD pulse in phase %0d", phase);
            end
        end
        for (int position = BEFORE; position <= ELSE; position++)
            if (release_hits[position] == 0) begin
                uncovered++;
                $display("uncovered: PD released at position %0d", position);
            end
        if (ready_count == 0) begin
            uncovered++;
            $display("uncovered: no wake-up reached READY");
        end

        $display("cases = %0d", cases);
        $display("compares = %0d", compares);
        $display("wakeups_to_ready = %0d", ready_count);
        $display("uncovered = %0d", uncovered);
        $display("failures = %0d", failures);
    endtask

endmodule
