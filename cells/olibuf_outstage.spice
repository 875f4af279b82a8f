* ---------------------------------------------------------------------------
* olibuf_outstage.spice  Composite two-quadrant output stage
* ---------------------------------------------------------------------------
* After the composite output stage of the hybrid switching amplifier paper,
* Section III (Fig. 5 and Fig. 6). The pass device MPCS is the cell
* olibuf_pass, driven from G, so that a bench can break the local loop at
* its gate.

* ---------------------------------------------------------------------------
* Followers, fold, G network, switches and power-down
* ---------------------------------------------------------------------------

.subckt olibuf_outstage AVDD AVSS OUT GN GP X sw1 sw2 iosp iosn ena ena_n G

* local bias from iosp and iosn
* 10 uA in 5 um, the unit of every PMOS source below
XMBP   iosp iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=0.25
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA in 2 um, the unit of every NMOS sink below
XMBN   iosn iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate of MP1
* FN = AVDD - I R1. The diode is one finger of MP1 at MP1's density.
XR1    AVDD NB1 AVSS sky130_fd_pr__res_high_po w=0.35 l=30
XMP1R  VB1 VB1 NB1 AVDD sky130_fd_pr__pfet_01v8 W=3.5 L=0.15
+      ad=1.015 as=1.015 pd=7.58 ps=7.58
XMB1   VB1 iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate of MN1
* FP = I R2. The diode is one finger of MN1 at MN1's density.
XMB2   VB2 iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=0.25
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1R  VB2 VB2 NB2 AVSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2    NB2 AVSS AVSS sky130_fd_pr__res_high_po w=0.35 l=30

* followers and their diodes
* MNSF:MND = 6:1 in 25 um fingers, so that I_st = Ib/6 = 20 uA. 0.1 uA/um
* (weak inversion) keeps Vgs low for reach. Bodies on OUT (deep n-well
* p-well).
XMNSF  FQ GN OUT OUT sky130_fd_pr__nfet_01v8_lvt W=1200 L=0.35 nf=48
+      ad=348 as=348 pd=2428 ps=2428
XMND   GN GN X OUT sky130_fd_pr__nfet_01v8_lvt W=200 L=0.35 nf=8
+      ad=58 as=58 pd=404.6 ps=404.6
* MPSF:MPD = 6:1, shortest L and 0.1 uA/um, because the high |Vt| of the
* kit's pfet sets the reach at the low end. N-well on OUT.
XMPSF  FS GP OUT OUT sky130_fd_pr__pfet_01v8 W=1200 L=0.15 nf=48
+      ad=348 as=348 pd=2428 ps=2428
XMPD   GP GP X OUT sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=8
+      ad=58 as=58 pd=404.6 ps=404.6

* diode bypass
* GN, X and GP move together above a few megahertz, so that the OTA's
* output holds the follower gates and no gate pole enters the global loop.
XCDN   GN X sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCDP   X GP sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* fold of MNSF
* Standing MP1 current of 100 uA covers MNSF's swing of about 20 uA per mA
* and its share of a kick. The sources lose about 20% to channel-length
* modulation at Vsd 0.3 V against the diode, so 13 and 15 units give 100 and
* about 115 uA.
XMFN0  FN iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=65 L=0.25 nf=13
+      ad=18.85 as=18.85 pd=137.54 ps=137.54
* Ib into MNSF's drain FQ through XSW1I, and SW1 (XSW1), which joins FQ to
* the fold. Both take G1F, and XSW1I's source sits above SW1's, so on a
* rising G1F SW1 opens before Ib leaves MNSF, and on a falling G1F Ib is
* back before SW1 closes.
XMFNS  FI iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=75 L=0.25 nf=15
+      ad=21.75 as=21.75 pd=158.7 ps=158.7
XSW1I  FQ G1F FI AVDD sky130_fd_pr__pfet_01v8 W=10 L=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW1   FN G1F FQ AVDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4
+      ad=11.6 as=11.6 pd=82.32 ps=82.32
* 100 uA at 2.9 uA/um, short for a high fold pole
XMP1   G VB1 FN AVDD sky130_fd_pr__pfet_01v8 W=35 L=0.15 nf=10
+      ad=10.15 as=10.15 pd=75.8 ps=75.8

* fold of MPSF
* MN1 carries MP1's current plus the G load, 105 uA at no load and 150 uA at
* 2 mA with MPSF alone, which then carries 135 uA to 90 uA over 0 to 2 mA.
XMFP0  FP iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=12
+      ad=6.96 as=6.96 pd=54.96 ps=54.96
* Ib out of MPSF's drain FS, and SW2 (XSW2), which joins FS to the fold.
* While SW2 is open, XSW2O shorts FS to OUT and Ib sinks from OUT in place
* of MPSF.
XMFPS  FS iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=28 L=0.5 nf=14
+      ad=8.12 as=8.12 pd=64.12 ps=64.12
XSW2   FP G2F FS AVSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2
+      ad=5.8 as=5.8 pd=41.16 ps=41.16
XSW2O  OUT G2O FS AVSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 130 uA at 4 uA/um, short for a high fold pole
XMN1   G VB2 FP AVSS sky130_fd_pr__nfet_01v8 W=34 L=0.15 nf=17
+      ad=9.86 as=9.86 pd=77.86 ps=77.86

