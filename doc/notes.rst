==========================
olibuf design notes
==========================

1 Purpose
=========

Each design failure met while building olibuf is kept here with its cause and
its fix, at the corner named. Figures of a block testbench (benches/blocks)
come from runs on the schematics through ``signoff sim``. Figures of the
sign-off benches come from the schematics up to the drawing of the output
stage, pass device and detectors (sections 2.1 to 2.12, 3 and 4.1 to 4.8
unless they say otherwise), and from then on from those three blocks
extracted and the others on their schematics. Entries marked open are not
fixed. The unmet rows stand on the pending list of the sign-off
configuration, and section 6 gives their attempts.

2 Output stage and loops
========================

2.1 Lone follower starved at no load
------------------------------------

The lone MNSF carried 9 uA at 0 mA in the block testbench at tt. The PMOS fold
sources lose about 20% of their current at 0.3 V across them compared with
their diode, so the fold balance moved. The source and sink unit counts were
re-ratioed (13 and 16 PMOS units, 12 NMOS units).

2.2 Diode-loaded G pole
-----------------------

With only the diode on G, the local loop had 13 deg to 33 deg of phase margin
in the block testbench, as the plan's review predicted (DR-3). The diode ratio
was raised to 1:32 and a series res_high_po and cap_mim_m3_1 (0.77 kOhm,
14.5 pF) from G to AVDD now fixes the G admittance above a few megahertz.

2.3 Follower gates riding on Cgs
--------------------------------

The follower gates are fed through the 1/gm of MND and MPD, so OUT pulls them
along through Cgs and the local loop lost 30 deg to 40 deg. A 2 pF
cap_mim_m3_1 from GN and from GP to AVSS held them, but it put a pole of
9 MHz to 11 MHz into the global path (GP fed through the 5 kOhm of a 10 uA
diode), and the global loop kept 4 deg at tt, 1.3 V, 1 mA. The hold
capacitors were replaced by a 5 pF cap_mim_m3_1 across each bias diode (GN
to X and X to GP), so that GN, X and GP move together above a few
megahertz and the OTA's output holds the gates (section 2.11).

2.4 OUT step at the hand-off
----------------------------

OUT jumped 350 mV when SW2 opened, because Ib returned to the fold before GP
had slewed down at the stack current. Ib was then made to leave the fold at
once and return over about 120 ns (SW1) and 170 ns (SW2), which left a step
of 36 mV in the block testbench. That switching was replaced by the one of
section 2.20.

2.5 Local loop resonance with MPSF alone
----------------------------------------

At tt with SW1 closed (OUT above about 1.05 V) the local loop, broken at the
gate of MPCS in the stability bench, shows a resonance between 6 MHz and
8 MHz, and the global loop crosses unity near 12 MHz at about -20 deg. The
offset staircase reads 13 mV to 32 mV of error in that region, the hand-off
ramp shows OUT up to 80 mV above IN, and the whole-buffer run rings for about
a microsecond after IN steps to 1.5 V. The block testbench had shown 58 deg to
75 deg because it held X with an ideal source, so the follower gates were
held. In the whole circuit GN, X and GP hang on the OTA's second stage.
The bypass capacitors across the bias diodes and the NMOS second stage
removed it: the stability bench reads 53.7 deg or more at 1.3 V at every
corner.

2.6 Light-load phase margin
---------------------------

At 0 mA both loops cross near 15 MHz with 15 deg to 40 deg of margin at tt
in the stability bench.
MPCS then carries only the standing OUT sink and the follower difference, so
the local loop is slow. With the 150 uA sink, the 2 kOhm G resistor and the
reworked OTA, the margins at 0 mA are 45.9 deg (global) and 51 deg (local)
or more at every corner.

2.7 Replica error in precharge (open)
-------------------------------------

At the end of PRE, OUT sat 42 mV below IN in the wakeup bench at tt (target
8 mV) with the first stage. The replica error, X - OUT at IN 1.2 V and 1 mA,
is set by MPSF against MPD. MPSF sees 0.9 V to 1.0 V from source to drain
and MPD only its own Vsg, and at L = 0.15 um the drain-induced barrier
lowering moves their Vsg apart. With the reworked stage the op block
testbench gave 29 mV at tt, 6 mV at ss_cold, 24 mV at ss_hot, 34 mV at
ff_cold and 33 mV at ff_hot, with OUT below X. A ratio change moves every
corner alike and cannot close a spread of 28 mV. A longer MPSF, or a cascode
that holds its drain near GP, would remove it.

2.8 Limit cycle at IN 0.3 V and no load
---------------------------------------

The kicks run (``make kicks``, tt) starts in a large-signal oscillation of
OUT between 0.17 V and 0.57 V at about 5 MHz, with MPSF off and the switched
sink on. The negative 5 pC kick at 3 us knocks it into its stable point, after
which OUT holds 0.300 V. The stability bench reads 19 deg at that level, and
at ss_cold and ff_cold the operating point of 0.3 V and 0.7 V cannot be found
at all.
On the reworked circuit the kicks run recovers within 0.11 us after 5 pC
of each sign, and every level finds its operating point. A 10 pC kick
still starts a cycle (section 2.16).

2.9 No follower overlap at the cold slow corners
------------------------------------------------

The kit's pfet_01v8 needs about 1 V of Vsg at ss, -40 C at useful current
densities, so MPSF reaches down only to 1.04 V at ss_cold, above the 0.90 V
reach of MNSF (block testbench). No threshold can then lie inside an overlap.
The plan's reach budget assumed about 0.6 V of Vsg for MPSF. The same gap
appears at the crossed corners sf and fs at -40 C and 1.62 V.
With the followers in weak inversion and drivers of 0.1 V headroom the
overlap at ss_cold is 0.938 V to 1.012 V at 0 mA (hand-off bench), and the
thresholds sit inside it at every locked and crossed corner.

2.10 Fold source cut off by a load step
---------------------------------------

A load step of 1 mA took MNSF from 122 uA to 245 uA in the load-step bench
at tt, more than its fold source could give, so MP1 cut off and the local
loop opened for the length of the edge. The standing fold
currents are now 100 uA (XMFN0, 13 units) and 120 uA (XMFP0, 12 units), and
the load step at tt fell to 43.7 mV at 0.5 V and 43.0 mV at 1.2 V (47.1 mV
and 50.5 mV at ss_hot), schematic.

2.11 Gate poles in the global path
----------------------------------

With the hold capacitors of section 2.3 the follower gates had a pole in the
global loop, and without them the gate rode on Cgg to OUT through the 1 kOhm
to 1.5 kOhm of its diode at 2 mA, a pole of 41 MHz to 61 MHz under the
local crossover. The 5 pF bypass across each bias diode removes both, and
the diode current is 20 uA (MNSF:MND and MPSF:MPD of 6:1 in 25 um fingers).

2.12 Supply rejection of the second stage
-----------------------------------------

The PMOS second stage of the OTA had its Miller capacitor from GN to a
gate referred to AVDD, so the first stage followed AVDD and psrr_1mhz was
20.0 dB to 23.6 dB, close to f/f_c. The second stage is now an NMOS device
on X referred to AVSS, with a current source into GN and out of GP. The ac
bench at tt gives 47.5 dB to 51.4 dB with the drawn blocks extracted.

2.13 Quiescent budget
---------------------

The quiescent current at tt was 785 uA to 816 uA (budget block testbench,
schematic, before the cut). The 250 uA standing OUT sink and the 150 uA
second stage of the OTA were the largest lines. The sink is now 150 uA and
the second stage 100 uA, on a bias branch of its own. The table gives the
budget after the cut (budget block testbench at tt, schematic), in
microamperes.

=============  ======  ======  ======  ===========================================
Block          0.3 V   0.9 V   1.5 V   Main lines
=============  ======  ======  ======  ===========================================
olibuf_bias    31.2    31.2    31.2    iotan 10, iosn 10, reference 5, cascode
                                       generators 2 x 2.5, idetn 1.25
olibuf_ota     193.9   187.9   178.3   XMPR 10, tail 20, fold 2 x 18, vref 2.5,
                                       vbnc 2.5, vbpc 2.3, stack 20, XMPXR 5,
                                       second stage 100
