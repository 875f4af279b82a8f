* ---------------------------------------------------------------------------
* loadstep.sp  Load step from 0.5 mA to 1.5 mA and back
* ---------------------------------------------------------------------------

.include cells/olibuf_core.spice

* ---------------------------------------------------------------------------
* Supplies, bias and READY-state enables
* ---------------------------------------------------------------------------

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
IIB    vib      IBIAS    10u

* The operating point can settle on a zero-current bias state without a hint.
.nodeset v(IBIAS)=0.7

VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

* ---------------------------------------------------------------------------
* Input and stepped load
* ---------------------------------------------------------------------------

VIN    in_src   0        {vout}
RIN    in_src   IN       1k
ILOAD  OUT      0        PWL(0 0.5m 1u 0.5m 1.02u 1.5m 3u 1.5m 3.02u 0.5m)
CLOAD  OUT      0        50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT
tran 0.5n 5u 0 5n
wrdata loadstep.dat v(OUT)
.endc

.end
