* ---------------------------------------------------------------------------
* olibuf_r2rdet.spice  Rail-to-rail hand-off level detectors
* ---------------------------------------------------------------------------

.subckt olibuf_r2rdet AVDD AVSS IN sw1 sw1_n sw2 sw2_n idetp idetn enb enb_n

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* Both feeds are 5 uA into diodes four times the size of the 1.25 uA
* ones, so that the mirror gates (6 pF of L = 10 um gates on idetn) charge
* in about 0.7 us after power-down (2.7 us at 1.25 uA), and the replica
* levels and thresholds are in place before PRE. Mirrors use nf, so that
* mismatch averages over the fingers.
XBP    idetp idetp AVDD AVDD sky130_fd_pr__pfet_01v8 W=40 L=4 nf=20
+      ad=11.6 as=11.6 pd=91.6 ps=91.6
XBN    idetn idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=20
+      ad=5.8 as=5.8 pd=51.6 ps=51.6

* ---------------------------------------------------------------------------
* Reach replica of MPSF
* ---------------------------------------------------------------------------
* QL = Vhead + Vsg of one MPSF finger at 0.09 uA/um, MPSF's density at its
* reach with no load. XRHL stands for the saturation voltage of XMN8, the
* sink on GP, which is 0.10 V to 0.11 V at every corner at -40 C. XRL0 holds
* the replica at Vsd of about 0.65 V, as MPSF sees at its reach. A change of
* MPSF's width is followed by the replica's width alone (two fingers for
* twice the width), at the same current.
XFL    QL idetp AVDD AVDD sky130_fd_pr__pfet_01v8 W=18 L=4 nf=9
+      ad=5.22 as=5.22 pd=41.22 ps=41.22
XRHL   QL QLS AVSS sky130_fd_pr__res_high_po w=0.35 l=47
XRPL   DL0 AVSS QLS QLS sky130_fd_pr__pfet_01v8 W=25 L=0.15
+      ad=7.25 as=7.25 pd=50.58 ps=50.58
XRL0   DL0 AVSS AVSS sky130_fd_pr__res_high_po w=0.35 l=79

* ---------------------------------------------------------------------------
* Reach replica of MNSF
* ---------------------------------------------------------------------------
* QH = AVDD - Vhead - Vgs of one MNSF finger at 0.09 uA/um, body on its
* source. XRHH stands for the saturation voltage of XMP9, the source on GN,
* and XRH0 holds the replica at Vds of about 0.3 V, as MNSF sees at its
* reach. The stack current is mirrored from idetp as that of the MPSF
* replica, so that an error of the feed moves QL and QH the same way and
* the thresholds between them much less. A change of MNSF's width is
* followed by the replica's width. XSWH cuts the stack in power-down.
XSWH   HT enb_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.25
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XRHH   HT HN AVSS sky130_fd_pr__res_high_po w=0.35 l=47
XRH0   HN DH0 AVSS sky130_fd_pr__res_high_po w=0.35 l=88
XRNH   DH0 HN QH QH sky130_fd_pr__nfet_01v8_lvt W=25 L=0.35
+      ad=7.25 as=7.25 pd=50.58 ps=50.58
XFN    NSH idetp AVDD AVDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=8
+      ad=4.64 as=4.64 pd=36.64 ps=36.64
XDN    NSH NSH AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=10 nf=8
+      ad=2.32 as=2.32 pd=20.64 ps=20.64
XSH    QH NSH AVSS AVSS sky130_fd_pr__nfet_01v8 W=9 L=10 nf=9
+      ad=2.61 as=2.61 pd=23.22 ps=23.22

