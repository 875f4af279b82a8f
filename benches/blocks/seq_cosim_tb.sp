* ---------------------------------------------------------------------------
* seq_cosim_tb.sp  Co-simulated sequencer driving olibuf_ctl
* ---------------------------------------------------------------------------

.include benches/seq_cosim.inc

.param period=41.6667n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0

* ---------------------------------------------------------------------------
* PD and CLK
* ---------------------------------------------------------------------------
* PD falls at 100 ns for a full wake-up, is high from 2.20 us to 2.40 us
* (during READY) and from 3.62 us to 3.82 us (during PRE), then stays low for a
* third wake-up. Each PD rise lies about half a cycle away from a clock edge.
* The logic runs in one analysis only, since Icarus cannot be started again
* in the same ngspice process.
VPD pd_src 0 PWL(0 {dvdd} 100n {dvdd} 100.5n 0 2200n 0 2200.5n {dvdd} 2400n {dvdd} 2400.5n 0
+ 3620n 0 3620.5n {dvdd} 3820n {dvdd} 3820.5n 0)
RPD pd_src pd_in 1k
CPD pd_in 0 10f

VCLK clk_src 0 PULSE(0 {dvdd} 10n 0.5n 0.5n {0.5*period-0.5n} {period})
RCLK clk_src clk_in 1k
CCLK clk_in 0 10f

* ---------------------------------------------------------------------------
* Level buffers and loads
* ---------------------------------------------------------------------------
XCTL AVDD AVSS EN_BIAS EN_AMP PRE CLOSE enb enb_n ena ena_n pch pch_n cls cls_n olibuf_ctl

CENB   enb   AVSS 100f
CENBN  enb_n AVSS 100f
CENA   ena   AVSS 100f
CENAN  ena_n AVSS 100f
CPCH   pch   AVSS 100f
CPCHN  pch_n AVSS 100f
CCLS   cls   AVSS 100f
CCLSN  cls_n AVSS 100f

.control
set num_threads=1
save AVDD pd_in EN_BIAS EN_AMP PRE CLOSE READY enb ena pch cls
tran 0.1n 6.2u

let logic  = 0.5*vecmax(v(pd_in))
let analog = 0.5*vecmax(v(AVDD))
let cycle  = 41.6667e-9
let seq_high_v = vecmax(v(READY))
echo "seq_high_v = $&seq_high_v"

* ---------------------------------------------------------------------------
* First wake-up
* ---------------------------------------------------------------------------
meas tran pd_fall1  when v(pd_in)=$&logic  fall=1
meas tran enb_rise1 when v(enb)=$&analog   rise=1
meas tran ena_rise1 when v(ena)=$&analog   rise=1
meas tran pch_rise1 when v(pch)=$&analog   rise=1
meas tran pch_fall1 when v(pch)=$&analog   fall=1
meas tran cls_rise1 when v(cls)=$&analog   rise=1
meas tran rdy_rise1 when v(READY)=$&logic  rise=1

let enb_us       = enb_rise1*1e6
let ena_us       = ena_rise1*1e6
let pre_us       = pch_rise1*1e6
let cls_us       = cls_rise1*1e6
let ready_us     = rdy_rise1*1e6
let ready_cycles = (rdy_rise1 - pd_fall1)/cycle
let break_ns     = (cls_rise1 - pch_fall1)*1e9
let both_on      = (v(pch) gt analog) and (v(cls) gt analog)
let overlap      = vecmax(both_on)
echo "enb_us = $&enb_us"
echo "ena_us = $&ena_us"
echo "pre_us = $&pre_us"
echo "cls_us = $&cls_us"
echo "ready_us = $&ready_us"
echo "ready_cycles = $&ready_cycles"
echo "break_ns = $&break_ns"
echo "overlap = $&overlap"

* ---------------------------------------------------------------------------
* PD during READY
* ---------------------------------------------------------------------------
meas tran pd_rise1  when v(pd_in)=$&logic   rise=1
meas tran bias_off1 when v(EN_BIAS)=$&logic fall=1
meas tran amp_off1  when v(EN_AMP)=$&logic  fall=1
meas tran cls_off1  when v(CLOSE)=$&logic   fall=1
meas tran rdy_off1  when v(READY)=$&logic   fall=1
meas tran enb_off1  when v(enb)=$&analog    fall=1
meas tran ena_off1  when v(ena)=$&analog    fall=1
meas tran clsa_off1 when v(cls)=$&analog    fall=1

