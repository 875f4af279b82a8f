==================
olibuf datasheet
==================

1 Description
=============

olibuf is a unity-gain reference and ADC-driver buffer for a SKY130
microcontroller, placed as a power-down hard macro beside the core logic. It
drives the SAR ADC reference pin and the comparator thresholds from an input
between 0.3 V and AVDD-0.3 V, sources a steady load of up to 2 mA and absorbs
charge kicks in both directions, with an output impedance of 5 ohm or less at
2 MHz.

The output stage is the two-quadrant composite stage of the hybrid switching
amplifier paper (Section III). The sourcing device MPCS carries the load. The
source followers MNSF and MPSF carry only their bias current, which the
diode-connected MND and MPD set, and each follower sits in a local loop in
which MN1 or MP1 senses its current and steers the gate G of MPCS. The loop
gain divides the follower's output impedance, and no class-AB bias is needed.
A two-stage Miller OTA with complementary input pairs (the NMOS pair
nfet_01v8_lvt) closes the global loop from IN to OUT. Two level detectors
compare IN with replicas of the followers' reach and, through SW1 and SW2,
turn off the follower that would clip by opening its drain from its fold,
so that OUT follows IN over the whole input range.

The block diagram shows the signal path from IN to OUT.

.. code-block:: text

    DVDD domain                     AVDD domain: olibuf_core
    PD  --+-> olibuf_seq --EN_BIAS--> olibuf_bias <-- IBIAS (10 uA)
    CLK --+   (SystemVerilog) EN_AMP, PRE, CLOSE --> olibuf_ctl (level buffers)
    READY <---+
    IN ---+----------------------> olibuf_ota (+) --GN,GP--> olibuf_outstage --G--> olibuf_pass --> OUT
          |   olibuf_precharge --> olibuf_ota (-)              MND MPD MNSF MPSF       MPCS         |
          |     INN to X (PRE) or to OUT (CLOSE) <------X----- MN1 MP1 SW1 SW2                      |
          |     <------------------------------------------------------------------------- OUT ---+
          +----------------------> olibuf_r2rdet ---SW1, SW2--> olibuf_outstage

A SystemVerilog sequencer in the DVDD domain wakes the buffer up through
bias, precharge and loop closure, and then asserts READY (section 6).

The output stage (olibuf_outstage), the pass device (olibuf_pass) and the
hand-off detectors (olibuf_r2rdet) are drawn in Magic. Every transistor
figure in this datasheet simulates these three blocks from the extraction of
their layout and the OTA, bias, level buffers and precharge switches from
their schematics, which carry junction areas and estimated wire loads. Such
a figure is marked "extracted drawn blocks, other blocks schematic". A
figure of the error-and-noise model is marked model.

2 Ports
=======

The table gives the ports of the analog macro olibuf_core, in the order of
its subcircuit.

===========  =========  ======  ===================================================
Port         Direction  Domain  Function
===========  =========  ======  ===================================================
AVDD         supply     AVDD    analog supply, 1.62 V to 1.98 V
AVSS         supply     AVDD    analog ground
IN           input      AVDD    reference input, 0.3 V to AVDD-0.3 V, gates only
OUT          output     AVDD    buffered output, sources 0 to 2 mA into 50 pF
IBIAS        input      AVDD    10 uA bias current into an NMOS diode, steered to
                                AVSS while EN_BIAS is low
EN_BIAS      input      DVDD    bias mirrors on
EN_AMP       input      DVDD    OTA and output stage on
PRE          input      DVDD    precharge, the OTA's inverting input on the
                                replica X
CLOSE        input      DVDD    loop closed, the OTA's inverting input on OUT
===========  =========  ======  ===================================================

The four enables come from the sequencer at DVDD logic levels and are
buffered to AVDD inside the macro (olibuf_ctl). The table gives the ports of
the sequencer olibuf_seq.

