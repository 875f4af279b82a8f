# ---------------------------------------------------------------------------
# olibuf_seq.sdc  Timing constraints of the wake-up sequencer
# ---------------------------------------------------------------------------

current_design olibuf_seq

# ---------------------------------------------------------------------------
# Clock, 24 MHz
# ---------------------------------------------------------------------------

create_clock -name clk -period 41.667 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# The outputs feed the level buffers of the analog macro, which are not
# clocked. Each output must settle 8 ns (a fifth of the period) before the
# next clock edge.
set_output_delay -max 8.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# PD is asynchronous and gets no input delay. Its rising edge clears every
# register and output without the clock. Its release reaches the count only
# through the two-stage synchroniser, and every register after the first
# stage has its reset value at D when PD falls, so recovery and removal
# against CLK do not apply. They are replaced by a bound of about half a
# period from PD to every register and output, and no hold check. The
# output delay counts against the bound on the paths to the outputs.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# ---------------------------------------------------------------------------
# Derates, 5% early and late on cells and nets
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
