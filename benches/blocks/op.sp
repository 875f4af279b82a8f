* ---------------------------------------------------------------------------
* op.sp  Operating point of the closed buffer at 0, 1 and 2 mA
* ---------------------------------------------------------------------------

.include cells/olibuf_core.spice

VAVDD  AVDD     0        {vdd}
VIB    vib      0        {vdd}
IIB    vib      IBIAS    10u
.nodeset v(IBIAS)=0.7

VEN    en_src   0        {dvdd}
VOFF   off_src  0        0
RENB   en_src   EN_BIAS  1k
RENA   en_src   EN_AMP   1k
RCLS   en_src   CLOSE    1k
RPRE   off_src  PRE      1k

VIN    in_src   0        {vout}
RIN    in_src   IN       1k
ILOAD  OUT      0        0
CLOAD  OUT      0        50p

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE olibuf_core

.control
set num_threads=1
* straight to a transient operating point, as in the stability decks
optran 0 0 0 100n 20u 0
foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILOAD dc = $&iload
  op
  let x_out_mv  = (v(xdut.X) - v(OUT)) * 1e3
  let gn_v      = v(xdut.GN)
  let gp_v      = v(xdut.GP)
  let g_v       = v(xdut.G)
  let fn_v      = v(xdut.xout.FN)
  let fp_v      = v(xdut.xout.FP)
  let sw1_v     = v(xdut.sw1)
  let sw2_v     = v(xdut.sw2)
  let iavdd_ua  = -i(VAVDD) * 1e6
  let mnsf_ua   = @m.xdut.xout.xmnsf.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let mpsf_ua   = @m.xdut.xout.xmpsf.msky130_fd_pr__pfet_01v8[id] * 1e6
  let mpcs_ua   = @m.xdut.xpass.xmpcs.msky130_fd_pr__pfet_01v8[id] * 1e6
  let mpcs_gm_ms = @m.xdut.xpass.xmpcs.msky130_fd_pr__pfet_01v8[gm] * 1e3
  let mp1_ua    = @m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8[id] * 1e6
  let mn1_ua    = @m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
  echo "x_out_{$ma}ma_mv = $&x_out_mv"
  echo "gn_{$ma}ma_v = $&gn_v"
  echo "gp_{$ma}ma_v = $&gp_v"
  echo "g_{$ma}ma_v = $&g_v"
  echo "fn_{$ma}ma_v = $&fn_v"
  echo "fp_{$ma}ma_v = $&fp_v"
  echo "sw1_{$ma}ma_v = $&sw1_v"
  echo "sw2_{$ma}ma_v = $&sw2_v"
  echo "iavdd_{$ma}ma_ua = $&iavdd_ua"
  echo "mnsf_{$ma}ma_ua = $&mnsf_ua"
  echo "mpsf_{$ma}ma_ua = $&mpsf_ua"
  echo "mpcs_{$ma}ma_ua = $&mpcs_ua"
  echo "mpcs_gm_{$ma}ma_ms = $&mpcs_gm_ms"
  echo "mp1_{$ma}ma_ua = $&mp1_ua"
  echo "mn1_{$ma}ma_ua = $&mn1_ua"
end
.endc
.end
