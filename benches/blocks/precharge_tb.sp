* ---------------------------------------------------------------------------
* precharge_tb.sp  Input select switches: Ron, isolation, charge injection
* ---------------------------------------------------------------------------

.csparam vddc={vdd}

* ---------------------------------------------------------------------------
* Harness
* ---------------------------------------------------------------------------
* cinn stands for the OTA's input gates on INN. Control edges are 0.2 ns.
.param cinn=300f

Vdd    AVDD 0 {vdd}
Vhi    hi   0 {vdd}
Vlo    lo   0 0

* copies a and b: Ron of each path, INN held 1 mV above the level
Vlev   lev  0 0.9
Vxa    xa   lev 0
Voa    oa   lev 0
Via    inna lev 1m
XA     AVDD 0 xa oa inna hi lo lo hi hi lo olibuf_precharge
Vxb    xb   lev 0
Vob    ob   lev 0
Vib    innb lev 1m
XB     AVDD 0 xb ob innb lo hi hi lo hi lo olibuf_precharge

* copy c: both paths open, X driven, INN on cinn through 1 GOhm for DC
Vxc    xc   lev DC 0 AC 1
Voc    oc   lev DC 0
Rinc   innc lev 1g
Cinc   innc 0 {cinn}
XC     AVDD 0 xc oc innc lo hi lo hi hi lo olibuf_precharge

* copy d: both paths open, INN forced, for DC leakage. X and OUT sit 50 mV
* above INN, the way round that biases the switch wells towards INN.
Vxd    xd   innd 50m
Vod    od   innd 50m
Vid    innd 0 0.9
XD     AVDD 0 xd od innd lo hi lo hi hi lo olibuf_precharge

* copies for charge injection: the closed path opens at 10 ns, INN floats
Vpre   pre   0 PWL(0 {vdd} 10n {vdd} 10.2n 0)
Vpren  pre_n 0 PWL(0 0 10n 0 10.2n {vdd})
Vl1    l1 0 0.3
Vl2    l2 0 0.9
Vl3    l3 0 {vdd-0.3}
XJP1   AVDD 0 l1 l1 jp1 pre pre_n lo hi hi lo olibuf_precharge
Cjp1   jp1 0 {cinn}
XJP2   AVDD 0 l2 l2 jp2 pre pre_n lo hi hi lo olibuf_precharge
Cjp2   jp2 0 {cinn}
XJP3   AVDD 0 l3 l3 jp3 pre pre_n lo hi hi lo olibuf_precharge
Cjp3   jp3 0 {cinn}
XJC1   AVDD 0 l1 l1 jc1 lo hi pre pre_n hi lo olibuf_precharge
Cjc1   jc1 0 {cinn}
XJC2   AVDD 0 l2 l2 jc2 lo hi pre pre_n hi lo olibuf_precharge
Cjc2   jc2 0 {cinn}
XJC3   AVDD 0 l3 l3 jc3 lo hi pre pre_n hi lo olibuf_precharge
Cjc3   jc3 0 {cinn}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* On resistance from 0.3 V to AVDD-0.3 V
* ---------------------------------------------------------------------------
let vtop = vddc - 0.3
dc Vlev 0.3 $&vtop 0.01
let ron_pre = 1m / abs(i(Via))
let ron_cls = 1m / abs(i(Vib))
meas dc ron_pre_max_ohm max ron_pre
meas dc ron_cls_max_ohm max ron_cls
echo "ron_pre_max_ohm = $&ron_pre_max_ohm"
echo "ron_cls_max_ohm = $&ron_cls_max_ohm"
meas dc ron_pre_03 find ron_pre at=0.3
meas dc ron_pre_top find ron_pre at=$&vtop
meas dc ron_cls_03 find ron_cls at=0.3
meas dc ron_cls_top find ron_cls at=$&vtop
echo "ron_pre_low_ohm = $&ron_pre_03"
echo "ron_pre_high_ohm = $&ron_pre_top"
echo "ron_cls_low_ohm = $&ron_cls_03"
echo "ron_cls_high_ohm = $&ron_cls_top"

* ---------------------------------------------------------------------------
* Off isolation and leakage
* ---------------------------------------------------------------------------
op
let leak = abs(i(Vid)) * 1e9
echo "off_leak_na = $&leak"
ac lin 1 10meg 10meg
let iso = db(mag(v(innc)))
echo "off_iso_10mhz_db = $&iso"

* ---------------------------------------------------------------------------
* Charge injection
* ---------------------------------------------------------------------------
* INN minus the level 20 ns after the path opens, at 0.3 V, 0.9 V and
* AVDD-0.3 V.
tran 20p 30n
foreach k 1 2 3
  let injp = (v(jp{$k})[length(time)-1] - v(l{$k})[length(time)-1]) * 1e3
  let injc = (v(jc{$k})[length(time)-1] - v(l{$k})[length(time)-1]) * 1e3
  echo "inj_pre_{$k}_mv = $&injp"
  echo "inj_cls_{$k}_mv = $&injc"
end
.endc

.end