=======  =========  ======  ===================================================
Port     Direction  Domain  Function
=======  =========  ======  ===================================================
CLK      input      DVDD    clock, 24 MHz
PD       input      DVDD    power-down, active high, asynchronous reset
EN_BIAS  output     DVDD    to olibuf_core
EN_AMP   output     DVDD    to olibuf_core
PRE      output     DVDD    to olibuf_core
CLOSE    output     DVDD    to olibuf_core
READY    output     DVDD    OUT is settled and may be used, with a load
                            current (at no load see section 9.5)
=======  =========  ======  ===================================================

3 Operating conditions
======================

The buffer is specified over the conditions below.

=====================  ======  =======  ========  =====
Parameter              Min     Typ      Max       Unit
=====================  ======  =======  ========  =====
AVDD                   1.62    1.80     1.98      V
DVDD                   1.60    1.80     1.95      V
Temperature            -40     27       85        C
IN                     0.3              AVDD-0.3  V
Load current, sourced  0                2         mA
Load capacitance               50                 pF
IBIAS                          10                 uA
CLK                            24                 MHz
=====================  ======  =======  ========  =====

OUT is rated for sourced load current. Its own pull-down is the standing OUT
sink of 150 uA, so no steady current into OUT is specified, while charge
kicks of either sign are absorbed by the followers and the local loops.

Every row of section 4 is held at the five corners below, which the
specification's limits fix. The passives are the kit's res_high_po and
cap_mim_m3_1 at their low or high corner.

=======  =======  ======  ======  ===========  ========
Corner   Process  AVDD    DVDD    Temperature  Passives
=======  =======  ======  ======  ===========  ========
tt       tt       1.80 V  1.80 V  27 C         typical
ss_cold  ss       1.62 V  1.60 V  -40 C        high
ss_hot   ss       1.62 V  1.60 V  85 C         high
ff_cold  ff       1.98 V  1.95 V  -40 C        low
ff_hot   ff       1.98 V  1.95 V  85 C         low
=======  =======  ======  ======  ===========  ========

The crossed corners sf_cold and fs_cold (1.62 V, -40 C), ff_hot_low (ff,
1.62 V, 85 C, passives high) and ss_cold_fast_passives (ss, 1.62 V, -40 C,
passives low) hold the main function and the hand-off in a configuration of
their own, and the output impedance in the project's own configuration.

4 Electrical characteristics
============================

Each figure below is printed by one of the project's testbenches and judged
by ``signoff`` against the specification's limit. A row is held at every
corner of section 3 unless its conditions name fewer. The typical column
gives the figure at tt over the output levels of the row, and the worst
column the worst figure with its corner and level. The tables are generated
by ``scripts/datasheet.py`` from the spec/values.csv of a sign-off run.

.. include:: datasheet_tables.rst

The crossed corners were run in the same CI run
(``signoff run signoff/olibuf_crossed.toml``, extracted drawn blocks, other
blocks schematic). The worst track error was 1.71 mV (ff_hot_low) against
8 mV, and the least hand-off margin 9.6 mV (ss_cold_fast_passives).

The project's own configuration (``signoff run signoff/olibuf_own.toml``)
holds three rows of its own. The track row sees what the function bench
cannot: IN moves in 40 mV levels of 1.1 us over the whole range and back and
on 50 mV/us ramps across the hand-off, and the figure is the largest
magnitude of OUT-IN after the first 0.4 us of each level and over each
ramp, at the five corners of section 3 and the four crossed corners. The
stability row at G breaks the loop at the gate of MPCS with every other
loop closed, after IN has come to its level from each end of the range, at
the corners and levels of the specification's stability row. The Zout row
is the specification's output impedance at the four crossed corners. The
table gives their figures in the same CI run (extracted drawn blocks, other
blocks schematic).

===============================  =======================================  ======  =============  ===========================  ======
Parameter                        Conditions                               Limit   Typical (tt)   Worst (corner, point)        Status
===============================  =======================================  ======  =============  ===========================  ======
Track error across the hand-off  0, 1 and 2 mA, 50 pF, nine corners       8 mV    4.3 to 5.2 mV  8.43 mV (ff_hot, 0 mA)       missed
Phase margin at G                every other loop closed; 0, 1 and 2 mA,  45 deg  24.1 to        15.8 deg (ss_cold, 0.3 V,    missed
                                 50 pF; OUT 0.3, 0.7, 0.9, 1.3 V                  50.7 deg       0 mA)
