* ---------------------------------------------------------------------------
* ctl_tb.sp  Delay, edge and leakage of olibuf_ctl
* ---------------------------------------------------------------------------

.param rsource=1k cload=100f

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0

* ---------------------------------------------------------------------------
* Sequencer outputs at DVDD levels
* ---------------------------------------------------------------------------
VDRIVE drive 0 PULSE(0 {dvdd} 20n 0.5n 0.5n 40n 200n)
RENB drive in_enb {rsource}
RENA drive in_ena {rsource}
RPCH drive in_pch {rsource}
RCLS drive in_cls {rsource}

XDUT AVDD AVSS in_enb in_ena in_pch in_cls enb enb_n ena ena_n pch pch_n cls cls_n olibuf_ctl

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
CENB   enb   AVSS {cload}
CENBN  enb_n AVSS {cload}
CENA   ena   AVSS {cload}
CENAN  ena_n AVSS {cload}
CPCH   pch   AVSS {cload}
CPCHN  pch_n AVSS {cload}
CCLS   cls   AVSS {cload}
CCLSN  cls_n AVSS {cload}

.control
set num_threads=1
save AVDD drive in_enb in_ena in_pch in_cls enb enb_n ena ena_n pch pch_n cls cls_n vavdd#branch
tran 5p 100n

* Leakage with every input low (power-down) and high
meas tran leak_low  avg i(vavdd) from=5n  to=19n
meas tran leak_high avg i(vavdd) from=45n to=59n
let leak_low_na  = -leak_low*1e9
let leak_high_na = -leak_high*1e9
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"

* Delays from each input at DVDD/2 to each output at AVDD/2, edges 10 to 90 %
* ngspice has no two-argument max, so (a + b + |a - b|)/2 stands in for it.
let half_in  = 0.5*vecmax(v(drive))
let half_out = 0.5*vecmax(v(AVDD))
let low_out  = 0.2*half_out
let high_out = 1.8*half_out
let delay_max = 0
let edge_max  = 0
foreach ch enb ena pch cls
  meas tran rise_true  trig v(in_$ch) val=$&half_in rise=1 targ v($ch)   val=$&half_out rise=1
  meas tran fall_true  trig v(in_$ch) val=$&half_in fall=1 targ v($ch)   val=$&half_out fall=1
  meas tran fall_comp  trig v(in_$ch) val=$&half_in rise=1 targ v({$ch}_n) val=$&half_out fall=1
  meas tran rise_comp  trig v(in_$ch) val=$&half_in fall=1 targ v({$ch}_n) val=$&half_out rise=1
  meas tran edge_rise  trig v($ch) val=$&low_out  rise=1 targ v($ch) val=$&high_out rise=1
  meas tran edge_fall  trig v($ch) val=$&high_out fall=1 targ v($ch) val=$&low_out  fall=1
  meas tran edge_rise_comp trig v({$ch}_n) val=$&low_out  rise=1 targ v({$ch}_n) val=$&high_out rise=1
  meas tran edge_fall_comp trig v({$ch}_n) val=$&high_out fall=1 targ v({$ch}_n) val=$&low_out  fall=1
  let delay_true = 0.5e9*(rise_true + fall_true + abs(rise_true - fall_true))
  let delay_comp = 0.5e9*(rise_comp + fall_comp + abs(rise_comp - fall_comp))
  let edge_true  = 0.5e9*(edge_rise + edge_fall + abs(edge_rise - edge_fall))
  let edge_comp  = 0.5e9*(edge_rise_comp + edge_fall_comp + abs(edge_rise_comp - edge_fall_comp))
  echo "{$ch}_delay_ns = $&delay_true"
  echo "{$ch}_n_delay_ns = $&delay_comp"
  echo "{$ch}_edge_ns = $&edge_true"
  echo "{$ch}_n_edge_ns = $&edge_comp"
  let delay_max = 0.5*(delay_max + delay_true + abs(delay_max - delay_true))
  let delay_max = 0.5*(delay_max + delay_comp + abs(delay_max - delay_comp))
  let edge_max  = 0.5*(edge_max + edge_true + abs(edge_max - edge_true))
  let edge_max  = 0.5*(edge_max + edge_comp + abs(edge_max - edge_comp))
end
echo "delay_max_ns = $&delay_max"
echo "edge_max_ns = $&edge_max"
.endc

.end
