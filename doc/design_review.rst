=================================
olibuf design review findings
=================================

1 Scope
=======

The plan was reviewed by reading only, before any design work, against the
requirements. Each finding below is a case worked through the plan that
broke it. The table gives the failing case, its severity, the fix taken or
the reason for none, and the bench or run that covers it. The later cases
R-1 to R-4 come from a second reading of the plan; they are listed with the
result of the shortest simulation that shows them. The findings DR-11 to
DR-25 come from the measurement of the first circuit and from a reading of
the revised plan, DR-27 and DR-28 from the measurement of the built buffer, and
section 4 gives their status on the reworked circuit. DR-29 comes from the
loop broken at G with every other loop closed on the drawn stage.

2 Findings of the first review
==============================

The first review produced ten findings, six of them high.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - ss_cold, 1 mA, OUT at 0.5 V (MNSF alone) or 1.2 V (MPSF alone). With
       fixed fold sources and a diode-loaded G, the lone follower's current
       is (Io - K dI)/(K+1) in one region and its negative in the other, so
       one region always starves its follower.
     - high
     - SW1 and SW2 also take Ib out of the switched follower's own fold
       source, so the balance at G does not move at the hand-off.
     - handoff prints both follower currents 10 mV each side of every
       threshold at 0, 1 and 2 mA. ac prints Zout at 0.5 and 1.2 V.
   * - DR-2
     - Any corner, IN 0.3 V, 0 mA. With MPSF off, nothing sinks OUT, the
       local loop has no gain and a positive kick cannot leave OUT.
     - high
     - SW2 connects an NMOS sink of Ib on OUT while MPSF is off.
     - stability at 0.3 V and 0 mA at every corner. The make target
       ``kicks`` applies 5 pC of each sign at IN 0.3 V and 0 mA. Its record
       at tt (records/kicks_tt.txt) recovers within 0.11 us after each kick.
       A 10 pC kick still starts a limit cycle (design notes, section 2.16),
       so the finding stays open for large kicks.
   * - DR-3
     - tt, OUT 1.3 V or 0.9 V, 0 mA. The diode load makes the G pole fall
       with the MPCS current while the local crossover stays high.
     - high
     - The G pole is set by an element that does not depend on load, and
       every loop is judged at 0, 1 and 2 mA.
     - stability at 0, 1 and 2 mA at every vout and corner.
   * - DR-4
     - tt or ff_cold at 0.9 V, ss_cold from 0.60 V to 0.77 V, where both
       input pairs conduct. A plain summing stage doubles gm1 and the global
       crossover.
     - high
     - Constant-gm input stage by tail steering. The locked stability row
       includes 0.7 V.
     - stability at 0.3, 0.7, 0.9 and 1.3 V at every corner. The make
       target ``vout-sweep`` runs stability in 50 mV steps. Its record at
       tt (records/vout_sweep_tt.txt) reads 45.8 deg to 61.8 deg at every
       step but 0.85 V, inside the band where both followers are on, which
       reads 40.6 deg, so the finding is still open.
   * - DR-5
     - ss_cold, 1.62 V, IN 0.8 V to 0.9 V. Body effect on rail-tied wells
       turns the overlap of the followers into a gap of about 200 mV.
     - high
     - MNSF and MND are nfet_01v8_lvt in a p-well on OUT, MPSF and MPD share
       an n-well on OUT, and the well capacitance counts on OUT.
     - handoff prints each follower's reach at every corner.
   * - DR-6
     - ss_hot, OUT 1.2 V, 1 mA. A follower biased at 130 uA at no load is
       cut off at 2 mA because it takes 1/(1+T) of every load change.
     - high
     - Ib is set at the middle of the load range.
     - ac at ss_hot, offset and handoff at 2 mA.
   * - DR-7
     - ss_cold, IN falling through TL_f at 0 mA and rising through TH_r at
       2 mA. The load moves each reach by about 20 mV.
     - medium
     - Margins are taken at the load that is worst for each follower.
     - handoff at 0 and 2 mA at every corner. ``make mismatch`` records
       10 samples at sf_cold (25.4 mV to 43.1 mV of margin) and fs_cold
       (47.9 mV to 62.8 mV).
   * - DR-8
     - ipd at ff_hot with the bench's 10 uA still driven into a released
       IBIAS pin.
     - medium
     - IBIAS is steered to AVSS by an NMOS switch in power-down, and the
       bench source has its own supply.
     - ipd prints V(IBIAS) and the current with the bench source at 0 and
       at 10 uA.
   * - DR-9
     - wakeup at IN 1.2 V, 1 mA. OUT sits at the replica level for the whole
       of PRE, so the replica error reads as overshoot.
     - medium
     - Replica error held to 8 mV or less with OUT below X.
     - wakeup prints the error at the end of PRE beside settle_us and
       overshoot_mv: -8.6 mV at ss_cold to -61 mV at ff_hot, OUT below X,
       still open (DR-16). ``make mismatch`` records 10 samples at ss_cold
       and tt.
   * - DR-10
     - offset row with 30 samples. Pairs of 40 um2 give 1.2 mV to 1.7 mV of
       sigma, which lands the row at 6 mV to 7.5 mV.
     - medium
     - Input devices of 90 um2 or more.
     - offset at every corner with 30 samples.

