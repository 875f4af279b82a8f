* ---------------------------------------------------------------------------
* r2rdet_tb.sp  Hand-off detectors: thresholds, replica levels, current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and enables
* ---------------------------------------------------------------------------
* The detectors take their feeds from the bias cell as in the core. Each
* cell has its own AVDD source, so that the detector's own current can be
* read, and the 10 uA comes from a supply of its own. VMDP and VMDN read
* the feeds.
VAVDD  AVDD     0        {vdd}
VBIAS  avddb    0        {vdd}
VIB    vib      0        {vdd}
IIB    vib      IBIAS    10u
.nodeset v(IBIAS)=0.7

VENB   enb      0        {vdd}
VENBN  enb_n    0        0
VENA   ena      0        {vdd}
VENAN  ena_n    0        0

XB     avddb 0 IBIAS enb enb_n ena ena_n iotap iotan iosp iosn fdp fdn
+      olibuf_bias
VMDP   idetp    fdp      0
VMDN   fdn      idetn    0

* ---------------------------------------------------------------------------
* Detectors under test
* ---------------------------------------------------------------------------
* IN rests at 0.3 V, rises to AVDD-0.3 V and falls back at 20 mV/us, the
* rate of the whole-buffer hand-off bench, so that the detector and interlock
* lags seen there are in these figures too. Each output drives 30 fF, the
* switch gates in the output stage and their wire.
.param vhigh = {vdd - 0.3}
.param tup = {10u + (vhigh - 0.3) / 0.02e6}
.param tdown = {tup + 10u}
.param tend = {tdown + (vhigh - 0.3) / 0.02e6}
.csparam vddc = {vdd}
.csparam tstop = {tend}
.csparam tturn = {tdown}
VIN    in_src   0        PWL(0 0.3 10u 0.3 {tup} {vhigh} {tdown} {vhigh} {tend} 0.3)
RIN    in_src   IN       1k
CIN    IN       0        20f

XD     AVDD 0 IN sw1 sw1_n sw2 sw2_n idetp idetn enb enb_n olibuf_r2rdet
C1     sw1      0        30f
C1N    sw1_n    0        30f
C2     sw2      0        30f
C2N    sw2_n    0        30f

* ---------------------------------------------------------------------------
* Power-down copy
* ---------------------------------------------------------------------------
* Enables low, IN at mid-range, feeds released as in the core.
VAVDDP avddp    0        {vdd}
VPDL   pdl      0        0
VPDH   pdh      0        {vdd}
VINP   inp      0        {vdd / 2}
XP     avddp 0 inp s1p s1np s2p s2np idp idn pdl pdh olibuf_r2rdet

.control
set num_threads=1
save IN sw1 sw2 sw1_n sw2_n s1p s2p s1np s2np xd.ql xd.qh xd.qls xd.hn idetp idetn
+ xd.el xd.eh i(VAVDD) i(VAVDDP) i(VMDP) i(VMDN)
tran 20n $&tstop

* ---------------------------------------------------------------------------
* Thresholds
* ---------------------------------------------------------------------------
* sw2 falls at TL_r (IN rising) and rises at TL_f (IN falling). sw1 rises at
* TH_r and falls at TH_f. Each figure is printed only when its edge was
* found, so that a missing edge leaves the figure out.
let half = vddc / 2
let sw1d = v(sw1) - half
let sw2d = v(sw2) - half
let tl_r = -1
let tl_f = -1
let th_r = -1
let th_f = -1
meas tran tl_r find v(IN) when sw2d=0 fall=1 from=10u
meas tran th_r find v(IN) when sw1d=0 rise=1 from=10u
meas tran th_f find v(IN) when sw1d=0 fall=1 from=$&tturn
meas tran tl_f find v(IN) when sw2d=0 rise=1 from=$&tturn
if tl_r > 0
  echo "tl_r = $&tl_r"
end
if tl_f > 0
  echo "tl_f = $&tl_f"
end
if th_r > 0
  echo "th_r = $&th_r"
end
if th_f > 0
  echo "th_f = $&th_f"
end

* both detectors before the interlock, which delays SW2 behind a falling
* SW1 and SW1 behind a falling SW2
let eld = v(xd.el) - half
let tl_r_raw = -1
let tl_f_raw = -1
meas tran tl_r_raw find v(IN) when eld=0 fall=1 from=10u
meas tran tl_f_raw find v(IN) when eld=0 rise=1 from=$&tturn
if tl_r_raw > 0
  echo "tl_r_raw = $&tl_r_raw"
end
if tl_f_raw > 0
  echo "tl_f_raw = $&tl_f_raw"
end
let ehd = v(xd.eh) - half
let th_r_raw = -1
let th_f_raw = -1
meas tran th_r_raw find v(IN) when ehd=0 fall=1 from=10u
meas tran th_f_raw find v(IN) when ehd=0 rise=1 from=$&tturn
if th_r_raw > 0
  echo "th_r_raw = $&th_r_raw"
end
if th_f_raw > 0
  echo "th_f_raw = $&th_f_raw"
end

* ---------------------------------------------------------------------------
* Replica levels and feeds
* ---------------------------------------------------------------------------
* QL and QH are the replica reaches of MPSF and MNSF. vsg_rep and vgs_rep
* are the replicas' own Vsg and Vgs, head_p and head_n the drops that stand
* for the gate drivers' saturation voltages.
let vsg = v(xd.qls)
let vgs = v(xd.hn) - v(xd.qh)
let hdp = v(xd.ql) - v(xd.qls)
let hdn = vddc - v(xd.hn)
meas tran ql avg v(xd.ql) from=2u to=9u
meas tran qh avg v(xd.qh) from=2u to=9u
meas tran vsg_rep avg vsg from=2u to=9u
meas tran vgs_rep avg vgs from=2u to=9u
meas tran head_p avg hdp from=2u to=9u
meas tran head_n avg hdn from=2u to=9u
echo "ql = $&ql"
echo "qh = $&qh"
echo "vsg_rep = $&vsg_rep"
echo "vgs_rep = $&vgs_rep"
echo "head_p = $&head_p"
echo "head_n = $&head_n"

* ---------------------------------------------------------------------------
* Current and power-down
* ---------------------------------------------------------------------------
* The detector's AVDD pin, IN low and IN high, and the power-down copy. The
* feeds (5 uA each) flow from the bias cell's supply and are not in these.
let idet = -i(VAVDD) * 1e6
let ipd = -i(VAVDDP) * 1e6
meas tran iavdd_low_ua avg idet from=2u to=9u
let thigh0 = tturn - 8u
let thigh1 = tturn - 1u
meas tran iavdd_high_ua avg idet from=$&thigh0 to=$&thigh1
meas tran ipd_ua avg ipd from=2u to=9u
let fdp = i(VMDP) * 1e6
let fdn = i(VMDN) * 1e6
meas tran idetp_ua avg fdp from=2u to=9u
meas tran idetn_ua avg fdn from=2u to=9u
meas tran pd_sw1_v max v(s1p) from=2u to=9u
meas tran pd_sw2_v max v(s2p) from=2u to=9u
echo "iavdd_low_ua = $&iavdd_low_ua"
echo "iavdd_high_ua = $&iavdd_high_ua"
echo "ipd_ua = $&ipd_ua"
echo "idetp_ua = $&idetp_ua"
echo "idetn_ua = $&idetn_ua"
echo "pd_sw1_v = $&pd_sw1_v"
echo "pd_sw2_v = $&pd_sw2_v"
.endc

.end