Output impedance at 2 MHz        1 mA sourced, 50 pF; OUT 0.5, 0.9,       5 ohm                  4.84 ohm (ff_hot_low,        met
                                 1.2 V; the four crossed corners                                 1.2 V)
===============================  =======================================  ======  =============  ===========================  ======

The track row is missed at ff_hot where IN falls across the hand-off in
40 mV levels, at 0 mA (8.43 mV) and 1 mA (8.13 mV). It is met at the other
25 points, with 2.7 mV to 7.1 mV at the crossed corners (section 9.3). The
row at G is missed at no load, at eleven of its twenty points (section
9.2), and is 48.5 deg or more at 1 and 2 mA. At ss_cold_fast_passives and
0.9 V the operating point of the Zout run came from ngspice's transient
fallback, which signoff notes; it read 1.20 ohm, between its neighbours.

The drawn configuration (``signoff run signoff/olibuf_drawn.toml``) holds
one row on each drawn block alone. In the same CI run its figures equal
those of the whole buffer above, and its rows stay open until the OTA,
bias, level buffers and precharge are drawn (section 9.4).

5 Typical curves
================

The curves are made by ``make datasheet``, which runs the testbenches afresh
and plots their data with ``scripts/datasheet.py``. Each caption names its
run and netlist.

.. include:: datasheet_curves.rst

6 Wake-up sequence and power-down
=================================

6.1 Sequence
------------

The sequencer counts clock cycles after PD falls, with a two-flip-flop
synchroniser on the release of PD. The table gives its phases for the
parameters BIAS_CYCLES = 20, PRE_CYCLES = 13 and CLOSE_CYCLES = 8, counted in
rising CLK edges after PD falls.

=======  ==========  ======  ==============================  =========================
Phase    CLK edges   Cycles  Outputs high                    What settles
=======  ==========  ======  ==============================  =========================
SYNC     1 to 2      2       none                            release of PD
BIAS     3 to 22     20      EN_BIAS                         mirrors, bias lines and
                                                             the detectors' decision
PRE      23 to 35    13      EN_BIAS, EN_AMP, PRE            OUT pulled to the
                                                             replica X under load
break    36          1       EN_BIAS, EN_AMP                 PRE released before CLOSE
CLOSE    37 to 43    7       EN_BIAS, EN_AMP, CLOSE          global loop removes the
                                                             replica error
READY    44 onwards          EN_BIAS, EN_AMP, CLOSE, READY   normal operation
=======  ==========  ======  ==============================  =========================

Because PD may fall anywhere in a clock period, READY rises 43 to 44 cycles
after PD falls, 1.79 us to 1.83 us at 24 MHz. The break of one cycle keeps
the OTA's inverting input from being connected to X and to OUT at once, and
it is taken out of CLOSE_CYCLES.

The wake-up testbench wakes the buffer up twice: first from the operating
point with PD high, then after the buffer has run and PD has been high for
1 us. At tt (``make datasheet`` at commit ccdd406, extracted drawn blocks,
other blocks schematic) the two wake-ups agreed to 0.03 ns and 0.001 mV
(figure 5.4): PRE rose 0.952 us and fell 1.494 us after PD fell, OUT stood
26.8 mV below IN at the end of PRE, and OUT settled within 2 mV of its
final value 1.57 us after PD fell. The replica error is larger than the
8 mV that the architecture aims at (the design notes, section 2.7), but the
loop removes it during CLOSE with 0.03 mV of overshoot. During PRE OUT rose
without falling back by more than 0.8 mV, and passed 1.17 V 0.43 us after
PRE rose.

6.2 Power-down
--------------