olibuf_out     242.2   132.7   134.9   MP1 fold 100, local bias 3 x 10, G diode
                                       2 to 7, MNSF Ib 110 below the hand-off
olibuf_pass    168.2   290.5   296.3   standing sink 150 plus MPSF 135, or sink
                                       plus SW2 sink less MNSF below the hand-off
olibuf_r2rdet  6.5     7.8     7.8     before the faster detectors of 4.11
Total          642.0   650.1   648.5
=============  ======  ======  ======  ===========================================

2.14 Local loop after the sink cut
----------------------------------

With less sink current MPCS has less gm at no load, and the local crossover
at 0 mA fell to 13 MHz against a global crossover of 10 MHz (38.3 deg at
ff_hot, 0.3 V, 0 mA in the stability bench). RZ went from 0.77 kOhm to
2 kOhm and the OTA's nulling resistor from 2 kOhm to 3 kOhm, which cut the
OTA's lag at the crossover from 105 deg to 114 deg down to 95 deg to 103 deg
(loop testbench, tt and ff_hot). The larger RZ moved the local crossover at
2 mA up into the G and fold poles: 43.8 deg at ss_cold, 0.3 V, 2 mA with a
7.2 pF hold on X. A 12 pF hold made it worse (38.3 deg). A 1:48 G diode gave
50.7 deg but raised Zout at ss_hot, 1.2 V from 4.2 Ohm to 6.9 Ohm, because
the diode shunts G at 2 MHz, and was taken back. A 4.5 pF hold with the
2 kOhm RZ gives 49.0 deg with Zout at 4.16 Ohm (schematic).

2.15 Slow OTA bias at wake-up
-----------------------------

iotap carried about 2360 um2 of gate (1200 um2 in XMPX alone), about 20 pF
charged from 10 uA, so X sat near 0.15 V for 0.4 us during PRE and OUT
overshot by 157 mV at tt. XMPX now has its own 5 uA branch with a short
diode, and the iotap mirrors are at L = 1 um and 2 um. iotap settles within
20 mV 131 ns after EN_AMP (wakeup bench at tt with extra saves, schematic).

2.16 Limit cycle after a large kick at no load (open)
-----------------------------------------------------

At IN 0.3 V and 0 mA (tt, schematic) a 10 pC kick into OUT, 200 mV on the
50 pF load, starts a limit cycle of about 0.6 V at 5 MHz to 8 MHz, while
kicks of 2 pC and 5 pC die out. Above IN the only pull-down is the standing
sink, so OUT falls at about 6 V/us while the OTA drives X towards AVSS. When
OUT comes back through IN, MNSF stays off until X has slewed back, OUT
undershoots, and MNSF then takes more than its fold source (up to 380 uA),
so FN collapses, MP1 cuts off and G falls until MPCS sources more than 1 mA.
The hand-off bench shows the same cycle where its ramps hand the followers
to the detectors at 0.3 V and 0 mA. An antiparallel pair of lvt diodes from
X to OUT did not stop it. A faster pull-down or an X clamp nearer to OUT is
needed. With the stage of section 2.20, kicks of 5 pC and 10 pC at IN 0.3 V
and no load died out at tt, ss_cold, ff_cold and ff_hot (a kick deck run on
the schematics during that work, not kept in the repository). ss_hot and the
extracted blocks were not run, so the entry stays open.

2.17 Detectors undecided after wake-up
--------------------------------------

After power-down the detectors held OL high and OH low, so with IN above
TH the high detector had to leave its slow side, and its 6 pF of L = 10 um
mirror gates on idetn charged from 1.25 uA. SW1 switched MNSF off only
2.7 us after EN_BIAS at tt, 1.3 us after READY, and the whole-buffer track
error at tt read 41.4 mV (function bench, extracted). OL and OH are now both
held high in power-down, the side they are slow to leave, and EH is held
high so that SW1 stays low. The feeds are 5 uA into diodes four times the
size, and the bias phase of the sequencer is 20 clock cycles (833 ns at
24 MHz), with PRE at 13 and CLOSE at 8 cycles so that READY still rises
before 2 us. The track error is 0.25 mV to 1.85 mV at the five corners and
wake-up settles in 1.55 us to 1.59 us with at most 0.4 mV of overshoot
(function and wakeup benches, extracted).

2.18 Hand-off transient at 2 mA
-------------------------------

When SW1 or SW2 switches a follower off, Ib leaves its fold at once while
the follower carries only part of it in the both-on state, so the G node
takes a current step and OUT moves until both loops have recovered. In the
offset staircase at tt and 2 mA this reads up to 200 mV for about 150 ns
where the hand-off meets an IN step, and 35 mV where it lands in the read
window of a level on its own (sample 3 of six, extracted). The detectors
switch 0.1 us to 1.5 us after a small overdrive, so the transient can fall
at any point of a level. Slowing the removal of Ib from the fold (XT1P at
W = 0.5 um, L = 2 um and XT2N at W = 0.42 um, L = 4 um) made the
hand-off bench's OUT error 343 mV at 0 mA and 709 mV at 2 mA at tt, against
47 mV and 37 mV (schematic), and was taken back. The same step set the
track error of section 2.20 at 0 and 1 mA, and the stage of that section
removed it.

2.19 Wake-up at no load (open)
------------------------------

With no load during wake-up, OUT floats near 1.4 V in power-down, and when
EN_AMP releases G from its clamp MPCS turns on before the loops hold it, so
OUT rises to about 1.7 V before the 150 uA sink brings it down to IN about
0.3 us later (function bench at tt, IN 0.9 V, extracted). The wake-up row,
at 1 mA, sees none of it. A G release that follows the local loop, or a
sink that is stronger during PRE, would remove it.

A wake-up at no load, the first one from the operating point with PD high
as well as one after the buffer has run, fails at ss_cold with IN at 0.3 V:
in both, PRE ends with OUT above IN, and READY rises while OUT is still
ringing about IN. Both were seen with the wake-up testbench changed to IN
0.3 V and no load, its sequencer driving the macro at 24 MHz with IN
through 1 kOhm and 50 pF, and PD raised for 1 us between the two wake-ups.
The wake-up testbench as committed runs both its wake-ups at 1 mA and 1.2 V
only, so no run of the project's benches shows this case, and its figures
are not given here.

2.20 Hand-off in small steps
----------------------------

The track bench (section 5.12) moves IN in 40 mV levels and on 50 mV/us
ramps across the hand-off. On the stage as it stood before, which switched a
follower off by shorting its bias diode (SW1 from GN to X, SW2 from X to GP)
and took Ib out of the fold at once, it read 22.8 mV to 61.6 mV on the
schematics and 26.7 mV to 322 mV with the drawn blocks extracted, over five
locked and four crossed corners at 0, 1 and 2 mA, against 8 mV (``signoff
sim signoff/olibuf_own.toml track`` on the stage of commit f7b1e2a). Three causes
showed in the waveforms:

- Ib left the fold at the switch edge while the follower still carried only
  part of it, so G took a current step (section 2.18). The detectors switch
  0.1 us to 1.5 us after a small overdrive, so the step landed after IN had
  settled, at 0 and 1 mA as well as at 2 mA.
- The collapsed follower gate had to slew back by a Vgs at the diode current
  when it was released, about 200 ns at ss_cold, and the other follower was
  switched off before that, so for a moment neither conducted.
- Shorting a diode moved the charge of its 5 pF bypass capacitor (section
  2.3) into X at each edge.

SW1 and SW2 now switch the followers' drains and leave GN, X and GP alone.
MNSF's drain FQ joins the fold FN through SW1, and MPSF's drain FS joins FP
through SW2, so a released follower conducts as soon as its drain is joined,
with its gate already at its Vgs. Ib of MNSF comes into FQ through XSW1I,
which shares SW1's gate with its source higher, so on a rising gate SW1
opens before Ib leaves MNSF and on a falling gate Ib is back before SW1
closes. While SW2 is open XSW2O joins FS to OUT, and the sink Ib draws from
OUT in place of MPSF. XSW2O closes only once SW2 has stopped conducting and
opens as soon as sw2 falls. The gates G1F and G2F ramp at 2.5 uA into 1 pF,
so each switch hands the difference between Ib and its follower's current to
the fold as a ramp, the same at every corner. Small copies of the switches
(XK1, XK2) sense whether each one conducts, and the stage opens a switch
only while the other conducts, on top of the detectors' interlock.