3 Cases of the second reading
=============================

The table gives the cases of the second reading and the result of the
simulation that was run for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R-1
     - tt, IN 0.3 V, 0 mA. MPCS carries only about 60 uA, so the local loop
       is slower than the global loop and 45 deg cannot be held.
     - high
     - A standing OUT sink of 150 uA in every on state. At 0 mA the local
       margin with the global loop held open is 49.1 deg or more and the
       global margin 51.4 deg or more at every point. Broken at G with every
       other loop closed, the margin at 0 mA is 15.8 deg to 29.7 deg at
       eleven of twenty points, so the finding stays open.
     - stability at 0 mA at every vout and corner; ``make kicks``.
   * - R-2
     - sf, -40 C, 1.62 V, 2 mA. A PMOS threshold fast against a slow NMOS
       moves TH_r past the reach of MNSF.
     - high
     - Followers in weak inversion and replica thresholds. The crossed
       configuration's hand-off row reads 36.6 mV at sf_cold and 58.5 mV at
       fs_cold. Closed.
     - handoff and offset at the crossed corners, run outside CI with the
       corner closing.
   * - R-3
     - ss_cold, IN 0.82 V, 2 mA, both followers on. Breaking each local loop
       alone reads the wrong gain, and the shared loop may miss 45 deg.
     - high
     - The local loop is broken at the gate of MPCS, which both followers
       share. At ss_cold the local margin at 2 mA is 63.0 deg or more, and
       at 1 mA 57.5 deg or more.
     - stability breaks the local loop at the gate of MPCS.
   * - R-4
     - ff_hot, 1.98 V, PD high. Clamps of GN to AVSS and GP to AVDD
       forward-bias the follower drains into the wells on OUT and join AVDD
       to AVSS through two junctions.
     - high
     - GN and GP are shorted to OUT in power-down, not to the rails. At
       ff_hot the AVDD current is 0.0017 uA and OUT leaks 0.012 uA when
       tied to AVSS.
     - ipd prints the OUT leakage with OUT tied to each rail.

4 Findings on the measured circuit
==================================