A rising edge of PD clears every sequencer output at once, without the
clock. With every enable low, each mirror branch is cut and each bias line
clamped, G is held at AVDD so that MPCS is off, GN, X, GP and INN are tied
to OUT, the OTA's inner nodes are clamped, SW1 and SW2 are held on with
XSW2O open, and OUT floats. X and INN stay tied to OUT through BIAS, so PRE
starts from the same state whether the buffer has run or not. The 10 uA of
IBIAS is steered to AVSS from the bias source's own supply, so it does not
appear in the AVDD current. The power-down current was 0.13 uA at ff_hot
(1.98 V, 85 C) against 1 uA in the CI run of section 4 (extracted drawn
blocks, other blocks schematic).

6.3 Sequencer verification
--------------------------

The sequencer is checked in Icarus against a behavioural reference of its
phases by the testbench seq (tb/), which also holds the reset test, and it
is placed and routed on sky130hd by the stock OpenROAD flow (flow/). The
testbench runs five sets of phase lengths, each with 248 cases of PD
asserted in every phase, on both sides of a clock edge, in pulses shorter
than a cycle and at random times from a fixed seed. The table gives the
figures of the CI run of section 4.

==============================  ====================================================
Figure                          Value
==============================  ====================================================
Mismatches against reference    0 of 101,282 compares
Unknown outputs after PD        0 of 22,510 samples
Cells after routing             55, of which 13 flip-flops
Route violations                0 (detailed route and antenna)
Setup slack, 5% derate          10.100 ns slow (ss, -40 C, 1.60 V),
                                11.375 ns fast (ff, -40 C, 1.95 V)
Hold slack, 5% derate           0.638 ns slow, 0.155 ns fast
==============================  ====================================================

The slow Liberty is taken at -40 C because at 1.60 V the cells are slower
cold than at 100 C. PD is asynchronous. Its path through each register's
clear to the outputs is timed, and it sets the worst setup slack.

7 Layout of the drawn blocks
============================

The three drawn blocks come from one Magic script (``make layout``) and pass
DRC and LVS in the sign-off run. The table gives their areas from the CI run
of section 4 (``signoff run signoff/olibuf_drawn.toml``).

================  ============  ==========================================
Block             Area          Contents
================  ============  ==========================================
olibuf_outstage   53,615 um2    MND, MPD, MNSF, MPSF, MN1, MP1, folds, G
                                network, bias-line holds, SW1, SW2 and
                                their drivers, OUT sink
olibuf_pass       694 um2       MPCS
olibuf_r2rdet     90,402 um2    both detectors, replicas and interlock
================  ============  ==========================================

The follower pairs MNSF and MND, and MPSF and MPD, are drawn common-centroid.
The pictures below are made by ``make layout-png`` at commit ccdd406.

.. figure:: layout_olibuf_outstage.png
   :alt: Layout of olibuf_outstage

   Figure 7.1. olibuf_outstage.

.. figure:: layout_olibuf_pass.png
   :alt: Layout of olibuf_pass

   Figure 7.2. olibuf_pass.

.. figure:: layout_olibuf_r2rdet.png
   :alt: Layout of olibuf_r2rdet

   Figure 7.3. olibuf_r2rdet.

8 Error-and-noise model
=======================

The error-and-noise model (model/olibuf_model.py) gives the output error as
the load and kick current through Zout(f), plus the AVDD ripple through
1/PSRR(f), plus the offset, plus the output noise. The model testbench
(``signoff sim signoff/olibuf.toml model``) simulates each input at the
corner of its own run: Zout at 0.5, 1 and 1.5 mA and each of the three
levels, the supply gain and the .noise spectrum at 0.9 V and 1 mA, and the
offset from eight operating points with the kit's mismatch. Because ngspice
has no periodic noise analysis and its devices are silent in transient, the
noise in the model is an estimate from .noise. The design notes (section 8)
give the method.

The model is checked against the extracted transistors on the load step of
section 4 (0.5 mA to 1.5 mA and back, 20 ns edges, 50 pF). The table gives
the peak deviations of the CI run of section 4 at tt.

==========  ===========  =================  =======
OUT         Model        Transistors        Error
==========  ===========  =================  =======
0.5 V       12.95 mV     11.69 mV           10.8 %
0.9 V       14.29 mV     14.72 mV           2.9 %
1.2 V       15.51 mV     16.14 mV           3.9 %
==========  ===========  =================  =======

