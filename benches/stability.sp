* ---------------------------------------------------------------------------
* stability.sp  Global and local loop gain and kick damping, 0 to 2 mA
* ---------------------------------------------------------------------------

.include benches/olibuf_open.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* Each copy below has its own IN, enable and bias feeds from these ideal
* sources, so that the injection in one copy cannot reach another through a
* shared node.

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
VIN    in_src   0        {vout}

* The operating point can settle on a zero-current bias state without a hint.
.nodeset v(ibgv)=0.7 v(ibgi)=0.7 v(iblv)=0.7 v(ibli)=0.7 v(ibk)=0.7

* ---------------------------------------------------------------------------
* Copies
* ---------------------------------------------------------------------------
* Each loop is broken where the rest of the circuit is stable. The local loop
* is broken at the gate of MPCS with the global loop held open at AC: the
* OTA's inverting input follows OUT through 1 MOhm and is held by 1 F. The
* global loop is broken at the OTA's inverting input with the local loop
* closed, which is stable where the local reading has a positive margin.
* Each break has a series voltage and a shunt current injection (the general
* feedback theorem), driven in two AC runs. The global copy, closed at DC,
* also takes a 0.1 pC kick into OUT at 0.2 us in a transient.

* global loop and kick
IBG    vib      ibg      10u
RING   in_src   ing      1k
RENBG  en_src   enbg     1k
RENAG  en_src   enag     1k
RCLSG  en_src   clsg     1k
RPREG  off_src  preg     1k
XG     AVDD 0 ing OUTG ibg enbg enag preg clsg xg yg gg gg
+      s1g s1ng s2g s2ng s1g s1ng s2g s2ng olibuf_open
VZG    xg       yg       DC 0 AC 0
IZG    0        xg       DC 0 AC 0
ILG    OUTG     0        0
CLG    OUTG     0        50p
IKICK  0        OUTG     PWL(0 0 0.2u 0 0.20002u 1m 0.20008u 1m 0.2001u 0)

* local loop at the gate of MPCS
IBL    vib      ibl      10u
RINL   in_src   inl      1k
RENBL  en_src   enbl     1k
RENAL  en_src   enal     1k
RCLSL  en_src   clsl     1k
RPREL  off_src  prel     1k
XL     AVDD 0 inl OUTL ibl enbl enal prel clsl nl pl xl yl
+      s1l s1nl s2l s2nl s1l s1nl s2l s2nl olibuf_open
RSL    OUTL     nl       1e6
CSL    nl       0        1
VZL    xl       yl       DC 0 AC 0
IZL    0        xl       DC 0 AC 0
ILL    OUTL     0        0
CLL    OUTL     0        50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILG dc = $&iload
  alter ILL dc = $&iload

  * voltage injection
  alter @VZG[acmag] = 1
  alter @VZL[acmag] = 1
  alter @IZG[acmag] = 0
  alter @IZL[acmag] = 0
  save xg yg xl yl
  ac dec 15 1k 1g
  let global_vx_re = real(v(xg))
  let global_vx_im = imag(v(xg))
  let global_vy_re = real(v(yg))
  let global_vy_im = imag(v(yg))
  let local_vx_re = real(v(xl))
  let local_vx_im = imag(v(xl))
  let local_vy_re = real(v(yl))
  let local_vy_im = imag(v(yl))
  wrdata stability_v_{$ma}ma.dat global_vx_re global_vx_im global_vy_re global_vy_im local_vx_re local_vx_im local_vy_re local_vy_im

  * current injection
  alter @VZG[acmag] = 0
  alter @VZL[acmag] = 0
  alter @IZG[acmag] = 1
  alter @IZL[acmag] = 1
  save VZG#branch VZL#branch
  ac dec 15 1k 1g
  let global_iy_re = real(i(VZG))
  let global_iy_im = imag(i(VZG))
  let local_iy_re = real(i(VZL))
  let local_iy_im = imag(i(VZL))
  wrdata stability_i_{$ma}ma.dat global_iy_re global_iy_im local_iy_re local_iy_im

  save OUTG
  tran 1n 0.7u
  wrdata kick_{$ma}ma.dat v(OUTG)
end
.endc

.end
