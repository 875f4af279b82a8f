* ---------------------------------------------------------------------------
* stability_local.sp  Local loop gain at the gate of MPCS, 0 to 2 mA
* ---------------------------------------------------------------------------
* The global loop is held open at AC: the OTA's inverting input follows a
* buffered copy of OUT through 1 Ohm and is held by 1 uF (a 160 kHz pole, so
* the global loop gain left above the local crossover of 20 MHz is under
* 0.5 %), and OUT sees no load. The operating point is always found by
* ngspice's transient operating point, 20 time constants of the hold long,
* because the hysteresis of the detectors defeats gmin and source stepping
* at most levels and the failed attempts took most of the run (a 1 F hold
* stayed at 0 V there).
* The local loop is broken at the gate of MPCS by a series voltage
* and a shunt current injection, driven one at a time.

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
VEN    en_src   0        {dvdd}
VIN    in_src   0        {vout}
VOFF   off_src  0        0
IIB    vib      IBIAS    10u
RIN    in_src   IN       1k
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

* The operating point can settle on a zero-current bias state without a hint.
.nodeset v(IBIAS)=0.7

XL     AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE n p x y
+      s1 s1n s2 s2n s1 s1n s2 s2n olibuf_open
EOUT   copy     0        OUT      0  1
RHOLD  copy     n        1
CHOLD  n        0        1u
VZ     x        y        DC 0 AC 0
IZ     0        x        DC 0 AC 0
ILOAD  OUT      0        0
CLOAD  OUT      0        50p

.control
set num_threads=1
optran 0 0 0 100n 20u 0
set wr_singlescale
set wr_vecnames

foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILOAD dc = $&iload

  alter @VZ[acmag] = 1
  save x y
  ac dec 15 1k 1g
  let local_vx_re = real(v(x))
  let local_vx_im = imag(v(x))
  let local_vy_re = real(v(y))
  let local_vy_im = imag(v(y))
  wrdata stability_local_v_{$ma}ma.dat local_vx_re local_vx_im local_vy_re local_vy_im
  alter @VZ[acmag] = 0

  alter @IZ[acmag] = 1
  save VZ#branch
  ac dec 15 1k 1g
  let local_iy_re = real(i(VZ))
  let local_iy_im = imag(i(VZ))
  wrdata stability_local_i_{$ma}ma.dat local_iy_re local_iy_im
  alter @IZ[acmag] = 0
end
.endc

.end
