* ---------------------------------------------------------------------------
* ac.sp  Output impedance, supply rejection and noise at 1 mA
* ---------------------------------------------------------------------------

.include cells/olibuf_core.spice

* ---------------------------------------------------------------------------
* Supplies, bias and READY-state enables
* ---------------------------------------------------------------------------

VAVDD  AVDD     0        DC {vdd} AC 0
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
* Input, load and test current
* ---------------------------------------------------------------------------

VIN    in_src   0        DC {vout} AC 0
RIN    in_src   IN       1k
ILOAD  OUT      0        1m
CLOAD  OUT      0        50p
ITEST  0        OUT      DC 0 AC 1

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT
op

* output impedance, to 1 GHz where the load capacitance dominates, so that
* the error model can continue it from there
ac dec 20 1k 1g
meas ac zout find vm(OUT) at=2meg
let zout_2mhz_ohm = zout
echo "zout_2mhz_ohm = $&zout_2mhz_ohm"
wrdata zout.dat v(OUT)

* supply rejection
alter @ITEST[acmag] = 0
alter @VAVDD[acmag] = 1
ac dec 20 1k 1g
let gain = vm(OUT)
meas ac g1meg find gain at=1meg
meas ac g10k find gain at=10k
let psrr_1mhz_db = -20 * log10(g1meg)
let psrr_10khz_db = -20 * log10(g10k)
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10khz_db = $&psrr_10khz_db"
wrdata psrr.dat v(OUT)
alter @VAVDD[acmag] = 0

* output noise from 10 Hz to 1 MHz, input source included
* the save list of the AC runs would leave the noise run with no data
delete all
alter @VIN[acmag] = 1
noise v(OUT) VIN dec 10 10 1meg
* the integrated noise is the current plot after the run
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
* the spectrum is the plot before the integrated one
setplot previous
wrdata noise.dat onoise_spectrum
.endc

.end
