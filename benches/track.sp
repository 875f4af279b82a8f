* ---------------------------------------------------------------------------
* track.sp  Track error over small IN steps and slow ramps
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
* Input: staircase, then ramps through the hand-off
* ---------------------------------------------------------------------------
* Steps of about 40 mV from 0.3 V up to AVDD-0.3 V and back, 1.1 us a
* level, small enough that a detector decides well after the step. Then IN
* steps to 0.45 V and ramps to 1.15 V and back at 50 mV/us, which crosses
* the hand-off at every corner. benches/measure.py reads |OUT-IN| after the
* first 0.4 us of each level and over both ramps.

.param steps = {floor((vdd - 0.6) / 0.04 + 0.5)}
.param stair = {(vdd - 0.6) / steps}
.param dwell = 1.1u
.param tstair = {(2 * steps + 1) * dwell}
.param ramp_rate = 0.05e6
.param ramp_low = 0.45 ramp_high = 1.15
.param tr0 = {tstair + 1.5u}
.param tr1 = {tr0 + (ramp_high - ramp_low) / ramp_rate}
.param tr2 = {tr1 + 1.5u}
.param tr3 = {tr2 + (ramp_high - ramp_low) / ramp_rate}
.param tend = {tr3 + 1u}
.csparam tstop = {tend}

BSTAIR in_stair 0        V = 0.3 + stair * (floor(time / dwell) <= steps ? floor(time / dwell) : max(2 * steps - floor(time / dwell), 0))
VRAMP  in_src   in_stair PWL(0 0 {tstair} 0 {tstair + 1n} {ramp_low - 0.3}
+                             {tr0} {ramp_low - 0.3} {tr1} {ramp_high - 0.3}
+                             {tr2} {ramp_high - 0.3} {tr3} {ramp_low - 0.3})
RIN    in_src   IN       1k
ILOAD  OUT      0        {load * 1m}
CLOAD  OUT      0        50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save IN OUT AVDD xdut.sw1 xdut.sw2
tran 2n $&tstop 0 10n
wrdata track.dat v(IN) v(OUT) v(AVDD) v(xdut.sw1) v(xdut.sw2)
.endc

.end
