* ---------------------------------------------------------------------------
* model_kicks.sp  SAR kick train and AVDD ripple at 1 mA
* ---------------------------------------------------------------------------
* Run by benches/model.py kick-train, which writes the kick and ripple
* sources into kick_train.inc beside the deck. The train runs from 1 us to
* 11 us. The error is taken against in_src, because the kicks reach IN
* through the input pair and its 1 kOhm source.

.include cells/olibuf_core.spice
.include kick_train.inc

* ---------------------------------------------------------------------------
* Supplies, bias and READY-state enables
* ---------------------------------------------------------------------------

VAVDD  avdd_dc  0        {vdd}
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
* Input and steady load
* ---------------------------------------------------------------------------

VIN    in_src   0        {vout}
RIN    in_src   IN       1k
ILOAD  OUT      0        1m
CLOAD  OUT      0        50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in_src OUT
tran 0.1n 11.5u 0 1n
wrdata kick_train.dat v(in_src) v(OUT)
.endc

.end
