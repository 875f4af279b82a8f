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

.subckt olibuf_outstage AVDD AVSS OUT GN GP X sw1 sw1_n sw2 sw2_n
+ iosp iosn ena ena_n G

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
XMNSF  FN GN OUT OUT sky130_fd_pr__nfet_01v8_lvt W=1200 L=0.35 nf=48
+      ad=348 as=348 pd=2428 ps=2428
XMND   GN GN X OUT sky130_fd_pr__nfet_01v8_lvt W=200 L=0.35 nf=8
+      ad=58 as=58 pd=404.6 ps=404.6
* MPSF:MPD = 6:1, shortest L and 0.1 uA/um, because the high |Vt| of the
* kit's pfet sets the reach at the low end. N-well on OUT.
XMPSF  FP GP OUT OUT sky130_fd_pr__pfet_01v8 W=1200 L=0.15 nf=48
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
* Ib, cut by SW1 together with MNSF
XMFNS  FQ iosp AVDD AVDD sky130_fd_pr__pfet_01v8 W=75 L=0.25 nf=15
+      ad=21.75 as=21.75 pd=158.7 ps=158.7
XMSW1F FN G1F FQ AVDD sky130_fd_pr__pfet_01v8 W=10 L=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* 100 uA at 2.9 uA/um, short for a high fold pole
XMP1   G VB1 FN AVDD sky130_fd_pr__pfet_01v8 W=35 L=0.15 nf=10
+      ad=10.15 as=10.15 pd=75.8 ps=75.8

* fold of MPSF
* MN1 carries MP1's current plus the G load, 105 uA at no load and 150 uA at
* 2 mA with MPSF alone, which then carries 135 uA to 90 uA over 0 to 2 mA.
XMFP0  FP iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=12
+      ad=6.96 as=6.96 pd=54.96 ps=54.96
* Ib, steered from FP to OUT by SW2 (the sink that replaces MPSF)
XMFPS  FS iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=28 L=0.5 nf=14
+      ad=8.12 as=8.12 pd=64.12 ps=64.12
XMSW2F FP G2F FS AVSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSW2O OUT G2O FS AVSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 130 uA at 4 uA/um, short for a high fold pole
XMN1   G VB2 FP AVSS sky130_fd_pr__nfet_01v8 W=34 L=0.15 nf=17
+      ad=9.86 as=9.86 pd=77.86 ps=77.86

* standing OUT sink
* 150 uA, so that MPCS keeps its gain at no load. It was 250 uA; the light-load
* loop gain it gave up is taken back by RZ below, at no quiescent cost.
XMSNK  OUT iosn AVSS AVSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=15
+      ad=8.7 as=8.7 pd=68.7 ps=68.7

* G load
* The diode at 1:96 of MPCS sets the DC loop gain. RZ with CZ takes over the
* G admittance above a few MHz, so that the G pole does not follow the
* diode's load-dependent gm. RZ (2 kOhm) sets the local crossover at no load,
* which must stay well above the global one: at 0.77 kOhm the global loop
* kept 29 deg at ff_hot, 0.3 V and 0 mA. The diode must stay small, because
* it shunts G at 2 MHz: at 1:48 Zout at ss_hot and 1.2 V rose from 4.2 to
* 6.9 Ohm.
XMPG   G G AVDD AVDD sky130_fd_pr__pfet_01v8 W=4.67 L=0.18
+      ad=1.354 as=1.354 pd=9.92 ps=9.92
XRZ    G GZ AVSS sky130_fd_pr__res_high_po w=1 l=5
XCZ    GZ AVDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* fold switch timing
* Ib leaves a fold at once when its follower is switched off, but comes back
* slowly (150 kOhm or 250 kOhm with 1 pF) while I_st slews the released gate
* by a Vgs: about 120 ns for GN and 170 ns for GP. Restored at once, Ib
* leaves the G balance short until the follower conducts, and OUT jumps by
* about 0.35 V.
XT1P   G1F sw1_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.25
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1R   G1F sw1 AVSS sky130_fd_pr__res_high_po w=0.35 l=148
XT1C   G1F AVSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XT2N   G2F sw2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.25
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2R   G2F sw2_n AVSS sky130_fd_pr__res_high_po w=0.35 l=250
XT2C   G2F AVSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XT3P   G2O sw2_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.25
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3R   G2O sw2 AVSS sky130_fd_pr__res_high_po w=0.35 l=250
XT3C   G2O AVSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SW1 and SW2
XSW1N  GN sw1 X AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.42
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW1P  GN sw1_n X AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW2N  X sw2 GP AVSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.42
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW2P  X sw2_n GP AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* GN and GP go to OUT, not to a rail, because the follower wells sit on OUT.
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