The first circuit was measured at every corner, and the plan was revised
against those figures. The table gives each finding in the project's own
terms, the fix taken, the bench or run that covers it and its status on the
reworked circuit, with the drawn outstage, pass device and detectors
simulated from their extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 24 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status

   * - DR-11
     - ss_cold, 1.62 V, 0 and 2 mA. The followers' reaches do not overlap (-21 mV), because the stack needs 1.647 V.
     - high
     - Followers in weak inversion near 0.1 uA/um, gate drivers with 0.1 V of headroom, and thresholds from reach replicas.
     - handoff at every locked corner and crossed corner prints both reaches at 0 and 2 mA. The overlap at ss_cold is 0.938 V to 1.012 V at 0 mA, and the least margin is 6.45 mV at ss_cold and 9.6 mV at ss_cold_fast_passives. Closed.
   * - DR-12
     - tt, 1.3 V, 0 mA. The global loop limit-cycles, because the stage pole at no load sits on the global crossover.
     - high
     - A standing OUT sink of 150 uA, the G network RZ and CZ, and an OTA crossover of 8 MHz to 15 MHz.
     - stability at 0, 1 and 2 mA with a closed-loop kick at each point. The global margin at 0 mA is 51.4 deg or more at every point, the kick damping at 0 mA 0.17 or more, and the least margin of the row 49.1 deg, so the row is met. Broken at G with every other loop closed the loop stays under 45 deg at 0 mA (DR-29).
   * - DR-13
     - tt, 1.3 V, 1 mA. A hold capacitor on GP fed through a 10 uA diode puts a 9 MHz to 11 MHz pole into the global path.
     - high
     - The hold capacitors to AVSS are removed and a 5 pF capacitor bypasses each bias diode, with a 20 uA stack.
     - stability at 1.3 V: 50.2 deg or more. function and wakeup settle without ringing (track error 1.8 mV or less). Closed.
   * - DR-14
     - The local loop broken at G with MPSF alone has right-half-plane poles, so its readings were not margins.
     - high
     - The local loop is broken at G with the global loop held open at AC, the global loop at the OTA's inverting input with the local loop closed, and a reading of the global loop counts only where the local loop is stable. A closed-loop kick is printed beside each margin.
     - stability prints global_valid and kick_zeta at every load. Closed.
   * - DR-15
     - The OTA lags 104 deg to 122 deg at the crossover, a second pole at 1.7 to 4 f_c.
     - medium
     - NMOS second stage at 100 uA with a 3 kOhm nulling resistor.
     - The loop testbench reads 95 deg to 103 deg of OTA lag at the crossover at tt and ff_hot (schematic), which puts the second pole at 3 f_c or more there. It was not run at the other corners.
   * - DR-16
     - wakeup at tt: OUT falls to 0.19 V during PRE, and the replica error at the end of PRE is 14 mV to 42 mV.
     - high
     - The OTA's bias node drives short mirror gates, the detectors' feeds are 5 uA, and the bias phase is 20 clock cycles.
     - wakeup settles in 1.55 us to 1.59 us with at most 0.30 mV of overshoot at every corner (rows met). The replica error at the end of PRE is -8.6 mV at ss_cold and -26 mV to -61 mV at the other corners, OUT below X, against the 8 mV target, because MPSF at L = 0.15 um sees a larger drain voltage than MPD. Open for the replica error.
   * - DR-17
     - function: the figure averages OUT-IN over 200 ns and hides a ring.
     - medium
     - The figure is the largest magnitude of OUT-IN over each window.
     - Unit test on a ringing signal of known amplitude (tests/test_measure.py). Closed.
   * - DR-18
     - A fresh machine stops at the plot of the main command.
     - medium
     - make run and make test install the Python packages they use, and .ci/run runs both.
     - The CI run of the closing commit in a fresh clone with an empty HOME. Closed.
   * - DR-19
     - stability and offset end in errors at ss_cold and ff_cold, with no operating point.
     - medium
     - The stability and quiescent-current decks go straight to a transient operating point, and every run is bounded to 5 minutes.
     - The CI run prints a figure for every row at every corner and sample. Closed.
   * - DR-20
     - The detectors are differential pairs, not the specification's current-starved inverter-threshold detectors.
     - medium
     - The differential form is kept. Inverter detectors with replica-derived trip points gave hand-off margins of -31 mV at ss_cold and -95 mV at sf_cold at 0 mA, because an inverter's trip point follows the NMOS and PMOS thresholds against each other and not the followers' reaches.
     - handoff at every locked and crossed corner: 6.45 mV or more. Closed with the recorded case.
   * - DR-21
     - ss_hot, 1.2 V, 1 mA: Zout of 5.4 ohm with a crossover of 8 MHz.
     - high
     - The stage admittance and the OTA crossover were raised together (section 2 of the design notes).
     - zout_2mhz at every corner and level: 4.63 ohm at ss_hot, 1.2 V, the worst, and 4.84 ohm at ff_hot_low, 1.2 V, at the crossed corners. Closed.
   * - DR-22
     - 2 mA: without a hold capacitor the follower gate pole at 41 MHz to 61 MHz lies under the local crossover.
     - high
     - A 5 pF capacitor across each bias diode holds the gates up to the local crossover.
     - stability, local loop at 2 mA: 61.6 deg or more at every corner. Closed.
   * - DR-23
     - ss_hot, 0.5 V, 0 mA: meeting the light-load relation with the OUT sink alone would take the quiescent current to about 900 uA.
     - medium
     - The budget is drawn line by line (design notes, section 2.13), with a 150 uA sink and a 100 uA second stage.
     - iq at tt: 647 uA to 668 uA. Closed.
   * - DR-24
     - ss_cold: the overlap of 51 mV at real drain voltages and loads does not hold two detectors with 20 mV of hysteresis and a both-on gap.
     - high
     - Detector pairs of 40 um2, an interlock that keeps the followers from being off together, and tails placed for the narrow corners.
     - handoff at every locked and crossed corner: 6.45 mV or more; ``make mismatch`` records the hand-off at sf_cold and fs_cold with 10 samples. The replicas are single fingers of 3.75 um2 and 8.75 um2, the band between the thresholds has both followers on, and the hysteresis seen on the buffer is 27 mV at ss_cold, part of it the detectors' lag on the bench's ramp. Open for these three points.
   * - DR-25
     - psrr_1mhz of 21 dB to 24 dB, which follows f/f_c with a PMOS second stage on AVDD.
     - high
     - NMOS second stage referred to AVSS with a current source on GN.
     - psrr_1mhz at every corner and level: 36.6 dB or more. Closed.
   * - DR-27
     - 40 mV steps or 50 mV/us ramps across the hand-off, 0 and 1 mA: OUT off IN by up to 322 mV.
     - high
     - Followers switched at their drains, gates ramped.
     - track, nine corners: 8.43 mV (ff_hot). Open.
   * - DR-28
     - Wake-up after a run: 311 mV overshoot at ss_cold; X, INN and OTA nodes floated in power-down.
     - high
     - X and INN tied to OUT; OTA nodes and G2O clamped.
     - wakeup, two wake-ups: 0.30 mV worst. Closed.
   * - DR-29
     - ss_cold, 0.3 V, 1 mA, drawn: 32.7 deg at G, every other loop closed; wiring couples G into unheld bias lines.
     - high
     - 0.5 pF bias-line holds; RZ 3.5 kOhm.
     - stability_gate: 48.5 deg or more at 1 and 2 mA; open at 0 mA.