With the drawn blocks extracted and the others on their schematics, the
track bench now reads 3.2 mV to 8.87 mV over the same 27 points, over the
limit at ff_hot at 0 mA (8.87 mV) and 1 mA (8.31 mV); section 6.3 gives the
attempts. The hand-off bench's OUT error at 0 mA fell from 31 mV to 63 mV to
5.0 mV to 10.9 mV at the five locked corners (extracted). The stage grew
from 43,395 um2 to 53,174 um2, with two rows of switch logic and clamps
added across its width.

Rows that held before still hold, but some moved (CI run of commit 98e20d9
against the one of commit b1ae121, extracted). Zout at 2 MHz at ss_hot,
1.2 V rose from 4.50 Ohm to 4.92 Ohm, the load step there from 29.4 mV to
31.3 mV, and the supply rejection at 1 MHz fell from 43.1 dB (ss_cold,
1.2 V) to 36.6 dB (ss_hot, 1.2 V). At 1.2 V MPSF works alone, and MNSF,
whose drain is cut, keeps its gate on X through CDN, so its channel couples
X to OUT; that this path sets the change is read from the circuit and was
not confirmed by a run. The power-down current at ff_hot rose from
0.0031 uA to 0.13 uA against the 1 uA limit, and its path was not traced.

2.21 Fold lead lost with the follower drains
--------------------------------------------

MNSF and MPSF are 1200 um wide with their bodies on OUT, and while their
drains sat on FN and FP their drain junctions carried a fast OUT step into
the folds, and through MP1 and MN1 into G, ahead of the followers. With the
drains on FQ and FS behind the switches that lead was gone, and the local
margin at ss_cold, 0.3 V and 1 mA fell from 52 deg to 30 deg (stability
bench, schematic). XCFN (0.5 pF, FN to OUT) and XCFP (1 pF, FP to OUT)
restore it. With 1 pF on FN as well, a release of OUT from 0.4 V above IN at
0.3 V and no load ran into a limit cycle at ff_cold (a release deck run on
the schematics during that work, not kept in the repository), so FN has
0.5 pF.

2.22 Offset samples past a reach at the cold corners (open)
-----------------------------------------------------------

With the stage of section 2.20 the offset bench (30 samples, extracted, CI
run of commit 98e20d9) reads 3 sigma of 6.2 mV at tt, 6.7 mV at ss_hot and
9.9 mV at ff_hot, but 171.0 mV at ss_cold and 145.8 mV at ff_cold, where one
sample reads 289 mV and 243 mV. In those samples a level of the staircase
takes IN past the reach of the follower in use before the hand-off has
ended, OUT clips, the OTA drives X to a rail, and OUT dives when the other
follower takes over. The same bench on the schematics (``signoff sim
--schematic`` at ss_cold during this work) read 13.4 mV, its worst sample
18.2 mV. The cold corners have the narrowest overlap (the hand-off margin is
6.7 mV at ss_cold), and the gate ramps add their time to the detectors'
delay. A faster ramp than 2.5 uA into 1 pF was not run; a slower one
(2 uA) raised the schematic figure at ss_cold to 221.7 mV.

