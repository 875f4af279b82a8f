* ---------------------------------------------------------------------------
* stability_closed.sp  Each loop broken with every other loop closed
* ---------------------------------------------------------------------------
* Two breaks of the closed buffer, 0 to 2 mA: the gate of MPCS (G), where
* the local loops close, with the global loop closed; and the OTA's
* inverting input, where the global loop closes, with the local loops
* closed. A series voltage and a shunt current injection (the general
* feedback theorem) are driven one at a time at each break.
* The operating point starts from the node voltages that stability_arrive.sp
* left (nodeset.inc), so that the detectors hold the state that IN's path
* from one end of the range leaves. The state of the switch lines at each
* load is written out, for benches/measure.py to compare with the arrival.

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
IIB    vib      IBIAS    10u
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

.include nodeset.inc

VIN    in_src   0        {vout}
RIN    in_src   IN       1k

XL     AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE x y gp gd
+      s1 s1n s2 s2n s1 s1n s2 s2n olibuf_open
VZ     x        y        DC 0 AC 0
IZ     0        x        DC 0 AC 0
VG     gp       gd       DC 0 AC 0
IG     0        gp       DC 0 AC 0
ILOAD  OUT      0        0
CLOAD  OUT      0        50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILOAD dc = $&iload
  save AVDD OUT IN s1 s2
  op
  wrdata closed_op_{$ma}ma.dat v(OUT) v(IN) v(s1) v(s2)

  alter @VG[acmag] = 1
  save gp gd
  ac dec 15 1k 1g
  let gate_vx_re = real(v(gp))
  let gate_vx_im = imag(v(gp))
  let gate_vy_re = real(v(gd))
  let gate_vy_im = imag(v(gd))
  wrdata closed_gate_v_{$ma}ma.dat gate_vx_re gate_vx_im gate_vy_re gate_vy_im
  alter @VG[acmag] = 0

  alter @IG[acmag] = 1
  save VG#branch
  ac dec 15 1k 1g
  let gate_iy_re = real(i(VG))
  let gate_iy_im = imag(i(VG))
  wrdata closed_gate_i_{$ma}ma.dat gate_iy_re gate_iy_im
  alter @IG[acmag] = 0

  alter @VZ[acmag] = 1
  save x y
  ac dec 15 1k 1g
  let global_vx_re = real(v(x))
  let global_vx_im = imag(v(x))
  let global_vy_re = real(v(y))
  let global_vy_im = imag(v(y))
  wrdata closed_global_v_{$ma}ma.dat global_vx_re global_vx_im global_vy_re global_vy_im
  alter @VZ[acmag] = 0

  alter @IZ[acmag] = 1
  save VZ#branch
  ac dec 15 1k 1g
  let global_iy_re = real(i(VZ))
  let global_iy_im = imag(i(VZ))
  wrdata closed_global_i_{$ma}ma.dat global_iy_re global_iy_im
  alter @IZ[acmag] = 0
end
.endc

.end
