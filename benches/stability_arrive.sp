* ---------------------------------------------------------------------------
* stability_arrive.sp  IN arrives at its level from one end of the range
* ---------------------------------------------------------------------------
* The closed buffer at no load, with the breaks of stability_closed.sp in
* place and shorted, so that its nodes are those of that deck. IN starts at
* vstart, one end of the range, ramps to the level at 0.5 V/us from 1 us and
* stays there for 6 us. The detectors keep the state that this path leaves.
* Only the last microsecond is written, and stability.py makes the node
* voltages of its last point the nodesets of stability_closed.sp.

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
IIB    vib      IBIAS    10u
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

* The operating point can settle on a zero-current bias state without a hint.
.nodeset v(IBIAS)=0.7 v(OUT)={vstart}

.param tramp = {1.01u + abs(vout - vstart) / 0.5e6}
.csparam tramp = {tramp}
VIN    in_src   0        PWL(0 {vstart} 1u {vstart} {tramp} {vout})
RIN    in_src   IN       1k

XL     AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE x y gp gd
+      s1 s1n s2 s2n s1 s1n s2 s2n olibuf_open
VZ     x        y        DC 0
VG     gp       gd       DC 0
ILOAD  OUT      0        0
CLOAD  OUT      0        50p

.control
set num_threads=1
* at either end of the range the detectors have one state, which the
* transient operating point finds where gmin and source stepping fail
optran 0 0 0 100n 10u 0
let tstop = tramp + 6u
let tlast = tstop - 1u
tran 10n $&tstop $&tlast
set filetype=ascii
write arrive.raw
.endc

.end
