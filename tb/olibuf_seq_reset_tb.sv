// ---------------------------------------------------------------------------
// olibuf_seq_reset_tb.sv  Reset test: no unknown output after PD
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// Three sequencers start from power-up with every register unknown. Their
// outputs are sampled from the moment PD is first asserted: at four points
// in each clock period, which never fall on a clock edge, and 2 ps after
// every PD edge. Each output that reads X or Z at a sample counts once.
module olibuf_seq_reset_tb #(
    parameter int SYNC_CYCLES  = 2,
    parameter int BIAS_CYCLES  = 20,
    parameter int PRE_CYCLES   = 13,
    parameter int CLOSE_CYCLES = 8,
    parameter bit DEFAULTS     = 1'b0
);

    localparam longint PERIOD     = 41666;
    localparam longint FIRST_EDGE = 50000;
    localparam int     UNITS      = 3;
    localparam int     WAKEUP     = SYNC_CYCLES + BIAS_CYCLES + PRE_CYCLES + CLOSE_CYCLES + 1;

    // -----------------------------------------------------------------------
    // Clock, 24 MHz, gated for each sequencer
    // -----------------------------------------------------------------------

    logic             CLK = 1'b0;
    logic [UNITS-1:0] clock_on;
    logic [UNITS-1:0] unit_clk;
    logic [UNITS-1:0] unit_pd;
    logic [4:0]       unit_out [UNITS];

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

    assign unit_clk = clock_on & {UNITS{CLK}};

    // -----------------------------------------------------------------------
    // Sequencers
    // -----------------------------------------------------------------------

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        if (DEFAULTS) begin : product
            olibuf_seq dut (
                .CLK(unit_clk[unit]), .PD(unit_pd[unit]),
                .EN_BIAS(unit_out[unit][4]), .EN_AMP(unit_out[unit][3]),
                .PRE(unit_out[unit][2]), .CLOSE(unit_out[unit][1]),
                .READY(unit_out[unit][0])
            );
        end else begin : custom
            olibuf_seq #(
                .SYNC_CYCLES (SYNC_CYCLES),
                .BIAS_CYCLES (BIAS_CYCLES),
                .PRE_CYCLES  (PRE_CYCLES),
                .CLOSE_CYCLES(CLOSE_CYCLES)
            ) dut (
                .CLK(unit_clk[unit]), .PD(unit_pd[unit]),
                .EN_BIAS(unit_out[unit][4]), .EN_AMP(unit_out[unit][3]),
                .PRE(unit_out[unit][2]), .CLOSE(unit_out[unit][1]),
                .READY(unit_out[unit][0])
            );
        end
    end

    // -----------------------------------------------------------------------
    // Samples
    // -----------------------------------------------------------------------

    longint           samples  = 0;
    longint           unknown  = 0;
    int               wakeups  = 0;
    int               shown    = 0;
    logic [UNITS-1:0] armed    = '0;

    task automatic sample(input int unit);
        logic [4:0] outputs;

        if (!armed[unit])
            return;
        outputs = unit_out[unit];
        samples++;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                if (shown < 20) begin
                    shown++;
                    $display("unknown output at %0t ps: sequencer %0d, EN_BIAS EN_AMP PRE CLOSE READY = %b",
                             $time, unit, outputs);
                end
            end
    endtask

    initial begin
        #(PERIOD / 8);
        forever begin
            for (int unit = 0; unit < UNITS; unit++)
                sample(unit);
            #(PERIOD / 4);
        end
    end

    for (genvar unit = 0; unit < UNITS; unit++) begin : watch
        always @(unit_pd[unit]) begin
            if (unit_pd[unit] === 1'b1)
                armed[unit] = 1'b1;
            #2;
            sample(unit);
        end

        always @(posedge unit_out[unit][0]) wakeups++;
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    task automatic drive(input int unit, input logic level, input longint at);
        if (at <= $time)
            $fatal(1, "stimulus out of order at %0t ps", $time);
        #(at - $time);
        unit_pd[unit] = level;
    endtask

    // From power-up: PD asserted and held, released, a wake-up to READY,
    // PD asserted in READY and held, released again, a pulse shorter than a
    // cycle in PRE, and the last wake-up to READY.
    task automatic run_unit(input int unit, input longint first_assert, input longint release_offset);
        longint released;

        drive(unit, 1'b1, first_assert);
        released = edge_time(10) + release_offset;
        drive(unit, 1'b0, released);
        drive(unit, 1'b1, edge_time(10 + WAKEUP + 3) + 10);
        released = edge_time(10 + WAKEUP + 6);
        drive(unit, 1'b0, released);
        drive(unit, 1'b1, edge_time(10 + WAKEUP + 6 + SYNC_CYCLES + BIAS_CYCLES + 2) - 10);
        drive(unit, 1'b0, edge_time(10 + WAKEUP + 6 + SYNC_CYCLES + BIAS_CYCLES + 2) + PERIOD / 2);
    endtask

    initial begin
        unit_pd  = 'z;
        clock_on = 3'b101;

        fork
            // clock running, PD asserted between edges
            run_unit(0, edge_time(3) + 12345, -10);

            // clock stopped until PD has been high for two periods
            begin
                fork
                    run_unit(1, 20000, 0);
                    begin
                        #(edge_time(2) + PERIOD / 2 - $time);
                        clock_on[1] = 1'b1;
                    end
                join
            end

            // PD asserted on a clock edge
            run_unit(2, edge_time(3), PERIOD / 2);
        join

        #((3 * WAKEUP + 40) * PERIOD);

        $display("samples = %0d", samples);
        $display("wakeups = %0d", wakeups);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
