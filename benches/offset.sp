* ---------------------------------------------------------------------------
* offset.sp  |OUT-IN| over the input range at 2 mA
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
* Input staircase
* ---------------------------------------------------------------------------
* 16 equal steps from 0.3 V up to AVDD-0.3 V and 16 back down, 0.45 us on
* each of the 33 levels. A transient is used because DC sweeps under the
* kit's HSPICE compatibility mode solve every point afresh, which loses the
* detectors' hysteresis and takes minutes. benches/measure.py reads the
* error at the end of each level.

.param stair = {(vdd - 0.6) / 16}
BIN    in_src   0        V = 0.3 + stair * (floor(time / 0.45u) <= 16 ? floor(time / 0.45u) : 32 - floor(time / 0.45u))
RIN    in_src   IN       1k
ILOAD  OUT      0        2m
CLOAD  OUT      0        50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save IN OUT
tran 2n 14.85u 0 10n
wrdata offset.dat v(IN) v(OUT)
.endc

.end
