* ---------------------------------------------------------------------------
* loops.sp  Stage admittance, local and global loop gains, Zout and PSRR
* ---------------------------------------------------------------------------

.include benches/olibuf_open.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
VIN    in_src   0        {vout}

.nodeset v(iby)=0.7 v(ibl)=0.7 v(ibm)=0.7 v(ibg)=0.7 v(ibh)=0.7 v(ibz)=0.7 v(ibs)=0.7 v(iba)=0.7

* ---------------------------------------------------------------------------
* Copies
* ---------------------------------------------------------------------------
* y: global loop held open at AC (inn_ota fed from a buffered copy of OUT
*    through 1 kOhm, held by 1 F), AC
*    current into OUT with no load capacitor: the stage admittance
* l, m: global loop open, local loop broken at the gate of MPCS, voltage and
*    current injection
* g, h: global loop broken at the OTA's inverting input, voltage and current
*    injection, local loop closed
* z: closed buffer, AC current into OUT: Zout
* s: closed buffer on its own AVDD: supply rejection
* a: global loop open, AC on IN: the OTA's gain to X and the stage's from X
*    to OUT

IBY    vib      iby      10u
RINY   in_src   iny      1k
RENBY  en_src   enby     1k
RENAY  en_src   enay     1k
RCLSY  en_src   clsy     1k
RPREY  off_src  prey     1k
XY     AVDD 0 iny OUTY iby enby enay prey clsy inny inpy gy gy
+      s1y s1ny s2y s2ny s1y s1ny s2y s2ny olibuf_open
ESY   souty  0        OUTY  0  1
RSY    souty  inny     1k
CSY    inny     0        1
ILY    OUTY     0        0
IACY   0        OUTY     DC 0 AC 1

IBL    vib      ibl      10u
RINL   in_src   inl      1k
RENBL  en_src   enbl     1k
RENAL  en_src   enal     1k
RCLSL  en_src   clsl     1k
RPREL  off_src  prel     1k
XL     AVDD 0 inl OUTL ibl enbl enal prel clsl innl inpl xl yl
+      s1l s1nl s2l s2nl s1l s1nl s2l s2nl olibuf_open
ESL   soutl  0        OUTL  0  1
RSL    soutl  innl     1k
CSL    innl     0        1
VZL    xl       yl       DC 0 AC 1
ILL    OUTL     0        0
CLL    OUTL     0        50p

IBM    vib      ibm      10u
RINM   in_src   inm      1k
RENBM  en_src   enbm     1k
RENAM  en_src   enam     1k
RCLSM  en_src   clsm     1k
RPREM  off_src  prem     1k
XM     AVDD 0 inm OUTM ibm enbm enam prem clsm innm inpm xm ym
+      s1m s1nm s2m s2nm s1m s1nm s2m s2nm olibuf_open
ESM   soutm  0        OUTM  0  1
RSM    soutm  innm     1k
CSM    innm     0        1
VZM    xm       ym       DC 0 AC 0
IZM    0        xm       DC 0 AC 1
ILM    OUTM     0        0
CLM    OUTM     0        50p

IBG    vib      ibg      10u
RING   in_src   ing      1k
RENBG  en_src   enbg     1k
RENAG  en_src   enag     1k
RCLSG  en_src   clsg     1k
RPREG  off_src  preg     1k
XG     AVDD 0 ing OUTG ibg enbg enag preg clsg xg yg gg gg
+      s1g s1ng s2g s2ng s1g s1ng s2g s2ng olibuf_open
VZG    xg       yg       DC 0 AC 1
ILG    OUTG     0        0
CLG    OUTG     0        50p

