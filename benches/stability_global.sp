* ---------------------------------------------------------------------------
* stability_global.sp  Global loop gain and kick damping, 0 to 2 mA
* ---------------------------------------------------------------------------
* The global loop is broken at the OTA's inverting input with the local loop
* closed. A series voltage and a shunt current injection (the general
* feedback theorem) are driven one at a time. The 1 kOhm across the voltage
* injection carries no current while the source is shorted and sets no
* voltage while it drives, but it lets gmin stepping converge. The same copy
* takes a 0.1 pC kick into OUT at 0.2 us in a transient.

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
* Started from zero, the transient operating point at ff_cold, 0.3 V and no
* load settled with OUT 0.2 V above IN, the OTA at its low rail and MNSF
* off, so OUT and both sides of the break start at the level.
.nodeset v(IBIAS)=0.7 v(OUT)={vout} v(x)={vout} v(y)={vout}

XG     AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE x y g g
+      s1 s1n s2 s2n s1 s1n s2 s2n olibuf_open
VZ     x        y        DC 0 AC 0
RZ     x        y        1k
IZ     0        x        DC 0 AC 0
ILOAD  OUT      0        0
CLOAD  OUT      0        50p
IKICK  0        OUT      PWL(0 0 0.2u 0 0.20002u 1m 0.20008u 1m 0.2001u 0)

.control
set num_threads=1
* straight to the transient operating point: gmin and source stepping fail
* at most levels on the detectors' hysteresis and took two thirds of the run
optran 0 0 0 100n 10u 0
set wr_singlescale
set wr_vecnames

foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILOAD dc = $&iload

  alter @VZ[acmag] = 1
  save x y
  ac dec 15 1k 1g
  let global_vx_re = real(v(x))
  let global_vx_im = imag(v(x))
  let global_vy_re = real(v(y))
  let global_vy_im = imag(v(y))
  wrdata stability_global_v_{$ma}ma.dat global_vx_re global_vx_im global_vy_re global_vy_im
  alter @VZ[acmag] = 0

  alter @IZ[acmag] = 1
  save VZ#branch
  ac dec 15 1k 1g
  let global_iy_re = real(i(VZ))
  let global_iy_im = imag(i(VZ))
  wrdata stability_global_i_{$ma}ma.dat global_iy_re global_iy_im
  alter @IZ[acmag] = 0

  save OUT
  tran 1n 0.7u
  wrdata kick_{$ma}ma.dat v(OUT)
end
.endc

.end
