* ---------------------------------------------------------------------------
* olibuf_precharge.spice  Inverting-input select, and the power-down state
* ---------------------------------------------------------------------------
* PRE joins INN to the replica X, CLOSE joins it to OUT, and while the
* amplifier is disabled X and INN are tied to OUT.

.subckt olibuf_precharge AVDD AVSS X OUT INN pre pre_n cls cls_n ena ena_n

* ---------------------------------------------------------------------------
* PRE: INN to X
* ---------------------------------------------------------------------------
* The lvt side carries the low and middle of the range, the pfet the top.
* The lvt body sits on X, the low-impedance side, in its own deep n-well
* p-well: with the body on AVSS the middle of the range reaches 20 kOhm on
* ss_cold, and with the body on INN the gate-to-body charge lands on INN.
* X never goes more than millivolts above INN while the switch is open, so
* the well junction stays off.
XPN    INN pre X X sky130_fd_pr__nfet_01v8_lvt W=12 L=0.42 nf=2
+      ad=3.48 as=3.48 pd=25.16 ps=25.16
XPP    INN pre_n X AVDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4
+      ad=6.96 as=6.96 pd=50.32 ps=50.32

* half-size dummies take back the channel charge left on INN
XPND   INN pre_n INN AVSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.42
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
XPPD   INN pre INN AVDD sky130_fd_pr__pfet_01v8 W=12 L=0.15
+      ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------------------
* CLOSE: INN to OUT
* ---------------------------------------------------------------------------
* Same as PRE, with the lvt body on OUT.
XCN    INN cls OUT OUT sky130_fd_pr__nfet_01v8_lvt W=12 L=0.42 nf=2
+      ad=3.48 as=3.48 pd=25.16 ps=25.16
XCP    INN cls_n OUT AVDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4
+      ad=6.96 as=6.96 pd=50.32 ps=50.32

XCND   INN cls_n INN AVSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.42
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
XCPD   INN cls INN AVDD sky130_fd_pr__pfet_01v8 W=12 L=0.15
+      ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------------------
* Power-down and BIAS: X and INN to OUT
* ---------------------------------------------------------------------------
* With the OTA off nothing drives X (about 15 pF with the hold and diode
* bypass capacitors) or INN (the input pair's gates), which would keep the
* charge of the last run. Tied to OUT, where the output stage holds GN and
* GP too, they start PRE from OUT whether the buffer has run or not, and
* the follower diodes and wells see no bias.
* Tied to a rail, X would forward-bias MND's source junction to its well on
* OUT whenever OUT stays high in power-down.
* 2 um of each type, as the GN and GP ties of the output stage: X follows
* OUT within 0.2 us, and BIAS alone lasts 0.8 us. The lvt body on AVSS keeps
* the devices out of the switch wells; the pfet takes the top of the range.
XDXN   X ena_n OUT AVSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.42
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XDXP   X ena OUT AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIN   INN ena_n OUT AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.42
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIP   INN ena OUT AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends olibuf_precharge
