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
foreach ma 0 1 2
  let iload = $ma * 1e-3
  alter ILOAD dc = $&iload
  op
  echo "load $ma mA"
  print v(OUT) v(xdut.GN) v(xdut.X) v(xdut.GP) v(xdut.G) v(xdut.xout.FN) v(xdut.xout.FP) v(xdut.sw1) v(xdut.sw2) -i(VAVDD)
  print @m.xdut.xout.xmnsf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xout.xmnsf.msky130_fd_pr__nfet_01v8_lvt[gm]
  print @m.xdut.xout.xmpsf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmpsf.msky130_fd_pr__pfet_01v8[gm]
  print @m.xdut.xpass.xmpcs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpass.xmpcs.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xpass.xmpcs.msky130_fd_pr__pfet_01v8[cgg]
  print @m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmpg.msky130_fd_pr__pfet_01v8[id]
end
.endc
.end