let clear = vector(7)
let clear[0] = bias_off1 - pd_rise1
let clear[1] = amp_off1 - pd_rise1
let clear[2] = cls_off1 - pd_rise1
let clear[3] = rdy_off1 - pd_rise1
let clear[4] = enb_off1 - pd_rise1
let clear[5] = ena_off1 - pd_rise1
let clear[6] = clsa_off1 - pd_rise1
let clear_ready_ns = vecmax(clear)*1e9
echo "clear_ready_ns = $&clear_ready_ns"

* ---------------------------------------------------------------------------
* PD during PRE
* ---------------------------------------------------------------------------
meas tran pd_fall2  when v(pd_in)=$&logic   fall=2
meas tran enb_rise2 when v(enb)=$&analog    rise=2
meas tran pch_rise2 when v(pch)=$&analog    rise=2
meas tran pd_rise2  when v(pd_in)=$&logic   rise=2
meas tran bias_off2 when v(EN_BIAS)=$&logic fall=2
meas tran amp_off2  when v(EN_AMP)=$&logic  fall=2
meas tran pre_off2  when v(PRE)=$&logic     fall=2
meas tran enb_off2  when v(enb)=$&analog    fall=2
meas tran ena_off2  when v(ena)=$&analog    fall=2
meas tran pch_off2  when v(pch)=$&analog    fall=2

let clear = vector(6)
let clear[0] = bias_off2 - pd_rise2
let clear[1] = amp_off2 - pd_rise2
let clear[2] = pre_off2 - pd_rise2
let clear[3] = enb_off2 - pd_rise2
let clear[4] = ena_off2 - pd_rise2
let clear[5] = pch_off2 - pd_rise2
let clear_pre_ns = vecmax(clear)*1e9
let pre_cycles   = (pch_rise2 - pd_fall2)/cycle
echo "pre_cycles = $&pre_cycles"
echo "clear_pre_ns = $&clear_pre_ns"

* Every output while PD is high
meas tran bias_high max v(EN_BIAS) from=2.202u to=2.4u
meas tran amp_high  max v(EN_AMP)  from=2.202u to=2.4u
meas tran pre_high  max v(PRE)     from=2.202u to=2.4u
meas tran cls_high  max v(CLOSE)   from=2.202u to=2.4u
meas tran rdy_high  max v(READY)   from=2.202u to=2.4u
meas tran bias_pre  max v(EN_BIAS) from=3.622u to=3.82u
meas tran amp_pre   max v(EN_AMP)  from=3.622u to=3.82u
meas tran pre_pre   max v(PRE)     from=3.622u to=3.82u
meas tran cls_pre   max v(CLOSE)   from=3.622u to=3.82u
meas tran rdy_pre   max v(READY)   from=3.622u to=3.82u
let held = vector(10)
let held[0] = bias_high
let held[1] = amp_high
let held[2] = pre_high
let held[3] = cls_high
let held[4] = rdy_high
let held[5] = bias_pre
let held[6] = amp_pre
let held[7] = pre_pre
let held[8] = cls_pre
let held[9] = rdy_pre
let pd_high_max_v = vecmax(held)
echo "pd_high_max_v = $&pd_high_max_v"

* ---------------------------------------------------------------------------
* Third wake-up
* ---------------------------------------------------------------------------
meas tran pd_fall3  when v(pd_in)=$&logic  fall=3
meas tran enb_rise3 when v(enb)=$&analog   rise=3
meas tran ena_rise3 when v(ena)=$&analog   rise=3
meas tran pch_rise3 when v(pch)=$&analog   rise=3
meas tran cls_rise3 when v(cls)=$&analog   rise=2
meas tran rdy_rise3 when v(READY)=$&logic  rise=2

let restart_enb_cycles   = (enb_rise3 - pd_fall3)/cycle
let restart_ena_cycles   = (ena_rise3 - pd_fall3)/cycle
let restart_pre_cycles   = (pch_rise3 - pd_fall3)/cycle
let restart_cls_cycles   = (cls_rise3 - pd_fall3)/cycle
let restart_ready_cycles = (rdy_rise3 - pd_fall3)/cycle
let restart_ready_us     = (rdy_rise3 - pd_fall3)*1e6
echo "restart_enb_cycles = $&restart_enb_cycles"
echo "restart_ena_cycles = $&restart_ena_cycles"
echo "restart_pre_cycles = $&restart_pre_cycles"
echo "restart_cls_cycles = $&restart_cls_cycles"
echo "restart_ready_cycles = $&restart_ready_cycles"
echo "restart_ready_us = $&restart_ready_us"
.endc

.end
