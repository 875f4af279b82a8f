* ---------------------------------------------------------------------------
* bias_tb.sp  olibuf_bias currents, compliance and power-down
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, enables and the bench current
* ---------------------------------------------------------------------------
* The 10 uA comes from its own supply so that it never counts in AVDD.
Vdd    AVDD  0 {vdd}
Vbench vbench 0 {vdd}
Ibias  vbench IBIAS 10u
Ibias2 vbench IBIAS2 10u
Venb   enb   0 {vdd}
Venbn  enb_n 0 0
Vena   ena   0 {vdd}
Venan  ena_n 0 0

* ---------------------------------------------------------------------------
* Cell with receiver diodes
* ---------------------------------------------------------------------------
X1 AVDD 0 IBIAS enb enb_n ena ena_n iotap iotan iosp iosn idetp idetn olibuf_bias

* Sink pins: PMOS diodes from AVDD, the OTA's reference diode and a quarter.
Vmtp  AVDD  rtp   0
XRTP  iotap iotap rtp rtp sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
Vmsp  AVDD  rsp   0
XRSP  iosp  iosp  rsp rsp sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
Vmdp  AVDD  rdp   0
XRDP  idetp idetp rdp rdp sky130_fd_pr__pfet_01v8 w=5  l=2      ad=1.45 as=1.45 pd=10.58 ps=10.58

* Source pins: NMOS diodes to AVSS, the OTA's reference diode and a quarter.
Vmtn  rtn   0     0
XRTN  iotan iotan rtn rtn sky130_fd_pr__nfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2
Vmsn  rsn   0     0
XRSN  iosn  iosn  rsn rsn sky130_fd_pr__nfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2
Vmdn  rdn   0     0
XRDN  idetn idetn rdn rdn sky130_fd_pr__nfet_01v8 w=1  l=2      ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Cell with swept pin voltages
* ---------------------------------------------------------------------------
* Sink pins sit vsink below AVDD, source pins vsource above AVSS.
Vdd2   AVDD2 0 {vdd}
Vsink  AVDD2 psink 0.8
Vsrc   psource 0 0.7
X2 AVDD2 0 IBIAS2 enb enb_n ena ena_n stp stn ssp ssn sdp sdn olibuf_bias
Vstp  psink stp 0
Vssp  psink ssp 0
Vsdp  psink sdp 0
Vstn  stn psource 0
Vssn  ssn psource 0
Vsdn  sdn psource 0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Enabled, receiver loads
* ---------------------------------------------------------------------------
op
set supply = "$&v(AVDD)"
let block_ua = (-i(Vdd) - i(Vmtp) - i(Vmsp) - i(Vmdp))*1e6
let iotap_ua = i(Vmtp)*1e6
let iosp_ua = i(Vmsp)*1e6
let idetp_ua = i(Vmdp)*1e6
let iotan_ua = i(Vmtn)*1e6
let iosn_ua = i(Vmsn)*1e6
let idetn_ua = i(Vmdn)*1e6
let iotap_drop = v(AVDD) - v(iotap)
let ibias_v = v(IBIAS)
let iotan_v = v(iotan)
echo "ibias_v = $&ibias_v"
echo "block_on_ua = $&block_ua"
echo "iotap_ua = $&iotap_ua"
echo "iosp_ua = $&iosp_ua"
echo "idetp_ua = $&idetp_ua"
echo "iotap_drop_v = $&iotap_drop"
echo "iotan_ua = $&iotan_ua"
echo "iosn_ua = $&iosn_ua"
echo "idetn_ua = $&idetn_ua"
echo "iotan_v = $&iotan_v"

