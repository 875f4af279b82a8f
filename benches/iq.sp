* ---------------------------------------------------------------------------
* iq.sp  Quiescent AVDD current at no load
* ---------------------------------------------------------------------------

.include cells/olibuf_core.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
IIB    vib      IBIAS    10u

* The operating point can settle on a zero-current bias state without a hint.
.nodeset v(IBIAS)=0.7

* ---------------------------------------------------------------------------
* Sequencer outputs held in READY
* ---------------------------------------------------------------------------
* The sequencer's outputs are static after READY, so DC levels at DVDD
* through 1 kOhm stand for it here.

VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

VIN    in_src   0        {vout}
RIN    in_src   IN       1k
CLOAD  OUT      0        50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
* straight to a 20 us transient operating point: at tt and 0.9 V gmin and
* source stepping failed, and the default 10 us fallback ended with a time
* step too small
optran 0 0 0 100n 20u 0
save IN OUT VAVDD#branch
tran 2n 3u
let iavdd = -i(VAVDD)
meas tran iq avg iavdd from=2u to=3u
meas tran vout_end find v(OUT) at=3u
let iq_ua = iq * 1e6
echo "vout_end = $&vout_end"
echo "iq_ua = $&iq_ua"
.endc

.end