* ---------------------------------------------------------------------------
* Low detector: sw2 high below TL
* ---------------------------------------------------------------------------
* IN is compared with QL by pair A and with QH by pair B, and the two pairs
* share one mirror, so TL is a weighted mean of the two reaches. Tails of
* 5:4 put it 4/9 of the way from QL to QH where the reaches lie close, and
* about 2.2 n kT/q above QL where they lie far apart. While EL is high XLH
* takes 2/3 of a tail unit out of OL, which raises TL_r a few millivolts
* above TL_f at -40 C and 30 mV to 40 mV at the wide corners. That current must
* stay below the difference of the two tails, or TL_r runs off towards QH.
* The tails run at 2.5 uA and 2 uA, twice the feed, to speed up OL. Where
* the reaches lie far apart only a tenth of tail A is steered at TL, so
* there OL still slews slowly for a small overdrive.
XLA1   LD IN SLA AVSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XLA2   OL QL SLA AVSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTA   SLA idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=10
+      ad=2.9 as=2.9 pd=25.8 ps=25.8
XLB1   LD IN SLB AVSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB2   OL QH SLB AVSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTB   SLB idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=10 nf=8
+      ad=2.32 as=2.32 pd=20.64 ps=20.64
* short and wide for a low Vsg: L = 4 um needs 1.2 V at ss, -40 C, which
* leaves the pairs no headroom
XLD    LD LD AVDD AVDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=2
+      ad=11.6 as=11.6 pd=81.16 ps=81.16
XLM    OL LD AVDD AVDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=2
+      ad=11.6 as=11.6 pd=81.16 ps=81.16
* 2/10 in series with 4/10 gives 2/3 of a 0.5 uA tail unit
XLH1   LH idetn LH2 AVSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=2
+      ad=0.58 as=0.58 pd=5.16 ps=5.16
XLH2   LH2 idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=10 nf=4
+      ad=1.16 as=1.16 pd=10.32 ps=10.32
XLHW   OL EL LH AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* High detector: sw1 high above TH
* ---------------------------------------------------------------------------
* As the low detector, with the reference side of each pair 1.5 times as
* wide as the IN side. That lifts TH by n kT/q ln 1.5 (about 15 mV at
* -40 C) at every corner, so that on a falling IN SW1 falls about an
* interlock delay ahead of the low detector, and on a rising IN the low
* detector's release reaches SW1 before TH does. XHH takes its current out
* of OH while EH is high.
XHA1   HD IN SHA AVSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XHA2   OH QL SHA AVSS sky130_fd_pr__nfet_01v8_lvt W=15 L=4 nf=3
+      ad=4.35 as=4.35 pd=31.74 ps=31.74
XHTA   SHA idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=10
+      ad=2.9 as=2.9 pd=25.8 ps=25.8
XHB1   HD IN SHB AVSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
XHB2   OH QH SHB AVSS sky130_fd_pr__nfet_01v8_lvt W=15 L=4 nf=3
+      ad=4.35 as=4.35 pd=31.74 ps=31.74
XHTB   SHB idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=10 nf=8
+      ad=2.32 as=2.32 pd=20.64 ps=20.64
XHD    HD HD AVDD AVDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=2
+      ad=11.6 as=11.6 pd=81.16 ps=81.16
XHM    OH HD AVDD AVDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=2
+      ad=11.6 as=11.6 pd=81.16 ps=81.16
XHH1   HH idetn HH2 AVSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=2
+      ad=0.58 as=0.58 pd=5.16 ps=5.16
XHH2   HH2 idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=10 nf=4
+      ad=1.16 as=1.16 pd=10.32 ps=10.32
XHHW   OH EH HH AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output stages and logic
* ---------------------------------------------------------------------------
* OL and OH fall only to the tail level, 0.2 V to 0.6 V, so each drives a
* PMOS stage. EL and EH are high while IN is below the threshold. A
* stronger load speeds the fall of EL and EH but slows their rise, which
* costs TL_f at ff_hot more than it gains on the rising side. The loads
* are 1.25 uA, as the feed, which puts the trip of XLS near 0.9 V to 1 V.
XLS    EL OL AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.25
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XLK    EL idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=5 L=10 nf=5
+      ad=1.45 as=1.45 pd=12.9 ps=12.9
XHS    EH OH AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=0.25
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
XHK    EH idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=5 L=10 nf=5
+      ad=1.45 as=1.45 pd=12.9 ps=12.9

* requests
* EL is high while IN is below TL, EH while IN is below TH.
XG1N   ELB EL AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XG1P   ELB EL AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N   EHB EH AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XG2P   EHB EH AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* interlock delays
* Each follower is switched off only once the other has been enabled for
* about 150 ns, the time a released follower gate takes to slew by a Vgs at
* the stack current (5 pF to X at about 20 uA). Switched at once, both
* followers would be off together for about 200 ns, and OUT jumps by 0.2 V
* at ss, -40 C, 2 mA. ED1 follows sw1_n and ED2 follows sw2_n, each rising
* late and falling at once: the 1.5 uA of the starved device discharges
* about 150 fF (50 fF of MIM and the wire of KD1 or KD2) through about
* 0.8 V.
XD1P   KD1 sw1_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N   KD1 sw1_n KD1S AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1S   KD1S idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=6 L=10 nf=6
+      ad=1.74 as=1.74 pd=15.48 ps=15.48
XD1C   KD1 AVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XD1BN  ED1 KD1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1BP  ED1 KD1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P   KD2 sw2_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N   KD2 sw2_n KD2S AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2S   KD2S idetn AVSS AVSS sky130_fd_pr__nfet_01v8 W=6 L=10 nf=6
+      ad=1.74 as=1.74 pd=15.48 ps=15.48
XD2C   KD2 AVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XD2BN  ED2 KD2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2BP  ED2 KD2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* sw2 = EL and ED1
XG3NA  sw2_n EL G3M AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3NB  G3M ED1 AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3PA  sw2_n EL AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3PB  sw2_n ED1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4N   sw2 sw2_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XG4P   sw2 sw2_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* sw1 = EHB and ELB and ED2
* ELB gives the low detector priority: where TH lies below TL, IN between
* them keeps MNSF on.
XG5NA  sw1_n EHB G5M AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5NB  G5M ELB G5L AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5NC  G5L ED2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5PA  sw1_n EHB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5PB  sw1_n ELB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5PC  sw1_n ED2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6N   sw1 sw1_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
XG6P   sw1 sw1_n AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* Feeds and mirror gates go to their rails, the replica levels and the
* delay nodes to AVSS, so sw1 = sw2 = 0. OL and OH are held high, the side
* from which they are slow to leave: after power-down both detectors then
* only have to fall where IN lies below them, which they do at the full
* tail current. EL is held low and EH high.
XPBP   idetp enb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBN   idetn enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNS   NSH enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQL   QL enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHN   HN enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQH   QH enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOL   OL enb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPEL   EL enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOH   OH enb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPEH   EH enb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK1   KD1 enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK2   KD2 enb_n AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLD   LD enb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHD   HD enb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends olibuf_r2rdet