* ---------------------------------------------------------------------------
* ena low: only idetp and idetn stay on
* ---------------------------------------------------------------------------
alter Vena dc = 0
alter Venan dc = $supply
op
let block_ua = (-i(Vdd) - i(Vmtp) - i(Vmsp) - i(Vmdp))*1e6
let iotap_ua = i(Vmtp)*1e6
let iosp_ua = i(Vmsp)*1e6
let idetp_ua = i(Vmdp)*1e6
let iotan_ua = i(Vmtn)*1e6
let iosn_ua = i(Vmsn)*1e6
let idetn_ua = i(Vmdn)*1e6
echo "ena_low_block_ua = $&block_ua"
echo "ena_low_iotap_ua = $&iotap_ua"
echo "ena_low_iosp_ua = $&iosp_ua"
echo "ena_low_idetp_ua = $&idetp_ua"
echo "ena_low_iotan_ua = $&iotan_ua"
echo "ena_low_iosn_ua = $&iosn_ua"
echo "ena_low_idetn_ua = $&idetn_ua"

* ---------------------------------------------------------------------------
* enb low: everything off, IBIAS steered to AVSS
* ---------------------------------------------------------------------------
* The power-down current is taken from a transient, not from an operating
* point, so that a failed operating point cannot pass unseen.
alter Venb dc = 0
alter Venbn dc = $supply
tran 10n 2u
let block = -i(Vdd) - i(Vmtp) - i(Vmsp) - i(Vmdp)
let outputs = abs(i(Vmtp)) + abs(i(Vmsp)) + abs(i(Vmdp)) + abs(i(Vmtn)) + abs(i(Vmsn)) + abs(i(Vmdn))
meas tran block_a avg block from=1u to=2u
meas tran outputs_a avg outputs from=1u to=2u
meas tran ibias_off avg v(IBIAS) from=1u to=2u
let block_na = block_a*1e9
let outputs_na = outputs_a*1e9
echo "off_ibias_v = $&ibias_off"
echo "off_block_na = $&block_na"
echo "off_outputs_na = $&outputs_na"
alter Venb dc = $supply
alter Venbn dc = 0
alter Vena dc = $supply
alter Venan dc = 0

* ---------------------------------------------------------------------------
* Compliance over pin voltage at both supply ends
* ---------------------------------------------------------------------------
* Sink pins swept 0.5 V to 1.3 V below AVDD, source pins 0.5 V to 0.9 V
* above AVSS; each output is printed as its range over nominal.
foreach tag 162 198
  let level = $tag / 100
  alter Vdd2 dc = $&level
  alter Vsrc dc = 0.7
  dc Vsink 0.5 1.3 0.05
  let s1 = i(Vstp)/10u
  let s2 = i(Vssp)/10u
  let s3 = i(Vsdp)/5u
  let lo1 = vecmin(s1)
  let hi1 = vecmax(s1)
  let lo2 = vecmin(s2)
  let hi2 = vecmax(s2)
  let lo3 = vecmin(s3)
  let hi3 = vecmax(s3)
  echo "sink_iotap_min_{$tag} = $&lo1"
  echo "sink_iotap_max_{$tag} = $&hi1"
  echo "sink_iosp_min_{$tag} = $&lo2"
  echo "sink_iosp_max_{$tag} = $&hi2"
  echo "sink_idetp_min_{$tag} = $&lo3"
  echo "sink_idetp_max_{$tag} = $&hi3"
  alter Vsink dc = 0.8
  dc Vsrc 0.5 0.9 0.05
  let s4 = i(Vstn)/10u
  let s5 = i(Vssn)/10u
  let s6 = i(Vsdn)/5u
  let lo4 = vecmin(s4)
  let hi4 = vecmax(s4)
  let lo5 = vecmin(s5)
  let hi5 = vecmax(s5)
  let lo6 = vecmin(s6)
  let hi6 = vecmax(s6)
  echo "source_iotan_min_{$tag} = $&lo4"
  echo "source_iotan_max_{$tag} = $&hi4"
  echo "source_iosn_min_{$tag} = $&lo5"
  echo "source_iosn_max_{$tag} = $&hi5"
  echo "source_idetn_min_{$tag} = $&lo6"
  echo "source_idetn_max_{$tag} = $&hi6"
end
.endc

.end
