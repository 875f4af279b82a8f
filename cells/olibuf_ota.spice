* ---------------------------------------------------------------------------
* olibuf_ota.spice  Two-stage Miller OTA with rail-to-rail input
* ---------------------------------------------------------------------------

.subckt olibuf_ota AVDD AVSS INP INN GN X GP iotap iotan ena ena_n

* ---------------------------------------------------------------------------
* Reference diodes
* ---------------------------------------------------------------------------
* The iotap mirrors are kept at L 1 (L 2 for the fold sources), about 400 um2
* of gate in all, so that 10 uA settles iotap early in the precharge phase.
XMPR   iotap iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16   ps=41.16        ; 10 uA, Vsg under 1.25 V at ss_cold
XMNR   iotan iotan AVSS AVSS sky130_fd_pr__nfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58    ps=8.58   m=2   ; 10 uA, same unit as the bias mirrors

* ---------------------------------------------------------------------------
* PMOS input pair and tail steering
* ---------------------------------------------------------------------------
* The switch XMPS takes the tail once INP passes vref, and XMNS1/XMNS2 hand
* 6/10 of it to the NMOS pair, which evens out the gm/ID of the two pairs.
* At 5/9 the global crossover fell 10% to 17% from the PMOS to the NMOS
* side of the range in the loop testbench.
XMPT   tp    iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=40  l=1    nf=4  ad=11.6  as=11.6  pd=82.32   ps=82.32        ; 20 uA tail, twice XMPR
XMP1   b1    INN   tp   tp   sky130_fd_pr__pfet_01v8     w=600 l=0.15 nf=60 ad=174   as=174   pd=1234.8  ps=1234.8       ; 90 um2 for offset, L 0.15 for Vsg 0.70 V at ss_cold
XMP2   b2    INP   tp   tp   sky130_fd_pr__pfet_01v8     w=600 l=0.15 nf=60 ad=174   as=174   pd=1234.8  ps=1234.8       ; matches XMP1
XMPS   sw    vref  tp   tp   sky130_fd_pr__pfet_01v8     w=600 l=0.15 nf=60 ad=174   as=174   pd=1234.8  ps=1234.8       ; copy of the pair, centers the hand-over on vref
XMNS1  sw    sw    AVSS AVSS sky130_fd_pr__nfet_01v8     w=5   l=2          ad=1.45  as=1.45  pd=10.58   ps=10.58  m=10  ; steering mirror input
XMNS2  tn    sw    AVSS AVSS sky130_fd_pr__nfet_01v8     w=5   l=2          ad=1.45  as=1.45  pd=10.58   ps=10.58  m=6   ; 6/10 ratio, Vds sat near 0.1 V

* ---------------------------------------------------------------------------
* NMOS input pair
* ---------------------------------------------------------------------------
XMN1   a1    INN   tn   tn   sky130_fd_pr__nfet_01v8_lvt w=120 l=0.75 nf=12 ad=34.8  as=34.8  pd=246.96  ps=246.96       ; 90 um2 for offset, weak inversion
XMN2   a2    INP   tn   tn   sky130_fd_pr__nfet_01v8_lvt w=120 l=0.75 nf=12 ad=34.8  as=34.8  pd=246.96  ps=246.96       ; matches XMN1

* ---------------------------------------------------------------------------
* Steering reference
* ---------------------------------------------------------------------------
* vref sits about 0.2 V above an lvt Vgs, so the tail moves to the NMOS pair
* only once that pair and XMNS2 have headroom. Higher, the PMOS tail runs out
* of Vsd at the top of the range on ss_cold and the NMOS pair loses gm.
XMPV   vref  iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=5   l=1          ad=1.45  as=1.45  pd=10.58   ps=10.58        ; 2.5 uA
XRV    vref  vrl   AVSS      sky130_fd_pr__res_high_po   w=0.35 l=80                                                       ; about 80 kOhm
XMNV   vrl   vrl   AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=36  l=0.5  nf=4  ad=10.44 as=10.44 pd=74.32   ps=74.32        ; tracks the NMOS pair Vgs

* ---------------------------------------------------------------------------
* Summing stage
* ---------------------------------------------------------------------------
* The fold current sets the fold and mirror poles. At 10 uA the NMOS pair
* left the cascodes 4 uA, and the mirrored half of the signal lagged 24 deg
* at 10 MHz through the a, d1 and b nodes. XMPF is longer than the unit for
* matching, so its current (about 18 uA) is not an exact ratio of XMPR.
XMPF1  a1    iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=72  l=2    nf=6  ad=20.88 as=20.88 pd=147.48  ps=147.48       ; about 18 uA
XMPF2  a2    iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=72  l=2    nf=6  ad=20.88 as=20.88 pd=147.48  ps=147.48       ; matches XMPF1
XMPC1  d1    vbpc  a1   AVDD sky130_fd_pr__pfet_01v8     w=20  l=0.25 nf=2  ad=5.8   as=5.8   pd=41.16   ps=41.16        ; small source cap on the fold node
XMPC2  o1    vbpc  a2   AVDD sky130_fd_pr__pfet_01v8     w=20  l=0.25 nf=2  ad=5.8   as=5.8   pd=41.16   ps=41.16        ; matches XMPC1
XMNC1  d1    vbnc  b1   AVSS sky130_fd_pr__nfet_01v8     w=20  l=0.35 nf=2  ad=5.8   as=5.8   pd=41.16   ps=41.16        ; low 1/gm on the fold node
XMNC2  o1    vbnc  b2   AVSS sky130_fd_pr__nfet_01v8     w=20  l=0.35 nf=2  ad=5.8   as=5.8   pd=41.16   ps=41.16        ; matches XMNC1
XMNM1  b1    d1    AVSS AVSS sky130_fd_pr__nfet_01v8     w=8   l=4          ad=2.32  as=2.32  pd=16.58   ps=16.58        ; 12 to 28 uA, low gm/ID for offset
XMNM2  b2    d1    AVSS AVSS sky130_fd_pr__nfet_01v8     w=8   l=4          ad=2.32  as=2.32  pd=16.58   ps=16.58        ; matches XMNM1

