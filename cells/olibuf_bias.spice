* ---------------------------------------------------------------------------
* olibuf_bias.spice  Bias mirrors with power-down switches
* ---------------------------------------------------------------------------

.subckt olibuf_bias AVDD AVSS IBIAS enb enb_n ena ena_n iotap iotan iosp iosn idetp idetn

* ---------------------------------------------------------------------------
* IBIAS diode, low-voltage cascode
* ---------------------------------------------------------------------------
* Ratioed mirrors use one unit device and m, because the kit's Vt and
* binning follow the total width: W = 8 nf = 2 gave 8 % more current than
* two W = 4 devices.
XMN0   nd0   IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=4   l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2   ; 10 uA at gm/ID 12, IBIAS near 0.7 V
XMNC0  IBIAS vbnc  nd0  AVSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2   ; short L, low Vgs

* ---------------------------------------------------------------------------
* PMOS reference branch, 5 uA
* ---------------------------------------------------------------------------
XMN1   nd1   IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=4   l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58        ; 5 uA unit
XMNC1  vbp   vbnc  nd1  AVSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58        ; same Vds as XMN0, so the ratio holds
XMP1   pd1   vbp   AVDD AVDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58       ; 5 uA unit, Vsg 1.2 V at ss_cold
XMPC1  vbp   vbpc  pd1  AVDD sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58       ; short L, low Vsg

* ---------------------------------------------------------------------------
* Cascode bias generators, 2.5 uA each
* ---------------------------------------------------------------------------
* vbnc is fed from vbpc, which comes from IBIAS alone. Feeding it from vbp
* closed a loop through XMNC1 that also had a zero-current solution.
XMN2   vbpc  IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58        ; 2.5 uA
XMPB   vbpc  vbpc  AVDD AVDD sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58        ; weak diode, about 0.2 V across XMP1
XMP2   vbnc  vbpc  AVDD AVDD sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58        ; 2.5 uA, copy of XMPB
XMNB   vbnc  vbnc  AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=2    ad=0.15 as=0.15 pd=1.58  ps=1.58        ; weak diode, about 0.15 V across XMN0

* ---------------------------------------------------------------------------
* Sink outputs
* ---------------------------------------------------------------------------
XMN3   nd3   IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=4   l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2   ; iotap 10 uA
XMNC3  iotap vbnca nd3  AVSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2   ; holds 1 % from AVDD-1.2 V
XMN4   nd4   IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=4   l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2   ; iosp 10 uA
XMNC4  iosp  vbnca nd4  AVSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=2   ; as XMNC3
XMN5   nd5   IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=4   l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58        ; idetp 5 uA, one unit
XMNC5  idetp vbnc  nd5  AVSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58        ; as XMNC3

* ---------------------------------------------------------------------------
* Source outputs
* ---------------------------------------------------------------------------
XMP6   pd6   vbp   AVDD AVDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2   ; iotan 10 uA
XMPC6  iotan vbpca pd6  AVDD sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2   ; holds 1 % up to AVSS+0.9 V
XMP7   pd7   vbp   AVDD AVDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2   ; iosn 10 uA
XMPC7  iosn  vbpca pd7  AVDD sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2   ; as XMPC6
XMP8   pd8   vbp   AVDD AVDD sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58       ; idetn 5 uA, one unit
XMPC8  idetn vbpc  pd8  AVDD sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58       ; as XMPC6

* ---------------------------------------------------------------------------
* Power-down, enb
* ---------------------------------------------------------------------------
* IBIAS is steered to AVSS, so the bench current never reaches AVDD.
XMSI   IBIAS enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        ; 10 uA at a few mV
XMSP   vbp   enb   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; clamp
XMSPC  vbpc  enb   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; clamp
XMSNC  vbnc  enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; clamp

* ---------------------------------------------------------------------------
* Power-down, ena
* ---------------------------------------------------------------------------
* iotap, iosp, iotan and iosn are cut at their cascode gates, which carry no
* current, so the gates need no matched series switch in the branch.
XMTN1  vbnca ena   vbnc AVSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; pass gate
XMTP1  vbnca ena_n vbnc AVDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; pass gate
XMCN1  vbnca ena_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; clamp
XMTN2  vbpca ena   vbpc AVSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; pass gate
XMTP2  vbpca ena_n vbpc AVDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; pass gate
XMCP2  vbpca ena   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58        ; clamp

.ends olibuf_bias
