* ---------------------------------------------------------------------------
* handoff.sp  Detector thresholds against the followers' reach
* ---------------------------------------------------------------------------

.include benches/olibuf_open.inc

* ---------------------------------------------------------------------------
* Supplies, bias and READY-state enables
* ---------------------------------------------------------------------------

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
IBD    vib      ibd      10u

* The operating point can settle on a zero-current bias state without a hint.
.nodeset v(ibd)=0.7

VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

* ---------------------------------------------------------------------------
* Input ramps
* ---------------------------------------------------------------------------
* One run a load, at 0 and 2 mA, the loads that bound each reach. First
* both followers are held on while IN rises from 0.3 V to AVDD-0.3 V and
* falls back at 0.2 V/us, which gives each reach.
* Then the detectors take over and IN makes the same trip, at 20 mV/us from
* 0.5 V to 1.05 V, where every corner puts its thresholds, and at 0.1 V/us
* outside. The detectors run on a fraction of a microampere and lag a ramp
* by a few hundred nanoseconds: at 0.1 V/us each threshold would move by
* about 25 mV in the direction of travel, at 20 mV/us it moves by about
* 8 mV, and that shift is left in the figures. A slower ramp runs past the
* bench's 5 minutes at the corners where the buffer rings at no load.

.param vhigh = {vdd - 0.3}
.param ramp_held = 0.2e6 ramp_fast = 0.1e6 ramp_slow = 0.02e6
.param th1 = {0.5u + (vhigh - 0.3) / ramp_held}
.param th2 = {th1 + (vhigh - 0.3) / ramp_held}
.param tb0 = {th2 + 3u}
.param tb1 = {tb0 + 0.2 / ramp_fast}
.param tb2 = {tb1 + 0.55 / ramp_slow}
.param tb3 = {tb2 + (vhigh - 1.05) / ramp_fast}
.param tb4 = {tb3 + (vhigh - 1.05) / ramp_fast}
.param tb5 = {tb4 + 0.55 / ramp_slow}
.param tb6 = {tb5 + 0.2 / ramp_fast}
.param tend = {tb6 + 0.5u}
.csparam tstop = {tend}

VIN    in_src   0        PWL(0 0.3 0.5u 0.3 {th1} {vhigh} {th2} 0.3
+                            {tb0} 0.3 {tb1} 0.5 {tb2} 1.05 {tb3} {vhigh}
+                            {tb4} 1.05 {tb5} 0.5 {tb6} 0.3)
RIN    in_src   IN       1k

* ---------------------------------------------------------------------------
* Buffer with its hand-off control brought out
* ---------------------------------------------------------------------------
* While mode is high both followers are held on whatever IN does, so OUT
* clips at each follower's reach. mode falls 0.5 us after the held ramps
* and the detectors drive SW1 and SW2 as built.

XD     AVDD 0 IN OUT ibd EN_BIAS EN_AMP PRE CLOSE innd innd gd gd
+      s1 s1n s2 s2n d1 d1n d2 d2n olibuf_open
ILD    OUT      0        0
CLD    OUT      0        50p

.param tmode = {th2 + 0.5u}
VMODE  mode     0        PWL(0 1 {tmode} 1 {tmode + 10n} 0)
.model held sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model built sw vt=0.5 vh=0.1 ron=1e12 roff=1
SB1    s1       d1       mode  0  built
SB1N   s1n      d1n      mode  0  built
SB2    s2       d2       mode  0  built
SB2N   s2n      d2n      mode  0  built
SH1    s1       0        mode  0  held
SH1N   s1n      AVDD     mode  0  held
SH2    s2       0        mode  0  held
SH2N   s2n      AVDD     mode  0  held

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save IN OUT AVDD mode d1 d2 xd.gn xd.gp
save @m.xd.xota.xmp9.msky130_fd_pr__pfet_01v8[vdsat] @m.xd.xota.xmn8.msky130_fd_pr__nfet_01v8[vdsat]

* ---------------------------------------------------------------------------
* Held and built ramps at 0 and 2 mA
* ---------------------------------------------------------------------------
* The reach of MNSF ends where GN comes within the saturation voltage of its
* source XMP9 of AVDD, that of MPSF where GP comes within the saturation
* voltage of its sink XMN8 of AVSS.
foreach ma 0 2
  let iload = $ma * 1e-3
  alter ILD dc = $&iload
  tran 20n $&tstop
  let vsat_gn = @m.xd.xota.xmp9.msky130_fd_pr__pfet_01v8[vdsat]
  let vsat_gp = @m.xd.xota.xmn8.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata handoff_{$ma}ma.dat v(IN) v(AVDD) v(OUT) v(mode) v(d1) v(d2) v(xd.gn) v(xd.gp) vsat_gn vsat_gp
end
.endc

.end
