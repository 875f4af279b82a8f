* ---------------------------------------------------------------------------
* wakeup.sp  Wake-up from power-down into 1 mA and 50 pF, twice
* ---------------------------------------------------------------------------
* The first wake-up starts from the operating point with PD high, the state
* that only the first power-up gives. PD then rises for 1 us and falls again,
* so the second wake-up starts from the state that power-down leaves after
* the buffer has run. Both PD falls come 6.67 ns after a rising CLK edge.

.include cells/olibuf_core.spice
.include benches/seq_cosim.inc

* ---------------------------------------------------------------------------
* Supplies, bias, clock and power-down
* ---------------------------------------------------------------------------

VAVDD  AVDD     0       {vdd}
VIB    vib      0       {vdd}
IIB    vib      IBIAS   10u

VPD    pd_src   0       PWL(0 {dvdd} 100n {dvdd} 100.5n 0 3475n 0 3475.5n {dvdd}
+                       4475n {dvdd} 4475.5n 0)
RPD    pd_src   pd_in   1k
VCLK   clk_src  0       PULSE(0 {dvdd} 10n 0.5n 0.5n 20.333n 41.667n)
RCLK   clk_src  clk_in  1k

* ---------------------------------------------------------------------------
* Input and load
* ---------------------------------------------------------------------------
* A resistive 1 mA load, because OUT floats in power-down and an ideal
* current sink would pull it below AVSS before the sequencer starts.

VIN    in_src   0       1.2
RIN    in_src   IN      1k
RLOAD  OUT      0       1.2k
CLOAD  OUT      0       50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save IN OUT PRE READY pd_in
tran 1n 6.975u 0 5n
wrdata wakeup.dat v(pd_in) v(IN) v(OUT) v(PRE)
.endc

.end
