* ---------------------------------------------------------------------------
* function.sp  Whole buffer with its sequencer following IN steps
* ---------------------------------------------------------------------------

.include cells/olibuf_core.spice
.include benches/seq_cosim.inc

.param vhigh = {vdd - 0.3}

* ---------------------------------------------------------------------------
* Supplies, bias, clock and power-down
* ---------------------------------------------------------------------------

VAVDD  AVDD     0       {vdd}
VIB    vib      0       {vdd}
IIB    vib      IBIAS   10u

VPD    pd_src   0       PWL(0 {dvdd} 100n {dvdd} 100.5n 0)
RPD    pd_src   pd_in   1k
VCLK   clk_src  0       PULSE(0 {dvdd} 10n 0.5n 0.5n 20.333n 41.667n)
RCLK   clk_src  clk_in  1k

* ---------------------------------------------------------------------------
* Input steps and load
* ---------------------------------------------------------------------------
* The load comes on after READY because an ideal 1 mA sink would drag the
* floating OUT below AVSS during power-down.

VIN    in_src   0       PWL(0 0.9 3u 0.9 3.001u 0.3 5u 0.3 5.001u {vhigh} 7u {vhigh} 7.001u 0.9)
RIN    in_src   IN      1k
ILOAD  OUT      0       PWL(0 0 2u 0 2.02u 1m)
CLOAD  OUT      0       50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save IN OUT READY EN_BIAS EN_AMP PRE CLOSE
tran 1n 9u 0 5n
wrdata function.dat v(IN) v(OUT) v(READY) v(EN_BIAS) v(EN_AMP) v(PRE) v(CLOSE)
.endc

.end