The agreement row holds at tt, where the worst error is 10.8% against 15%.
At the other corners of the same run the worst error was 13.6% at ss_cold,
6.2% at ss_hot, 16.7% at ff_cold and 7.7% at ff_hot, each at 0.5 V but at
ff_cold (0.9 V). The design notes (section 8.6) give the cause of the
largest error at tt.

The model then predicts the error of a SAR converter that loads OUT for
200 us. The table gives the case.

==============  =============================================================
Quantity        Value
==============  =============================================================
Level           IN 0.9 V, 1 mA steady load, 50 pF
Kicks           1 pC each, 1 ns at half height, one a bit at 16 MHz, signs
                from a fixed seed
Aggressor       24 MHz square wave of 50 mV with 1 ns edges in series with
                AVDD
Noise           drawn from the .noise density with a fixed seed
==============  =============================================================

The table gives the predicted peak error over the 200 us, with the offset
mean and 3 sigma of the offset included, from the same CI run. The kick and
aggressor terms are the peaks of each term alone.

=========  ==========  ============  ==============  =========  ===========
Corner     Kick term   AVDD term     Offset mean,    Noise      Peak error
                                     sigma
=========  ==========  ============  ==============  =========  ===========
tt         16.3 mV     12.2 mV       0.43, 0.99 mV   35 uVrms   29.3 mV
ss_cold    16.1 mV     16.1 mV       0.45, 1.04 mV   32 uVrms   29.7 mV
ss_hot     16.5 mV     13.3 mV       0.32, 1.03 mV   42 uVrms   30.0 mV
ff_cold    16.0 mV     16.9 mV       0.44, 0.97 mV   28 uVrms   31.5 mV
ff_hot     16.6 mV     12.1 mV       0.37, 1.00 mV   40 uVrms   28.5 mV
=========  ==========  ============  ==============  =========  ===========

The kick train and the aggressor were also run for 10 us on the transistors
at tt (``make kick-train`` at commit ccdd406, extracted drawn blocks, other
blocks schematic), beside the model's prediction of the same span without
offset and noise. The peak error was 25.5 mV from the model and 25.1 mV from
the transistors, and the two waveforms differed by 1.5 mV at most
(figure 5.7). The offset in the model leaves out process variation and the
hand-off transients that set the offset row (section 9.1).

9 Special cases and limits not met
==================================

9.1 Offset
----------

The offset row is not met. Its figure is the largest magnitude of OUT-IN over a
staircase of 33 levels from 0.3 V to AVDD-0.3 V at 2 mA, 3 sigma of 30
mismatch samples. In the CI run of section 4 it was 6.16 mV at tt, 6.66 mV
at ss_hot, 6.99 mV at ff_cold, 9.85 mV at ff_hot and 35.7 mV at ss_cold
against 8 mV (extracted drawn blocks, other blocks schematic). The ss_cold
figure comes from four samples, which read 52.8 mV and 19.3 mV at IN 0.75 V
and 18.4 mV and 11.9 mV at IN 0.81 V on the falling staircase, while the
other 26 read 7.7 mV or less. These samples were not traced. In the cold
outliers traced before, a level of the staircase took IN past the reach of
the follower in use before the hand-off had ended, so that OUT clipped
until the other follower took over. The design notes (sections 2.22 and
6.1) give the cause and the attempts.

9.2 Stability
-------------

The stability row is met. At each level and load it takes the lesser
margin of two breaks: the global loop broken at INN with the local loop
closed, and the local loop broken at G with the global loop held open at AC,
INN following OUT through a 1 ohm and 1 uF hold (a pole at 160 kHz). In the
same CI run the least margin was 49.1 deg at ss_cold and OUT 0.3 V, in the
local loop at 0 mA, and the least global margin 51.4 deg at ff_cold and
0.9 V at 0 mA, with MNSF alone inside the detectors' hysteresis band.