* ---------------------------------------------------------------------------
* Cascode biases
* ---------------------------------------------------------------------------
XMPB   vbnc  iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=5   l=1          ad=1.45  as=1.45  pd=10.58   ps=10.58        ; 2.5 uA
XMNB   vbnc  vbnc  AVSS AVSS sky130_fd_pr__nfet_01v8     w=0.5 l=6          ad=0.145 as=0.145 pd=1.58    ps=1.58         ; about 0.4 V across XMNM
XMNQ   vbpc  iotan AVSS AVSS sky130_fd_pr__nfet_01v8     w=2   l=2          ad=0.58  as=0.58  pd=4.58    ps=4.58         ; about 2.3 uA
XMPQ   vbpc  vbpc  AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=2          ad=0.29  as=0.29  pd=2.58    ps=2.58         ; 0.25 to 0.4 V across XMPF

* ---------------------------------------------------------------------------
* Second stage and compensation
* ---------------------------------------------------------------------------
* NMOS second stage on X, the middle of the follower bias stack, referenced
* to AVSS. The stack current I_st enters at GN and leaves at GP from two
* sources of its own, so each follower gate is one bias diode away from the
* driven node. The Miller current returns to o1, which sits on AVSS too, so
* AVDD does not reach the first stage through XCC. XRZ sits well above
* 1/gm2 on purpose: the left-half-plane zero near 25 MHz gives back the fold
* and mirror lag at the global crossover. At 2 kOhm (zero near 45 MHz) the
* global margin at 1 mA was 5 deg lower.
*
* XCH holds X, and through XCDN and XCDP the follower gates, where the local
* loop crosses. With the outstage's RZ at 2 kOhm a larger XCH raises the
* local crossover at 2 mA into the G and fold poles: the local margin at
* ss_cold, 0.7 V and 2 mA was 46 deg at 7.2 pF and is 49 deg at 4.5 pF. The
* smaller XCH also gave the global loop about 4 deg at 0 mA on the fast
* corners.
*
* XMPX has a short diode of its own on a 5 uA branch from iotan. Mirrored
* from iotap, its 1200 um2 gate took about 1 us to charge from 10 uA and held
* X near 0.15 V into the precharge phase.
XMP9   GN    iotap AVDD AVDD sky130_fd_pr__pfet_01v8     w=40  l=1    nf=4  ad=11.6  as=11.6  pd=82.32   ps=82.32        ; I_st 20 uA, twice XMPR
XMN8   GP    iotan AVSS AVSS sky130_fd_pr__nfet_01v8     w=16  l=2    nf=4  ad=4.64  as=4.64  pd=34.32   ps=34.32        ; I_st 20 uA out of GP
XMNX   vbx   iotan AVSS AVSS sky130_fd_pr__nfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58    ps=8.58         ; 5 uA, half of XMNR
XMPXR  vbx   vbx   AVDD AVDD sky130_fd_pr__pfet_01v8     w=5   l=0.5        ad=1.45  as=1.45  pd=10.58   ps=10.58        ; 5 uA
XMPX   X     vbx   AVDD AVDD sky130_fd_pr__pfet_01v8     w=100 l=0.5  nf=20 ad=29    as=29    pd=211.6   ps=211.6        ; 100 uA load of the second stage, 20 units of XMPXR
XMN9   X     o1    AVSS AVSS sky130_fd_pr__nfet_01v8     w=200 l=0.35 nf=20 ad=58    as=58    pd=411.6   ps=411.6        ; 100 uA, small Cgs on o1
XRZ    o1    nc    AVSS      sky130_fd_pr__res_high_po   w=1   l=8.5                                                      ; about 3 kOhm
XCC    nc    X               sky130_fd_pr__cap_mim_m3_1  w=34.1 l=34.1                                                     ; 2.35 pF, crossover 14 MHz or less at ff_cold
XCH    X     AVSS            sky130_fd_pr__cap_mim_m3_1  w=47  l=47                                                        ; 4.5 pF gate hold

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* GN and GP are left open: the output stage holds them in power-down, and
* the precharge block ties X and INN to OUT. Every other node is clamped or
* follows a clamped one, so that PRE starts from the same state whether the
* buffer has run or not; left floating, the pair, fold and steering nodes
* keep what the last run left, or what the falling bias lines kick them to.
XMSA   iotap ena   AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSB   iotan ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSX   vbx   ena   AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSO   o1    ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; turns XMN9 off
XMSC   vbpc  ena   AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSD   vbnc  ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSE   d1    ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSF   sw    ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSG   b1    ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSH   b2    ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; matches XMSG
XMSI   a1    ena   AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp
XMSJ   a2    ena   AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; matches XMSI
XMSK   tp    ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp, to AVSS so that the PMOS pair stays off
XMSL   tn    ena   AVDD AVDD sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp, to AVDD so that the NMOS pair stays off
XMSM   vref  ena_n AVSS AVSS sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58    ps=2.58         ; clamp, and vrl follows through XRV

.ends olibuf_ota