IBH    vib      ibh      10u
RINH   in_src   inh      1k
RENBH  en_src   enbh     1k
RENAH  en_src   enah     1k
RCLSH  en_src   clsh     1k
RPREH  off_src  preh     1k
XH     AVDD 0 inh OUTH ibh enbh enah preh clsh xh yh gh gh
+      s1h s1nh s2h s2nh s1h s1nh s2h s2nh olibuf_open
VZH    xh       yh       DC 0 AC 0
IZH    0        xh       DC 0 AC 1
ILH    OUTH     0        0
CLH    OUTH     0        50p

IBZ    vib      ibz      10u
RINZ   in_src   inz      1k
RENBZ  en_src   enbz     1k
RENAZ  en_src   enaz     1k
RCLSZ  en_src   clsz     1k
RPREZ  off_src  prez     1k
XZ     AVDD 0 inz OUTZ ibz enbz enaz prez clsz innz innz gz gz
+      s1z s1nz s2z s2nz s1z s1nz s2z s2nz olibuf_open
ILZ    OUTZ     0        0
CLZ    OUTZ     0        50p
IACZ   0        OUTZ     DC 0 AC 1

VDDS   AVDDS    0        DC {vdd} AC 1
VIBS   vibs     0        {vdd}
IBS    vibs     ibs      10u
RINS   in_src   ins      1k
RENBS  en_src   enbs     1k
RENAS  en_src   enas     1k
RCLSS  en_src   clss     1k
RPRES  off_src  pres     1k
XS     AVDDS 0 ins OUTS ibs enbs enas pres clss inns inns gs gs
+      s1s s1ns s2s s2ns s1s s1ns s2s s2ns olibuf_open
ILS    OUTS     0        0
CLS    OUTS     0        50p

VINA   ina_src  0        DC {vout} AC 1
IBA    vib      iba      10u
RINA   ina_src  ina      1k
RENBA  en_src   enba     1k
RENAA  en_src   enaa     1k
RCLSA  en_src   clsa     1k
RPREA  off_src  prea     1k
XA     AVDD 0 ina OUTA iba enba enaa prea clsa inna inpa ga ga
+      s1a s1na s2a s2na s1a s1na s2a s2na olibuf_open
ESA   souta  0        OUTA  0  1
RSA    souta  inna     1k
CSA    inna     0        1
ILA    OUTA     0        0
CLA    OUTA     0        50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUTY xl yl VZM#branch xg yg VZH#branch OUTZ OUTS OUTA xa.x

foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILY dc = $&iload
  alter ILL dc = $&iload
  alter ILM dc = $&iload
  alter ILG dc = $&iload
  alter ILH dc = $&iload
  alter ILZ dc = $&iload
  alter ILS dc = $&iload
  alter ILA dc = $&iload
  ac dec 20 10k 1g
  let y_re = real(1 / v(OUTY))
  let y_im = imag(1 / v(OUTY))
  let local_vx_re = real(v(xl))
  let local_vx_im = imag(v(xl))
  let local_vy_re = real(v(yl))
  let local_vy_im = imag(v(yl))
  let local_iy_re = real(i(VZM))
  let local_iy_im = imag(i(VZM))
  let global_vx_re = real(v(xg))
  let global_vx_im = imag(v(xg))
  let global_vy_re = real(v(yg))
  let global_vy_im = imag(v(yg))
  let global_iy_re = real(i(VZH))
  let global_iy_im = imag(i(VZH))
  let zout_re = real(v(OUTZ))
  let zout_im = imag(v(OUTZ))
  let supply_re = real(v(OUTS))
  let supply_im = imag(v(OUTS))
  let ota_re = real(v(xa.x))
  let ota_im = imag(v(xa.x))
  let stage_re = real(v(OUTA) / v(xa.x))
  let stage_im = imag(v(OUTA) / v(xa.x))
  wrdata loops_{$ma}ma.dat y_re y_im local_vx_re local_vx_im local_vy_re local_vy_im local_iy_re local_iy_im global_vx_re global_vx_im global_vy_re global_vy_im global_iy_re global_iy_im zout_re zout_im supply_re supply_im ota_re ota_im stage_re stage_im
end
.endc

.end
