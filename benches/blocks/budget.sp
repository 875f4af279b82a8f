* ---------------------------------------------------------------------------
* budget.sp  Quiescent AVDD current block by block
* ---------------------------------------------------------------------------

.include benches/olibuf_budget.inc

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
CLOAD  OUT      0        50p

* one source a block, all from AVDD
VCTL   AVDD     a_ctl    0
VBIAS  AVDD     a_bias   0
VOTA   AVDD     a_ota    0
VOUT   AVDD     a_out    0
VPASS  AVDD     a_pass   0
VDET   AVDD     a_det    0
VPRE   AVDD     a_pre    0

XDUT   AVDD 0 IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE
+      a_ctl a_bias a_ota a_out a_pass a_det a_pre olibuf_budget

.control
set num_threads=1
save VCTL#branch VBIAS#branch VOTA#branch VOUT#branch VPASS#branch VDET#branch VPRE#branch VAVDD#branch
tran 2n 3u
foreach block ctl bias ota out pass det pre
  let current = i(V{$block})
  meas tran block_a avg current from=2u to=3u
  let block_ua = block_a * 1e6
  echo "iq_{$block}_ua = $&block_ua"
end
let total = -i(VAVDD)
meas tran iq avg total from=2u to=3u
let iq_ua = iq * 1e6
echo "iq_ua = $&iq_ua"
.endc

.end