Every loop passes through G, so the local break with the global loop held
open shows whether the local loop is stable on its own, but not the margin
of the closed buffer there. The project's own configuration breaks G with
every other loop closed, after IN has come to its level from each end of
the range (section 4). That margin is 48.5 deg or more at 1 and 2 mA at
every point, but at no load it is under 45 deg at eleven of the twenty
points, where MNSF works alone: 15.8 deg at ss_cold and 0.3 V, 17.3 deg at
ss_cold and 0.7 V, 18.5 deg at ff_cold and 0.7 V, and 20.4 deg to 29.7 deg
at the others. The damping read from a 0.1 pC kick into OUT in the same run
sides with that reading: 0.17 to 0.36 at 0 mA, 0.36 to 0.54 at 1 mA and
0.42 to 0.58 at 2 mA, and a second-order loop with a damping of 0.17 to
0.36 has 19 deg to 39 deg of phase margin (computed, not simulated). The
buffer at no load rings after a kick, and each ring dies out. The design
notes (sections 2.24 and 6.2) give the cause and the attempts.

Above the global crossover the magnitude of Zout rises to a peak of 34 ohm
to 73 ohm between 25 MHz and 50 MHz, where the stage resonates with the
load, and the supply rejection falls to 1.0 dB to 11.5 dB between 25 MHz and
126 MHz, in the fifteen ac runs of ``make datasheet`` at commit ccdd406
(extracted drawn blocks, other blocks schematic). The highest peak is at
ff_hot and OUT 0.5 V and the lowest rejection at ss_cold and OUT 0.5 V,
where MNSF works alone. Above the peak Zout falls to the 3.1 ohm of the
load capacitance at 1 GHz.

9.3 Track error across the hand-off
-----------------------------------

The track error fails at ff_hot when IN falls across the hand-off in small
steps, at 0 and 1 mA. The project's track bench moves IN in 40 mV levels of
1.1 us over the whole range and back, and on 50 mV/us ramps across the
hand-off, and reads the largest magnitude of OUT-IN after the first 0.4 us
of each level and over each ramp. In the CI run of section 4 it read
8.43 mV at ff_hot and 0 mA and 8.13 mV at ff_hot and 1 mA on the levels
down through 0.615 V, where MNSF takes over from MPSF, against 8 mV, 7.94 mV
at ff_hot and 0 mA on the falling ramp, and 7.43 mV or less at every other
corner and load (``signoff run signoff/olibuf_own.toml``, extracted drawn
blocks, other blocks schematic). The figure moves with the simulation step:
with the step halved, on the circuit before its power-down ties, it read
9.27 mV at ff_hot and 0 mA (design notes, section 5.12). The design notes
(sections 2.20 and 6.3) give the cause and the three attempts.

9.4 Drawn configuration
-----------------------

The three rows of the drawn configuration are met with the drawn blocks
extracted, but stay open because the OTA, bias, level buffers and precharge
switches have no layout yet.

9.5 Behaviour outside the specified rows
----------------------------------------

The cases below lie outside the rows of section 4 and are open. Each is
described in the design notes with the run that showed it.

- Wake-up at no load. OUT floats near 1.4 V in power-down and, when EN_AMP
  releases G, rises to about 1.7 V before the standing sink brings it to IN
  about 0.3 us later (section 2.19). At no load a wake-up, the first one
  as well as one after the buffer has run, can leave OUT ringing when READY
  rises, so that READY does not mark a settled OUT; both fail at ss_cold
  with IN at 0.3 V. The wake-up row, at 1 mA, sees none of this.
- A 10 pC kick at IN 0.3 V and no load started a limit cycle of about
  0.6 V at 5 MHz to 8 MHz on the stage before its switches were moved to the
  follower drains. On the present stage such kicks died out at tt, ss_cold,
  ff_cold and ff_hot on the schematics, and the case was not run at ss_hot
  or with the drawn blocks extracted (section 2.16).
- The detectors take 0.5 us to 1.5 us from a small overdrive to the switch
  edge (section 4.11), and the hand-off adds the ramps of the switch gates,
  which sets the cold figures of the offset row of section 9.1.