* fold lead
* OUT drives FP through 1 pF and FN through 0.5 pF, so that a fast OUT step
* reaches G through MN1 and MP1 ahead of the followers. The followers' drain
* junctions did this while both drains sat on the fold nodes: without them
* the local margin at ss_cold, 0.3 V and 1 mA fell from 52 deg to 30 deg.
* With 1 pF on FN, a release from 0.4 V above IN at 0.3 V and no load ran
* into a limit cycle at ff_cold.
XCFN   FN OUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCFP   FP OUT sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* standing OUT sink
* 150 uA, so that MPCS keeps its gain at no load. It was 250 uA; the light-load
* loop gain it gave up is taken back by RZ below, at no quiescent cost.
XMSNK  OUT iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=15
+      ad=8.7 as=8.7 pd=68.7 ps=68.7

* G load
* The diode at 1:96 of MPCS sets the DC loop gain. RZ with CZ takes over the
* G admittance above a few MHz, so that the G pole does not follow the
* diode's load-dependent gm. RZ (3.5 kOhm) sets the local gain there: the
* local crossover at no load, which must stay well above the global one,
* and the local gain at 2 MHz, which Zout is divided by. At 2 kOhm the
* global loop kept 40 deg at ff_cold, 0.9 V and 0 mA with MNSF alone, and
* Zout at ff_hot_low and 1.2 V read 5.2 Ohm. The diode must stay small,
* because it shunts G at 2 MHz: at 1:48 Zout at ss_hot and 1.2 V rose from
* 4.2 to 6.9 Ohm.
XMPG   G G AVDD AVDD sky130_fd_pr__pfet_01v8 W=4.67 L=0.18
+      ad=1.354 as=1.354 pd=9.92 ps=9.92
XRZ    G GZ AVSS sky130_fd_pr__res_high_po w=1 l=8.75
XCZ    GZ AVDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias-line hold
* VB1, VB2, iosp and iosn carry no signal, but each sets the current of a
* device in the local loop (MP1, MN1, the fold sources and sinks), and the
* drawn wiring couples G and OUT into them. 0.5 pF on each to its own rail
* holds them: with the stage extracted, the margin at G with every other
* loop closed is 63.6 deg at ss_cold, 0.3 V and 1 mA with them and 48.0 deg
* without, and 52.5 deg against 44.5 deg at ff_cold, 1.2 V and 0 mA. With
* 1 pF each the stage's bias came up late at wake-up, and OUT overshot IN by
* 131 mV during PRE at ss_cold.
XCV1   VB1 AVDD sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCV2   VB2 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCIP   iosp AVDD sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCIN   iosn AVSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* switch sensing
* K1 rises to FN while SW1 conducts, K2 falls to FP while SW2 conducts.
* Each sensing device shares its switch's source, so that it follows the
* switch's own threshold over the corners.
XK1    K1 G1F FN AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1L   K1 iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2    K2 G2F FP AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XK2L   K2 iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=2.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1P   L1Cn K1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1N   L1Cn K1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1Q   L1C L1Cn AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1M   L1C L1Cn AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2P   L2C K2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2N   L2C K2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* SW1 opens only while SW2 conducts, with a current-starved driver on G1F
XA1PA  T1N sw1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1PB  T1N L2C AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1NA  T1N sw1 A1M AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1NB  A1M L2C AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1P   G1F T1N A1U AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1U   A1U iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.25
+      ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XA1N   G1F T1N A1D AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1D   A1D iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* SW2 opens only while SW1 conducts, with a current-starved NAND on G2F
XA2PA  G2F sw2 A2U AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2PB  G2F L1C A2U AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2NA  G2F sw2 A2M AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2NB  A2M L1C A2D AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2U   A2U iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.25
+      ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XA2D   A2D iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch timing
* G1F and G2F ramp at 2.5 mV/ns, 2.5 uA into 1 pF, so that a switch passes
* the difference between Ib and its follower's own current into or out of
* the fold as a ramp, and MNSF's current into OUT follows Ib as a ramp too.
* A ramp holds its slope over the corners, where an RC from AVDD reached the
* thresholds of SW1 late at ss_cold: with 550 kOhm the hand-off lagged a
* falling IN by about 1 us there.
XT1C   G1F AVSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XT2C   G2F AVSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OUT short of MPSF
* XSW2O closes only once SW2 is open, and opens as soon as sw2 falls. G2O
* moves at about 1 uA either way, so that Ib passes between XSW2O and MPSF
* without a step of FS.
* L2F rises only once G2F has fallen close to an NMOS threshold, below
* which SW2 no longer conducts from its source at FP.
XO2P   L2F G2F AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=4
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2N   L2F G2F AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3PA  G2N sw2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3PB  G2N L2F AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3NA  G2N sw2 A3M AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3NB  A3M L2F AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3P   G2O G2N A3T AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3T   A3T iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=1.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3N   G2O G2N A3S AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3S   A3S iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* GN and GP go to OUT, not to a rail, because the follower wells sit on OUT.
* K1 high and K2 low, as both switches conduct in power-down. Through the
* sensing devices they pull FN up and FP down, so that neither follower
* conducts from a drain that sits beyond its source. The switch drivers are
* starved from the local bias, which is off, so G1F and G2F are held too.
XPDK1  K1 ena AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDK2  K2 ena_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDS1  G1F ena_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDS2  G2F ena AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
* G2O low, so that XSW2O is open while SW2 conducts: its starved driver is
* off and would leave it floating.
XPDO   G2O ena_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBP  iosp ena AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBN  iosn ena_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDV1  VB1 ena AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDV2  VB2 ena_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDG   G ena AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDNN  GN ena_n OUT AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.42
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDNP  GN ena OUT AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDPN  GP ena_n OUT AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.42
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDPP  GP ena OUT AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends olibuf_outstage