In the CI run of commit e9a3c41, with the power-down ties of section 2.23,
the row reads 28.0 mV at ss_cold, set by one sample (43.6 mV at IN 0.75 V
on the falling staircase; the other 29 read 9.3 mV or less), 7.10 mV at
ff_cold, 9.18 mV at ff_hot, 7.19 mV at tt and 6.77 mV at ss_hot. These are
other samples, not the same ones mended: added devices change the mismatch
draws of the devices after them. With mismatch on, the first sample at
ss_cold read OUT - IN at the operating point of -0.52 mV with the added
devices and -1.25 mV with them taken out; with mismatch off both read
-0.24 mV (operating points of that sample's deck, both netlists). The
mechanism above was not removed, and the cold figures move with the draw.

2.23 Wake-up after a run
------------------------

The wakeup bench started from the operating point with PD high, a state that
only the first power-up gives. Now it wakes the buffer up, holds PD high for
1 us and wakes it up again, and the rows take the worse of the two. On the
stage of section 2.20 the second wake-up at ss_cold overshot by 311.2 mV,
against 1.31 mV for the first (wakeup bench, extracted drawn blocks, other
blocks schematic). In power-down nothing drove X, the OTA's output between
the follower diodes with about 15 pF on it: the run left it at 0.46 V at the
start of PRE, against 0.16 V from the operating point, and OUT ran past IN
during PRE. Node voltages read at the start of each PRE (a copy of the
bench deck with every node saved) showed INN, the OTA's fold, mirror, tail
and steering nodes (a1, b1, b2, tp, tn, vref) and the output stage's G2O
adrift as well, b1, b2 and vref kicked to -0.36 V by the falling bias
lines.

1. X and INN tied to OUT in power-down and BIAS, in the precharge block:
   14.3 mV at ss_cold for the second wake-up, 0.04 mV for the first. Tied to
   a rail, X would forward-bias MND's source junction to its well on OUT
   whenever OUT stays high in power-down.
2. The OTA's a1, a2, tn to AVDD and b1, b2, tp, vref to AVSS as well, each
   side chosen so that no pair conducts: 0.039 mV and 0.040 mV.
3. G2O to AVSS in the output stage (drawn, DRC and LVS pass, area
   unchanged), so that XSW2O is open while SW2 conducts: 0.052 mV for both
   wake-ups at ss_cold, with settle times of 1.5545 us and 1.5546 us. The
   same circuit with PD high for 10 us in place of 1 us (a copy of the bench
   deck) read 0.080 mV for both.

What still differs at the start of PRE are nodes that no PRE transient
starts from: the detectors' internal nodes, which BIAS drives and which were
still deciding at IN 1.2 V and ss_cold (sw1 and sw2 were the same), and the
supply and stack nodes of the starved switch drivers (A1U, A2D, A2M, A3T),
a few femtofarads against the 1 pF ramp capacitors. The power-down current
at ff_hot is 0.128 uA, as before (ipd bench, extracted).

In the CI run of commit e9a3c41 the rows read 1.55 us to 1.59 us and
0.019 mV to 0.74 mV (ff_hot, first wake-up) over the five corners, and the
two wake-ups differ by at most 0.04 ns and 0.06 mV at each corner. The first
wake-up's overshoot fell too, at ss_cold from 1.31 mV to 0.04 mV with the
first step alone, which starts PRE with X on OUT, 0 V, in place of 0.16 V.

2.24 Bias lines coupled into the local loop
-------------------------------------------

With the stage of section 2.20 drawn and extracted, the loop broken at G
with every other loop closed (section 5.14) read 32.7 deg at ss_cold,
0.3 V and 1 mA, and the global loop at 0 mA 37.8 deg at ff_cold, 0.9 V
(IN arrived from below, MNSF alone) and 38.9 deg at ff_hot, 0.6 V, where the
stage of commit f7b1e2a read 46.3 deg, 45.9 deg and 45.9 deg. Zout at 2 MHz
at ff_hot_low and 1.2 V read 5.15 Ohm against 4.67 Ohm (the same benches on
a checkout of each commit, extracted drawn blocks, other blocks schematic).

At 1 mA the loop at G crosses over where its gain is nearly flat with
frequency, about 0.8 from 55 MHz to 90 MHz at ss_cold and 0.3 V, while its
phase climbs from -163 deg at 40 MHz to -120 deg at 70 MHz, so a small loss
of gain there moves the crossover into much less phase. With every block on
its schematic the point read 52.5 deg; with the wiring capacitance of G
taken out of the extraction 44.7 deg, and with the two dummy devices on G
taken out 33.3 deg. The wiring couples G and OUT into VB1, VB2, iosp and
iosn, which had no capacitor of their own, and each of them sets the current
of a device in the local loop (MP1, MN1, the fold sources and sinks). 1 pF
from VB1 and VB2 to their rails, added to the extracted netlist, gave
41.6 deg, and 1 pF on all four 50.7 deg.

With the four holds the global break at 0 mA read 39.6 deg and 40.5 deg, and
Zout 5.17 Ohm. The attempts below were run with 1 pF holds, on copies of the
tree with the extracted netlist edited to match each schematic (not kept in
the repository), at the six points and Zout above:

1. X hold XCH from 4.5 pF to 3.4 pF: 41.5 deg and 42.3 deg, but 39.8 deg at
   G at ss_cold, 0.3 V and 1 mA.
2. XCFP from 1 pF to 0.5 pF: 41.5 deg and 41.9 deg, and 40.1 deg at G.
3. OUT sink from 150 uA to 200 uA: 46.7 deg and 48.6 deg, every point met,
   Zout 5.10 Ohm. Not kept: the quiescent current, 647 uA to 668 uA at tt
   against 700 uA, would rise by the 50 uA; it was not simulated.
4. RZ from 2 kOhm to 2.5 kOhm: 45.2 deg and 46.3 deg, Zout 5.07 Ohm.
5. RZ of 3 kOhm: 49.1 deg and 50.4 deg, Zout 4.96 Ohm.
6. RZ of 3.5 kOhm, kept: 51.7 deg and 53.4 deg, Zout 4.85 Ohm, and
   62.3 deg at G at ss_cold, 0.3 V and 1 mA.

Above a few megahertz the G admittance is 1/RZ, so RZ sets the local gain
there: the local crossover at no load, which must stay well above the
global one, and the local gain at 2 MHz, which Zout is divided by. The cause
of the Zout rise itself was not found: at ff_hot_low, 1.2 V and 1 mA the
global loop gain was about 7 % lower from 0.6 MHz to 6 MHz than on the
stage of commit f7b1e2a, with the gain from X to OUT the same.

The holds were then drawn at 1 pF (XCV1, XCV2, XCIP, XCIN, MIM in the
capacitor column beside XCZ), and in the CI run of that circuit (commit
a8e5bd1) the wake-up at ss_cold overshot IN by 131 mV during PRE: the
stage's bias came up late, OUT rose only to 0.18 V in the first 0.35 us of
PRE and then ran past IN. With RZ of 3.5 kOhm the holds were sized again
(ss_cold, 0.3 V, 1 mA at G; ff_cold, 1.2 V, 0 mA at G; wake-up overshoot at
ss_cold): none, 48.0 deg, 44.5 deg, 0.15 mV; 0.25 pF, 64.3 deg, 49.9 deg,
0.12 mV; 0.5 pF, 63.6 deg, 52.5 deg, 0.15 mV; 0.68 pF, wake-up 0.20 mV;
1 pF, 62.4 deg, 54.9 deg, 131 mV. They are 0.5 pF now. Drawn and extracted,
the six points read 51.4 deg and 53.0 deg in the global loop and 63.7 deg,
64.4 deg, 63.8 deg and 52.3 deg at G, Zout at ff_hot_low 4.84 Ohm, and the
wake-up overshoot 0.03 mV to 0.30 mV at the five corners (``signoff sim``).

At 0 mA the loop at G with every other loop closed stays far below 45 deg
at most points where MNSF works alone (row stability_gate, section 6.2): it
crosses over
at 25 MHz to 30 MHz, above a resonance near 10 MHz of the global loop with
the local loop open, and carries its phase lag. At ss_cold and 0.3 V it read
14.4 deg before the holds and reads 15.8 deg now.

3 OTA and bias
==============

3.1 Ratioed mirror outputs
--------------------------

Outputs ratioed with nf were 7% to 8% off, because the kit bins threshold and
mobility by total W, so W = 8 um with nf = 2 is not two W = 4 um devices.
Ratioed mirrors use identical unit devices with m.

3.2 Zero-current bias solution
------------------------------

The operating point put IBIAS at 49 V. The cascode line vbnc was fed from vbp,
which itself depended on vbnc, so a zero-current solution existed. vbnc is now
fed from vbpc, which depends on IBIAS alone.

3.3 OTA phase margin
--------------------

The replica loop had 23 deg with a 10 uA second stage. A 30 uA sink on GN
raised the second stage's gm from 0.16 mS to 0.58 mS, with 1.35 pF of Miller
capacitance. A 10 kOhm nulling resistor left a high-frequency gain floor of
gm1 (Rz - 1/gm2) above unity once X left the loop (36 deg at ff_cold), so Rz
is about 7.9 kOhm. A bottom mirror at L = 8 um put a pole near 29 MHz and is
now W = 6 um, L = 4 um.

3.4 OTA second stage
--------------------

The NMOS second stage runs at 150 uA (XMN9 W = 200 um, L = 0.35 um, gm about
3.2 mS). With a 10 uA fold the NMOS input pair left the cascodes 4 uA, and
the mirrored half of the signal lagged 24 deg at 10 MHz through the fold
and mirror nodes, so the fold sources carry about 18 uA. The nulling
resistor is about 2 kOhm, well above 1/gm2, so that its left-half-plane zero
near 45 MHz gives back about 10 deg of that lag at the global crossover. A
7.2 pF hold on X raised the local margin at 2 mA from 41 deg (3 pF) to
50 deg in the loop testbench, for 3 deg more OTA lag. The tail steering of
5/9 let the global crossover fall 10% to 17% from the PMOS to the NMOS side
of the range, so it is 6/10.

4 Detectors, switches and logic
===============================

4.1 Detector offset and swing
-----------------------------

A current-source load fed from separate PMOS and NMOS mirrors gave 26 mV to
63 mV of threshold offset that moved with corner, so the detector uses a
mirror load (about 7 mV). Its output only fell to the pair's tail voltage and
drew 7 uA of crowbar current in the next stage at ff_hot, so a PMOS gain stage
with a 0.625 uA load follows it. TH fell below TL at ss_hot and both were
re-centred.

4.2 Precharge on resistance
---------------------------

With the NMOS body on AVSS the precharge switch had 20 kOhm at ss_cold. A body
on INN cut it but injected 60 mV to 100 mV through the gate-to-body
capacitance. The body is now on the X or OUT side, with the PMOS doubled:
2.7 kOhm and at most 15 mV of injection into 300 fF.

4.3 Node names differing only in case
-------------------------------------

ngspice folds node names to lower case, so an output pre of olibuf_ctl was the
input PRE itself, and the second connection was dropped without an error. The
precharge enables are pch and pch_n.

4.4 Off PMOS leakage
--------------------

A pfet_01v8 at L = 0.15 um leaks about 50 nA per um at ff, 85 C, which would
spend most of the 1 uA power-down budget in the enable buffers alone. Every
PMOS that is off in power-down has L = 0.25 um or more.

4.5 Co-simulation
-----------------

- Icarus starts once in an ngspice process, so a second analysis runs with the
  sequencer dead and its outputs low. Co-simulated benches run exactly one
  transient.
- An adc_bridge with a gap between in_low and in_high passes x to Icarus,
  which counts 0 to x to 1 as two rising edges. Both thresholds are DVDD/2.
- Without a timescale the module's outputs never change.
- A missing .vvp leaves the outputs low after one message, so each run compiles
  its own copy from the RTL before its analysis.

4.6 Inverter-threshold detectors
--------------------------------

Current-starved inverters with replica-derived trip points were tried first
for SW1 and SW2. An inverter's trip point follows the kit's NMOS and PMOS
thresholds against each other, not the followers' reach, and at 0 mA the
hand-off bench read margins of -31 mV at ss_cold and -95 mV at sf_cold
(crossed corner). The detectors are differential pairs that compare IN with
two reach replicas instead (olibuf_r2rdet), and their thresholds follow
both reaches at every corner.

4.7 Both followers off at the hand-off
--------------------------------------

With both switches driven at once from the detectors, both followers were
off together for about 200 ns while the released gate slewed by a Vgs, and
OUT jumped by 0.2 V at ss_cold and 2 mA. An interlock now switches each
follower off only about 300 ns after the other has been enabled.

4.8 Replica size
----------------

Each reach replica is one finger of its follower (3.75 um2 for MPSF, 8.75
um2 for MNSF) at the follower's own current density near 0.09 uA/um,
below the 40 um2 of the plan's hand-off budget. At the same density and
length a 40 um2 replica would draw 10 to 20 times the 1.25 uA feed. The
mismatch of the thresholds is recorded by ``make mismatch``.

4.9 Extracted detectors and the interlock
-----------------------------------------

The extracted layout adds about 85 fF of wiring on EL, EH, KD1 and KD2 and
about 110 fF on OL and OH. The interlock delay grew to about 850 ns at
ss_cold, and because TL and TH lay almost on top of each other at the narrow
corners, the interlock held SW2 back on a falling IN and SW1 on a rising IN
by about 17 mV each. The high detector's reference devices are now 1.5 times
as wide as its IN devices, which lifts TH by n kT/q ln 1.5 (about 15 mV at
-40 C), and the delay capacitors went from 7 um by 7 um to 5 um by 5 um.

4.10 Low threshold under the reach of MPSF at ff_hot
----------------------------------------------------

At ff_hot the replica level QL sits about 70 mV below the reach of MPSF
(0.478 V against 0.550 V), and with tails of 4:3 TL lay only about 1.95 n
kT/q above QL, so TL_f fell 6.3 mV below the reach at 0 mA. The low
detector's tails are 5:4, about 2.2 n kT/q. Stronger loads on EL and EH
(0.5 uA) sped up the rising thresholds but slowed the rise of EL and cost
7 mV of TL_f at ff_hot, and were taken out again. A hysteresis source of a
third of a tail unit needs L = 50 um, for which nfet_01v8 has no model, so
XLH1 and XHH1 stay at L = 20 um and 2/3 of a unit.

4.11 Slow hand-off on the drawn detectors
-----------------------------------------

On the extracted detectors a threshold crossing by a small overdrive took
1 us to 2 us to reach SW1 or SW2. OL and OH were driven by 0.625 uA and
0.5 uA tails and had to slew about 0.7 V to the trip point of the PMOS
stage, EL and EH fell through a 0.25 uA load, and the interlock capacitors
discharged at 0.25 uA (about 450 ns). In the offset bench at ss_cold, where
the reach of MNSF ends at 1.01 V, IN passed that reach before SW1 switched
MNSF off, both followers fought, and one mismatch sample read 24.5 mV. Every
tail, hysteresis sink, gain-stage load and interlock sink now runs from
L = 10 um fingers at two to six times the current, and the detectors draw
8.4 uA to 14.6 uA. From an IN step to 10 mV past a threshold to the switch
edge, interlock included, the extracted detectors take 507 ns at ss_cold
(1264 ns before), but still 1119 ns at tt and 1528 ns at ff_hot on the
rising side, where only about a tenth of tail A is steered at the threshold.
The plan's 200 ns needs a regenerative latch or a current comparator after
the pair (open). The wider mirror rows drew the cell 60,749 um2 wide.

5 Benches
=========

5.1 Shared nodes between bench copies
-------------------------------------

The stability bench first fed its four copies from one IBIAS current source,
so each copy got 2.5 uA, and from shared IN and enable nodes, through which
each injection reached the other copies. The loop gains then showed a flat
0 dB plateau up to 1 GHz. Every copy now has its own bias source and its own
resistors to the ideal sources.

5.2 DC sweeps under the kit's compatibility mode
------------------------------------------------

The sign-off tool runs ngspice with ngbehavior=hsa, the kit's setting. In that
mode a DC sweep solved every point afresh: a detector-only sweep showed no
hysteresis (TH and TL the same rising and falling) and a whole-buffer sweep of
120 points took four minutes. Without the mode the same sweep showed 20 mV to
30 mV of hysteresis and ran in seconds, but device currents also differed
(iq 524 uA against 576 uA), so the kit's mode is kept. The offset and hand-off
benches use transients instead: a staircase of 49 levels and two ramps.

5.3 Noise analysis
------------------

.noise was refused while the input source had no AC value, and then ran with
no data because the save list of the AC runs still applied. The AC magnitude
of VIN is set to 1 and the save list cleared just before the noise run, and
the integrated noise is read from the current plot, whose number depends on
the runs before it. A failed noise run voided the whole ac run, impedance and
supply figures included.

5.4 Hand-off reach
------------------

The top reach was first taken at the first time IN - OUT rose through 5 mV
with both followers held on. At 0 mA OUT dips for a moment where MPSF takes
over near 0.56 V, so the reach of MNSF read 0.56 V and the margin -480 mV.
The top reach is now the last such crossing. A reach by follower current was
tried and dropped, because MNSF still carries 168 uA where OUT stops
following at the top: the stack, not the follower, runs out of headroom.

5.5 Runs without an operating point
-----------------------------------

Where the loops oscillate, ngspice falls back to a transient operating point
that never settles, and the sign-off run waited 30 minutes for each such run.
Every bench now has a limit of 5 minutes a run.

5.6 Edge search
---------------

The search for the next PD edge in the pd_pulse figures found the same edge
again, because it skipped only points up to the last edge and not the
interval that held it, and spun without end. The search now starts past the
interval of the last edge and is bounded to ten edges.

5.7 Two copies in one stability deck
------------------------------------

The stability bench first held two copies of the buffer in one netlist, one
for each loop. Near a hand-off level the operating point of the pair did not
converge, because each copy's detectors have hysteresis, and the run fell to
a transient operating point. Each loop now has its own deck and run. In the
local-loop deck the OTA's inverting input was held at AC by 1 kOhm and 1 F
from a copy of OUT, and the transient operating point left that node at
0 V, so the local margins read 103 deg at the wrong operating point. The
hold is now 1 Ohm and 1 uF. Gmin and source stepping failed at most levels
and took two thirds of each run, so both decks go straight to the transient
operating point. At tt and 0.9 V the margins moved by less than 0.1 deg and
the run fell from 177 s to 41 s.

5.8 Offset staircase dwell
--------------------------

With 0.3 us on each of 49 levels the offset bench read the error before the
hand-off had settled near the top of the range. The staircase has 33 levels
of 0.45 us each, and the offset row at tt read 6.43 mV (3 sigma of 30
samples, schematic) afterwards.

5.9 Inductive hold in the loop testbench
----------------------------------------

The loop testbench held its open-loop copies through a 1 MH inductor. The
gate leakage of the OTA's input pair through that path left a false
operating point, and the copies are now held through a resistor and a 1 F
capacitor from a buffered copy of OUT.

5.10 Hand-off ramps and the run limit
-------------------------------------

At the corners where the buffer rings near the hand-off, the ramps of the
hand-off bench ran past the 5-minute limit, and the ramps are now 20 mV/us.

5.11 Device probes on extracted blocks
--------------------------------------

Extraction renumbers the devices of the drawn blocks, so a probe such as
the follower current by device name has no value there. The hand-off bench
prints the follower gate drives from the stage's ports instead, and the
block testbenches, which probe devices by name, run on the schematics.

5.12 Track bench
----------------

The function bench steps IN by 0.6 V or more, so the detectors switch during
the edge, and it reads only the last 200 ns of each 2 us level. It could not
see a hand-off that lands after IN has settled. The track bench
(benches/track.sp) holds the core in its READY state, feeds IN through
1 kOhm and moves it in 40 mV levels of 1.1 us from 0.3 V to AVDD-0.3 V and
back, then on ramps of 50 mV/us between 0.45 V and 1.15 V, with 0, 1 or 2 mA
and 50 pF on OUT. It prints the largest magnitude of OUT-IN after the first
0.4 us of each level and over each ramp. Its row, with the 8 mV of the
specification, is held by the project's own configuration
(signoff/olibuf_own.toml) at the five locked and the four crossed corners.

The figure moves with the time step by about 0.5 mV. With the deck's
maximum step of 10 ns halved to 5 ns, ff_hot read 9.27 mV at 0 mA and
8.12 mV at 1 mA and tt 5.83 mV and 5.46 mV, against 8.87, 8.31, 5.56 and
5.52 mV; at 20 ns the same points read 8.78, 8.18, 5.09 and 5.88 mV
(extracted, ``signoff sim`` on copies of the deck with the step changed,
not kept in the repository). No verdict changes at these points. The 5 ns
step took about 1.8 times the CPU of the 10 ns one.

5.13 Stuck operating point in the global loop deck
--------------------------------------------------

With the stage of section 2.20, the transient operating point of the
global loop deck at ff_cold, 0.3 V and 0 mA settled with OUT 0.2 V above IN,
the OTA at its low rail and MNSF off, and the margin read there belonged to
no working state. The deck now sets OUT and both sides of the break at X to
the level as nodesets, and the point solves with OUT at IN.

5.14 Loops broken with every other loop closed
----------------------------------------------

The stability bench reads the local loop at G with the global loop held
open (section 6.2), which shows whether the local loop is stable on its own,
not the margin of the closed buffer at G. ``stability.py closed`` brings IN
to each level from each end of the range, 0.3 V and AVDD-0.3 V, at
0.5 V/us in a transient of the closed buffer and holds it for 6 us, so that
the detectors keep the state that the path leaves; the node voltages at its
end become the nodesets of the loop deck. A run fails if the operating point
at any load leaves the switch-line state of the arrival. The loop deck
breaks G and the OTA's inverting input, each with every other loop closed,
by series voltage and shunt current injection. A transient operating point
from power-up at the level, as the stability bench takes, finds the same
detector state as an arrival from below at ff_cold and 0.9 V. The project's
own configuration holds the G break as row stability_gate (locked corners
and levels, 0, 1 and 2 mA) and the specification's Zout row at the four
crossed corners as row zout_crossed.

6 Rows not met
==============

The offset row of the specification and the track row of the project's own
configuration stay unmet after three attempts each, and the project's own
stability_gate row is unmet at 0 mA (section 6.2). Every
figure below comes from the sign-off benches with the output stage, the pass
device and the detectors extracted and the other blocks on their schematics,
unless a line says otherwise.

6.1 Offset
----------

The row takes 3 sigma of 30 mismatch samples of the largest magnitude of OUT-IN over a
staircase of 33 levels at 2 mA (limit 8 mV).

1. Staircase dwell from 0.3 us to 0.45 us a level, on the first reworked
   stage before the blocks were drawn: 6.43 mV at tt (schematic).
2. Output stage and OTA reworked, blocks drawn and extracted: 199.3 mV at
   ss_cold, with the detectors switching 1 us to 2 us after a threshold
   crossing, so that IN passed the reach of MNSF before SW1 switched.
3. Detector tails, loads and interlock sinks at two to six times the
   current: 56.2 mV in one of four samples at ss_cold, 2.5 mV to 5.5 mV in
   the other three (four-sample run).
4. Detector outputs held high in power-down, 5 uA feeds and a longer bias
   phase: 131.7 mV at tt, 36.4 mV at ss_cold, 116.3 mV at ss_hot, 32.7 mV at
   ff_cold and 77.9 mV at ff_hot (the best so far, sign-off run of the
   closing commit).

In attempt 4 every sample has two levels on which a hand-off happens. On the
other levels, where OUT moves by less than 10 mV after the first 150 ns, the
worst error over all samples is 4.4 mV at tt, 4.0 mV at ss_cold, 5.1 mV at
ss_hot, 4.2 mV at ff_cold and 8.0 mV at ff_hot (the same runs, read with
staircase_errors). The row is set by the hand-off transient of section 2.18,
not by the input pair.

5. Hand-off stage of section 2.20: 6.2 mV at tt, 6.7 mV at ss_hot, 9.9 mV
   at ff_hot, 145.8 mV at ff_cold and 171.0 mV at ss_cold (CI run of
   commit 98e20d9). The cold figures come from one sample each (section
   2.22).

The power-down ties of section 2.23 are no attempt at this row, but change
its samples: 28.0 mV at ss_cold (one sample), 9.18 mV at ff_hot, 7.19 mV at
tt, 6.77 mV at ss_hot and 7.10 mV at ff_cold (CI run of commit e9a3c41).
Nor are the bias-line holds and RZ of section 2.24. With them the row reads
35.7 mV at ss_cold, from four samples on the falling staircase (52.8 mV and
19.3 mV at IN 0.75 V, 18.4 mV and 11.9 mV at IN 0.81 V; the other 26 read
7.7 mV or less), 9.85 mV at ff_hot, 6.16 mV at tt, 6.66 mV at ss_hot and
6.99 mV at ff_cold (CI run of commit ccdd406). The holds are devices added
to the circuit, so the draws differ from those before; on the same draws,
with RZ at 2 kOhm, ss_cold read 92.9 mV, one sample 154.8 mV and the same
three others 12.7 mV to 19.6 mV (``signoff sim`` on a copy of the tree with
the extracted netlist edited). With 1 pF holds (commit a8e5bd1) the same
draws read 20.8 mV in all, the largest samples 25.7 mV and 19.1 mV
(``signoff sim``): which samples pass a reach during a hand-off moves with
any change to the stage's dynamics.

6.2 Stability
-------------

The row takes the least valid margin of two breaks at 0, 1 and 2 mA at four
levels (limit 45 deg): the global loop broken at INN with the local loop
closed, and the local loop broken at G with the global loop held open at AC.
Every loop passes through G, so the second does not see the margin at G of
the closed buffer, which the kick damping of each run shows lower.

1. G resistor XRZ of 2 kOhm with a 4.5 pF hold on X: 43.5 deg at ss_cold
   0.3 V, 43.6 deg at 0.7 V and 44.3 deg at 0.9 V, all in the local loop at
   1 mA, and 44.6 deg at ff_cold 0.3 V. Every other point is 45.9 deg or
   more (sign-off run of the closing commit). The same circuit on its
   schematics gave 49.0 deg or more.
2. XRZ of 1.6 kOhm: 46.2 deg at ss_cold 0.3 V, 47.4 deg at ff_cold 0.3 V,
   47.7 deg at ff_hot 0.3 V, but 40.1 deg at ff_cold 0.9 V in the global
   loop at 0 mA (seven points run).
3. XRZ of 1.8 kOhm: 44.7 deg at ss_cold 0.3 V and 43.1 deg at ff_cold
   0.9 V (four points run).
4. XRZ of 2 kOhm with a 6.1 pF hold on X: 46.3 deg at ss_cold 0.3 V,
   45.4 deg at ss_cold 0.9 V and 48.2 deg at ff_cold 0.3 V, but 43.7 deg at
   ff_cold 0.9 V in the global loop at 0 mA (six points run).

A smaller RZ lowers the local crossover at 1 mA, where the G and fold poles
cost phase at the cold corners, and a larger hold on X keeps the follower
gates steadier there. The first lowers the stage admittance at no load and
the second adds lag to the OTA, and the global loop at ff_cold, where the
OTA crosses over at 15 MHz, has no phase to spare for either. On the
schematic a 1:48 G diode and a 12 pF hold on X were also tried (section
2.14). XRZ stayed at 2 kOhm and the hold at 4.5 pF, the best least margin
of the four. The kick damping printed beside each margin was 0.13 to 0.19 at
0 mA where MNSF works alone, which is less than the margins suggest.

With the stage of section 2.20 and the same XRZ and hold, the least margins
were 39.6 deg at ff_cold 0.9 V in the global loop at 0 mA, with MNSF alone
inside the detectors' hysteresis band, and 43.2 deg at ss_cold 0.3 V and
44.5 deg at ss_cold 0.7 V in the local loop at 1 mA (CI run of commit
e9a3c41). With the bias-line holds and the XRZ of 3.5 kOhm of section 2.24
the row is met: 49.1 deg or more at every point, the least at ss_cold,
0.3 V in the local loop at 0 mA, with kick dampings of 0.17 to 0.36 at
0 mA, 0.36 to 0.54 at 1 mA and 0.42 to 0.58 at 2 mA (``signoff sim`` of the
stability bench at the five corners and four levels, extracted drawn
blocks, other blocks schematic).

The row reads the local loop with the global loop held open. Broken at G
with every other loop closed (section 5.14, row stability_gate of the
project's own configuration), the loop reads 48.5 deg or more at 1 and 2 mA
at every point, but at 0 mA it is under 45 deg at eleven of the twenty
points, 15.8 deg at ss_cold and 0.3 V the least, each with MNSF working
alone (section 2.24; the same corners and levels). A
second-order loop with a damping of 0.17 to 0.36 has 19 deg to 39 deg of
phase margin (computed, not simulated), so the kicks at 0 mA side with the
closed reading. No change has been tried for those points.

6.3 Track error
---------------

The row of the project's own configuration takes the largest magnitude of
OUT-IN of the track bench (section 5.12) at 0, 1 and 2 mA at the five locked
and four crossed corners (limit 8 mV, 27 points). Before the attempts it
read 26.7 mV to 322 mV (extracted) and 22.8 mV to 61.6 mV (schematic).

1. Drains switched as in section 2.20, with the switch gates driven through
   RC links and no make-before-break inside the stage: 6.8 mV or less on the
   schematics, but the local margin at ss_cold 0.3 V and 1 mA fell to
   30 deg (section 2.21), and the global margin at ff_hot, 0.3 V and 0 mA
   to 34 deg while MNSF, pinned with its drain cut, still passed Ib into
   OUT.
2. Lead capacitors XCFN and XCFP, Ib of MNSF cut by XSW1I on SW1's gate, and
   RC gate links of about 550 kOhm and 1 pF: 7.53 mV at worst (ff_hot,
   2 mA), every point met with the drawn blocks extracted, but the offset
   row at ss_cold read 892.9 mV (3 sigma of 30 samples, extracted), because
   the RC links reached SW1's threshold about 1 us late at ss_cold.
3. The RC links replaced by current-starved gate drivers of 2.5 uA into
   1 pF, with make-before-break from the sensing copies XK1 and XK2: 3.2 mV
   to 7.8 mV at 25 points, and 8.87 mV at ff_hot, 0 mA and 8.31 mV at
   ff_hot, 1 mA, both on the staircase down through 0.615 V (``signoff run
   signoff/olibuf_own.toml`` in the CI run of commit 98e20d9; 8.88 mV and
   8.32 mV in that of e9a3c41, with the power-down ties of section 2.23).
   The offset row at ss_cold on the schematics fell to 13.4 mV against
   110.5 mV with the RC links.

With the bias-line holds and RZ of section 2.24, which are no attempt at
this row, it reads 8.43 mV at ff_hot and 0 mA and 8.13 mV at ff_hot and
1 mA on the same staircase, 7.94 mV on the falling ramp at ff_hot and 0 mA,
and 7.43 mV or less at the other 25 points (CI run of commit ccdd406).

The third attempt is the circuit kept, the best least figure of the three
that also keeps the other rows. The error left at ff_hot comes on the way
down through 0.615 V, where SW2 cuts MPSF and MNSF takes over; its cause
was not taken further. A slower ramp (2 uA) cost the offset row at ss_cold
(section 2.22).


7 Sequencer testbench and flow
==============================

The sequencer olibuf_seq is checked in Icarus by the command bench seq
(tb/run_seq.py) and taken through the stock OpenROAD flow on sky130hd by the
command bench flow (flow/run_flow.py). Both run once, for their rows at tt.

The testbench compares the sequencer with a phase-by-phase reference that
counts the clock edges since PD fell. The five outputs are compared a quarter
period after every clock edge and 2 ps after every PD edge, and each output
that differs at a compare point counts as one failure. PD is asserted 10 ps
before, on and 10 ps after the first and the last cycle end of every phase,
in pulses shorter than a cycle in every phase, and in 200 random cases from a
fixed seed. A release exactly on a clock edge may be taken by that edge or by
the next one, so such a wake-up is scored against the alignment that fits it
better. The reset test starts three sequencers from power-up (clock running,
clock stopped, PD rising on a clock edge) and counts the outputs that read X
or Z at any sample from the first PD assertion on.

The table gives the figures of each parameter set, from ``signoff sim
signoff/olibuf.toml seq`` (make seq) at commit 434e9d2. The product set
leaves the RTL at its own defaults.

=============  ===================  ========  ========  =======  =======
Set            SYNC BIAS PRE CLOSE  Compares  Failures  Samples  Unknown
=============  ===================  ========  ========  =======  =======
minimum        2 1 1 2              3996      0         1070     0
product        2 20 13 8            13528     0         3074     0
full_counter   3 31 19 12           19030     0         4274     0
long           5 64 64 64           50476     0         11030    0
mixed          4 1 40 2             14252     0         3062     0
=============  ===================  ========  ========  =======  =======

The flow reads flow/config.mk and flow/olibuf_seq.sdc, with CORNERS set to
slow and fast, a hold margin of 0.1 ns and two cores. PD gets no input delay.
Its assertion is bounded by 20 ns to every register and, less the 8 ns
output delay, to every output, and it has no hold check, because every
register after the first synchroniser stage holds its reset value at D when
PD falls. The routed result is timed one Liberty view at a time with the
flow's extracted parasitics and derates of 0.95 and 1.05, and with the clear
arcs of the registers enabled. The table gives the figures of ``signoff sim
signoff/olibuf.toml flow`` (make flow) at commit 434e9d2. The design has 55
logic cells (13 registers) and the flow took 2.1 minutes.

============  ================  ==============  =============
Corner        Liberty view      Setup slack     Hold slack
============  ================  ==============  =============
slow          ss_n40C_1v60      10.100 ns       0.638 ns
fast          ff_n40C_1v95      11.375 ns       0.155 ns
============  ================  ==============  =============

The detailed router left no violation and no antenna net. The worst setup
slack is the PD bound to the outputs, and the worst clocked setup path, a
register to an output, has 31.46 ns at the slow corner. The worst hold path is the direct link
between the two synchroniser stages at the fast corner.

The planted fault close_not_cleared leaves CLOSE out of the asynchronous
clear. On a patched copy the seq bench gave 535 unknown outputs and 2360
failures over the five sets (tb/run_seq.py, commit 434e9d2).

7.1 Coverage read before PD moved
---------------------------------

The first testbench run left 11 of the 29 stimulus bins empty, though the
stimulus aimed at every one of them. The phase of an assertion was read when
the case was scheduled, right after the previous release, so almost every
assertion was filed under the power-down phase. The phase is now read when
PD moves, from the last compare on the clock, and run_seq.py fails on any
empty bin.

7.2 Slow Liberty view
---------------------

The flow first took ss_100C_1v60 as its slow view. Timed at both 1.60 V
views, the first routed result gave a worst setup slack of 19.37 ns at 100 C
and 19.11 ns at -40 C, and an arrival at the EN_BIAS output of 1.88 ns
against 1.96 ns (before the clear arcs were timed). At 1.60 V these cells are
slower cold than hot, so the slow view is now ss_n40C_1v60. At 1.95 V the
cold view is the faster one on the same result (hold slack 0.157 ns at -40 C
against 0.171 ns at 100 C), so the fast view is ff_n40C_1v95.

7.3 Outputs cleared by PD left untimed
--------------------------------------

The first timing script reported no path from PD to the outputs, because
OpenSTA skips the registers' clear-to-Q arcs by default, so only the PD bound
to the reset pins was checked. The script now enables those arcs, and the
bound from PD through the clear to each output sets the worst setup slack.


8 Error-and-noise model
=======================

The model (model/olibuf_model.py) predicts the output error of the buffer as
the sum of four terms::

    e(t) = -Zout(f, I) * i_load(t) + H_avdd(f) * v_avdd(t) + V_os + n(t)

Here * is a convolution, i_load is the current drawn from OUT counted from
the 1 mA operating point, v_avdd is the ripple on AVDD, H_avdd is 1/PSRR,
V_os is the offset and n(t) the output noise. The model bench
(benches/model.py, ``make model CORNER=tt``) simulates every input at the
corner of its own run, with the output stage, the pass device and the
detectors extracted and the other blocks on their schematics, and reads
nothing from an earlier run.

8.1 Inputs
----------

The table gives the run behind each input. At each level one operating point
of the ac bench's circuit is found first, and its node voltages are passed to
the later runs at that level as nodesets.

====================  ===================================================  ===============
Input                 Run                                                  Levels
====================  ===================================================  ===============
Zout(f, I)            circuit of the ac bench, AC current into OUT from    0.5, 0.9, 1.2 V
                      1 kHz to 1 GHz, loads 0.5, 1 and 1.5 mA
H_avdd(f)             ac bench deck, AC on AVDD at 1 mA                    0.9 V
Noise density         ac bench deck, .noise from 10 Hz to 1 MHz at 1 mA    0.9 V
V_os mean and sigma   operating point at 1 mA with the kit's mismatch,     0.9 V
                      seeds 1 to 8
Transistor load step  load-step bench deck                                 0.5, 0.9, 1.2 V
====================  ===================================================  ===============

8.2 Method
----------

Every waveform is sampled every 0.1 ns, and each response is applied as a
Hermitian spectrum on the FFT bins of the record. Each record runs at least
5 us past its last event, so that the wrap of the FFT carries no tail onto
its start. Inside the AC range, log magnitude and unwrapped phase are
interpolated on log frequency. Below 1 kHz the real part is held and the
imaginary part scales with frequency. Above 1 GHz the admittance 1/Zout is
continued as a capacitance and an inductance fitted to the susceptance of
the top octave. The AVDD ripple is taken to drive a fixed current into OUT
there, its coupling admittance H_avdd/Zout held at its value at 1 GHz.

Zout falls as the load current rises. The load current is therefore cut
into ten bands between its lowest and highest value, and each band passes
through the Zout at its own current, interpolated between the three AC runs
and held beyond them.

The noise record gives every FFT bin inside the band of the .noise run a
complex Gaussian draw (seed 2) that carries the power of that bin. The band
below the first bin of the record enters as one constant draw. Devices are
silent in a transient, so this noise is an estimate from .noise.

The offset is the mean and the sample sigma of OUT against the input source
over eight operating points, each in a copy of the corner's header with
MC_MM_SWITCH set to 1 and the seed set to 1 to 8. It leaves out process
variation (MC_PR_SWITCH stays 0), every level but 0.9 V, every load but
1 mA and the hand-off transients that set the offset row (section 6.1).
Eight samples give sigma to about 25%.

8.3 SAR case
------------

The model predicts the error of the SAR case in the table. The figure
kick_error_mv is the peak of the magnitude of e(t) over the span, mean
offset included, plus three sigma of offset, which is the peak error of a
part whose offset lies 3 sigma from the mean on the unfavourable side.

==============  =============================================================
Quantity        Value
==============  =============================================================
Level           IN 0.9 V
Steady load     1 mA
Kicks           1 pC, 1 ns at half height, 0.2 ns edges, one at the start of
                each bit at 16 MHz
Kick signs      both, from numpy's default generator with seed 1 (a positive
                kick draws charge out of OUT)
Aggressor       24 MHz trapezoid in series with AVDD that lifts it by 50 mV
                for half of each period, 1 ns edges
Span            200 us (3200 kicks)
Noise           seed 2, band of the .noise run
==============  =============================================================

8.4 Results
-----------

The table gives the figures of ``signoff sim signoff/olibuf.toml model
--corner tt --out build/signoff/model_tt`` and of the same command at
ss_cold, at commit f48588d. Model figures come from the model, transistor
figures from the buffer with its drawn blocks extracted. The last column is
the same run at tt on a copy with the planted fault of section 8.10.

==========================  =========  =========  ==========
Figure                      tt         ss_cold    tt, fault
==========================  =========  =========  ==========
Model peak at 0.5 V         16.59 mV   11.40 mV   16.57 mV
Transistor peak at 0.5 V    14.84 mV   9.84 mV    16.37 mV
Error at 0.5 V              11.8 %     15.9 %     1.2 %
Model peak at 0.9 V         17.24 mV   12.08 mV   19.01 mV
Transistor peak at 0.9 V    18.24 mV   10.50 mV   19.56 mV
Error at 0.9 V              5.5 %      15.1 %     2.8 %
Model peak at 1.2 V         18.24 mV   11.95 mV   20.12 mV
Transistor peak at 1.2 V    19.73 mV   12.94 mV   21.17 mV
Error at 1.2 V              7.5 %      7.6 %      5.0 %
loadstep_error_pct          11.8 %     15.9 %     5.0 %
Offset mean                 0.43 mV    0.45 mV    0.43 mV
Offset sigma                0.99 mV    1.04 mV    0.99 mV
Kick term peak              17.13 mV   16.93 mV   17.11 mV
AVDD term peak              17.08 mV   9.50 mV    14.16 mV
Noise rms                   35.1 uV    32.2 uV    48.4 uV
kick_error_mv               32.12 mV   27.24 mV   28.43 mV
==========================  =========  =========  ==========

The agreement row holds at tt only, where it is met. At ss_cold the model
reads 15 to 16% high at 0.5 V and 0.9 V. The same command at the other
corners gave loadstep_error_pct of 11.6% at ss_hot, 22.3% at ff_cold (at
0.5 V) and 8.6% at ff_hot, and kick_error_mv of 33.17 mV, 29.08 mV and
33.20 mV. A run of the model bench took 47.5 s to 67.4 s of CPU on one
thread over the five corners, the sign-off tool's own preparation included.

8.5 Kick train on transistors
-----------------------------

``make kick-train`` runs the kick train and the aggressor of the SAR case
from 1 us to 11 us on transistors at tt (benches/model_kicks.sp, drawn
blocks extracted), and writes the model's prediction of the same span beside
it to build/datasheet/kick_train.csv. Offset and noise are left out of both,
because a transient at the nominal corner has neither. At commit f48588d the
peak error was 28.63 mV from the model and 28.17 mV from the transistors,
and the target took 100 s of CPU.

8.6 Zout at one load current
----------------------------

With Zout taken at the 1 mA of the ac bench alone, the model's load-step
peaks read 13.9%, 14.3% and 15.1% under the transistors' at 0.5, 0.9 and
1.2 V (tt). Zout rises as the load falls (at 0.9 V and 31.6 MHz it is
77.5 Ohm at 0.5 mA, 56.6 Ohm at 1 mA and 47.9 Ohm at 1.5 mA), and the step
spends half its swing below 1 mA. Zout is now simulated at 0.5, 1 and
1.5 mA and the load current passes through it in bands (section 8.2). A
single Zout, the mean over the currents of the step, read 7.5%, 10.1% and
11.2% under the transistors. The transistors show a larger peak on the
rising load edge than on the falling one at 0.9 V and 1.2 V (18.2 mV against
15.3 mV at 0.9 V) and equal peaks at 0.5 V, which the banded model follows
only in part, so the error at 0.5 V is the largest.

8.7 Continuation from 100 MHz
-----------------------------

The ac bench first swept to 100 MHz, where Zout still sits on the skirt of
its resonance with the load near 35 MHz. The capacitance fitted to the top
octave came out at 77 pF, where the load and the stage make about 52 pF,
and a fit with unscaled columns dropped the inductive term altogether. The
AC sweeps of the ac bench now reach 1 GHz, where the admittance reads
51.9 pF, and the columns of the fit are scaled to order one. The figures of
the ac bench did not move: the clean pass of the fault run in section 8.10
read zout_2mhz at 4.50 Ohm and psrr_1mhz at 43.09 dB at their worst points,
as before.

8.8 Kick error read at IN
-------------------------

The first comparison of the kick train read the transistors' error as
OUT - IN and gave 24.6 mV against 28.6 mV from the model. A kick reaches IN
through the input pair's capacitance and the 1 kOhm of its source, so IN
moves by about 3 mV within the kick. The transistors' error is now OUT
against the input source, and a single 1 pC kick then peaks at 16.6 mV on
transistors against 16.7 mV through the model's Zout at 1 mA.

8.9 Operating points at ss_cold
-------------------------------

At ss_cold every operating point went through failed gmin stepping and then
source stepping, about 8 s each, and every AC and noise run found its own,
so one run of the model bench took 212 s of CPU. Its eight mismatch offsets
also moved by up to 0.08 mV from one such solution to the next. Each level
now starts from one operating point whose node voltages are given to the
later runs as nodesets, and the run takes 52 s. With the nodesets the offset
of seed 7 agreed within 0.1 uV with a run at reltol 1e-6.

8.10 Planted compensation fault
-------------------------------

The planted fault miller_cap_decimal_slip (tests/faults) gives the OTA's
Miller capacitor XCC a width of 341 um for 34.1 um, so it is 23.5 pF instead
of 2.35 pF. It is aimed at the row zout_2mhz, which the ac bench runs in
about 15 s. ``signoff run signoff/olibuf.toml --only faults -j 2`` at commit
f48588d passed both planted faults. Under this one Zout at 2 MHz read
2.41 Ohm to 11.73 Ohm over the five corners and three levels, with 10 of
the 15 points over the 5 Ohm limit (worst at ss_hot, 1.2 V), while the
clean copy met the row. The run took 55 minutes, most of it the clean
copy's pass over every row. The model's figures under the fault are in the
last column of the table in section 8.4.
