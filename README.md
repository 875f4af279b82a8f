# olibuf

olibuf is a unity-gain reference and ADC-driver buffer for a SKY130
microcontroller. It drives the SAR ADC reference pin and the comparator
thresholds from an input between 0.3 V and AVDD-0.3 V, sources up to 2 mA,
absorbs charge kicks in both directions and aims at 5 ohm or less at 2 MHz.
Its output stage is the two-quadrant composite stage of the hybrid switching
amplifier paper (Section III): two source followers in local loops steer a
sourcing device MPCS, and two level detectors hand the output from one
follower to the other before either clips. A SystemVerilog sequencer wakes it
up through bias, precharge and loop closure.

Every analog block is a hand-written SPICE subcircuit on the kit's devices.
The composite output stage (olibuf_outstage), the pass device (olibuf_pass)
and the hand-off detectors (olibuf_r2rdet) are drawn by one Magic script,
and every bench simulates these three from the extraction of their layout.

## 1 Block diagram

The signal runs from IN through the OTA and the output stage to OUT.

```
 DVDD domain                     AVDD domain: olibuf_core
 PD  --+-> olibuf_seq --EN_BIAS--> olibuf_bias <-- IBIAS (10 uA)
 CLK --+   (SystemVerilog) EN_AMP, PRE, CLOSE --> olibuf_ctl (level buffers)
 READY <---+
 IN ---+----------------------> olibuf_ota (+) --GN,GP--> olibuf_outstage --G--> olibuf_pass --> OUT
       |   olibuf_precharge --> olibuf_ota (-)              MND MPD MNSF MPSF       MPCS         |
       |     INN to X (PRE) or to OUT (CLOSE) <------X----- MN1 MP1 SW1 SW2                      |
       |     <------------------------------------------------------------------------- OUT ---+
       +----------------------> olibuf_r2rdet ---SW1, SW2--> olibuf_outstage
```

## 2 Results

The figures below come from the sign-off runs of `make test` (`signoff run`
on signoff/olibuf.toml, signoff/olibuf_crossed.toml, signoff/olibuf_drawn.toml
and signoff/olibuf_own.toml) in the CI run of 2026-12-22 at commit ccdd406,
at every corner of the locked limits, with 30 mismatch samples for offset.
In every run the output stage, the pass device and the detectors are
simulated from the extraction of their layout ("extracted" below), and the
OTA, bias, level control and precharge from their schematics. Model figures
come from the error-and-noise model, fed by simulations of the extracted
buffer at the same corner in the same run. The sequencer's figures come from
its RTL in Icarus and from its gate netlist after the OpenROAD flow. The
verdicts were SIGNOFF OPEN for olibuf, olibuf_drawn and olibuf_own and
SIGNOFF PASS for olibuf_crossed, with every failed item on signoff/pending,
which gives the reason for each. The four planted faults (two in circuits,
one in the layout, one in the sequencer) were each caught. The whole of
.ci/run, in a fresh clone with an empty HOME, took 11.7 minutes on 8 cores
and 69 CPU-minutes.

| Row | Limit | Typical (tt) | Worst (corner) | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, track error | 8 mV | 0.54 mV | | extracted | met |
| function, track error | 8 mV | 0.54 mV | 1.73 mV (ff_hot) | extracted | met |
| function_crossed | 8 mV | | 1.71 mV (ff_hot_low) | extracted | met |
| track across the hand-off (own configuration) | 8 mV | 4.3 to 5.2 mV | 8.43 mV (ff_hot, 0 mA) | extracted | pending |
| zout_2mhz at 1 mA | 5 ohm | 1.73 to 2.59 ohm | 4.63 ohm (ss_hot, 1.2 V) | extracted | met |
| zout at the crossed corners (own configuration) | 5 ohm | | 4.84 ohm (ff_hot_low, 1.2 V) | extracted | met |
| load_step | 60 mV | 11.7 to 16.1 mV | 23.8 mV (ss_hot, 1.2 V) | extracted | met |
| psrr_1mhz | 26 dB | 43.5 to 50.0 dB | 36.6 dB (ss_hot, 1.2 V) | extracted | met |
| offset, 3 sigma of 30 | 8 mV | 6.16 mV | 35.7 mV (ss_cold) | extracted | pending |
| wakeup_settle, worse of two wake-ups | 2 us | 1.57 us | 1.59 us (ss_hot) | extracted | met |
| wakeup_overshoot, worse of two wake-ups | 20 mV | 0.03 mV | 0.30 mV (ff_hot) | extracted | met |
| iq | 700 uA | 647 to 668 uA | | extracted | met |
| ipd | 1 uA | | 0.13 uA (ff_hot) | extracted | met |
| handoff margin | 0 mV | 63.6 mV | 6.45 mV (ss_cold) | extracted | met |
| handoff_crossed margin | 0 mV | | 9.6 mV (ss_cold_fast_passives) | extracted | met |
| stability, least of the global break and the local break with the global loop held open | 45 deg | 53.4 to 59.4 deg | 49.1 deg (ss_cold, 0.3 V) | extracted | met |
| stability at G with every other loop closed (own configuration) | 45 deg | 24.1 to 50.7 deg | 15.8 deg (ss_cold, 0.3 V, 0 mA) | extracted | pending |
| psrr_10khz (stretch) | 50 dB | 82.2 to 89.9 dB | 73.5 dB (ss_hot, 1.2 V) | extracted | met |
| noise (stretch) | 60 uVrms | 33.7 to 46.4 uVrms | 50.7 uVrms (ff_hot, 0.5 V) | extracted | met |
| model_agreement, load-step peak | 15 % | 10.8 % | | model against extracted | met |
| model_kick_error (stretch) | none | 29.3 mV | 31.5 mV (ff_cold) | model | printed |
| logic_bench, failures | 0 | 0 | | RTL | met |
| logic_reset, unknown outputs | 0 | 0 | | RTL | met |
| logic_route, violations | 0 | 0 | | gate netlist | met |
| logic_setup, slack | 0 ns | | 10.1 ns (slow) | gate netlist | met |
| logic_hold, slack | 0 ns | | 0.155 ns (fast) | gate netlist | met |
| outstage_zout_2mhz (drawn) | 5 ohm | 1.73 to 2.59 ohm | 4.63 ohm (ss_hot, 1.2 V) | extracted | pending |
| pass_load_step (drawn) | 60 mV | 11.7 to 16.1 mV | 23.8 mV (ss_hot, 1.2 V) | extracted | pending |
| r2rdet_handoff (drawn) | 0 mV | 63.6 mV | 6.45 mV (ss_cold) | extracted | pending |

The track row of the project's own configuration moves IN in 40 mV levels
and on 50 mV/us ramps across the hand-off, where the function bench steps it
by 0.6 V or more. It fails at ff_hot where IN falls across the hand-off in
40 mV levels, at 0 mA (8.43 mV) and 1 mA (8.13 mV), and is met at the other
25 points. The offset row is met at tt, ss_hot and ff_cold and fails at
ff_hot (9.85 mV) and at ss_cold (35.7 mV), where four samples in 30 read
11.9 mV to 52.8 mV on the falling staircase. The stability row of the
specification takes the lesser margin of the global loop, broken at the
OTA's inverting input with the local loop closed, and of the local loop,
broken at the gate G of MPCS with the global loop held open at AC; it is
met. The project's own configuration also breaks the loop at G with every
other loop closed: that reading is 48.5 deg or more at 1 and 2 mA, but at
no load it is under 45 deg at eleven of twenty points, with 15.8 deg at
ss_cold and 0.3 V the least, and the damping read from a small kick at no
load is 0.17 to 0.36. The same configuration holds the output impedance at
the four crossed corners (4.84 ohm at worst). The three rows of the drawn
configuration are met, but stay open until the undrawn blocks have a
layout. The design notes give the attempts at each unmet row. The datasheet
(doc/datasheet.rst) gives every figure with its conditions, the curves and
the model's predictions.

The drawn blocks pass DRC and LVS. The table gives their areas.

| Block | Area | Picture |
|---|---|---|
| olibuf_outstage | 53,615 um2 | doc/layout_olibuf_outstage.png |
| olibuf_pass | 694 um2 | doc/layout_olibuf_pass.png |
| olibuf_r2rdet | 90,402 um2 | doc/layout_olibuf_r2rdet.png |

![Output stage layout](doc/layout_olibuf_outstage.png)

![Pass device layout](doc/layout_olibuf_pass.png)

![Detector layout](doc/layout_olibuf_r2rdet.png)

The main job at typical (`make run`, which runs `signoff sim
signoff/olibuf.toml function --corner tt`) gives the plot below, with the
drawn blocks extracted: the buffer wakes up under its sequencer, then follows
IN with 1 mA and 50 pF.

![Whole buffer at tt, drawn blocks extracted](doc/function_tt.png)

## 3 Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. `signoff run signoff/olibuf.toml` simulates every bench at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. |
| ngspice 45 | Simulation, with XSPICE d_cosim for the sequencer |
| Icarus Verilog | The sequencer inside the transistor benches, its self-checking testbench and its reset test |
| OpenROAD, Yosys and OpenROAD-flow-scripts (FLOW_HOME) | The sequencer's place and route on sky130hd, and its timing at the slow and fast corners (flow/) |
| sky130A under PDK_ROOT | Device models (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1, res_high_po) and the Magic technology |
| Magic | Layout of the drawn blocks (layout/olibuf_layout.tcl), and their extraction through `signoff extract` |
| Netgen | LVS of the drawn blocks, run by `signoff` |
| KLayout | The pictures of the layout (layout/olibuf_png.py) |
| Python 3 with numpy, matplotlib and pytest | Bench figures (benches/measure.py), the error-and-noise model (model/), plots and unit tests |

`make run` installs numpy and matplotlib and `make test` installs pytest, numpy and matplotlib, each with pip. `.ci/run` installs make and rsync from apt, checks that the other tools are present, and runs `make run` and then `make test`.

## 4 Use

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make run` | Main job at typical: the whole buffer on transistors wakes up under its sequencer and follows IN through 0.9 V, 0.3 V, AVDD-0.3 V and 0.9 V with 1 mA and 50 pF. The plot of OUT, IN, READY and the phases is written to build/function_tt.png. |
| `make test` | Unit tests, then `signoff run` on the four configurations (olibuf, olibuf_crossed, olibuf_drawn, olibuf_own), then the pending list. It fails if any configuration fails. |
| `make BENCH CORNER=ss_cold` | One bench at one corner (function, wakeup, ac, loadstep, offset, iq, ipd, handoff, stability, model). A crossed corner (sf_cold, fs_cold, ff_hot_low, ss_cold_fast_passives) runs in the crossed configuration. `make track CORNER=ff_hot` and `make stability_closed CORNER=ff_hot` run the track bench and the bench that breaks each loop with every other loop closed in the project's own configuration, at any of the nine corners. |
| `make BLOCK CORNER=tt` | A block testbench on the schematics (loops, op, budget at VOUT=0.9 by default; bias_tb, ctl_tb, precharge_tb, seq_cosim_tb, ota_tb, r2rdet). |
| `make layout`, `make pex`, `make layout-png` | The GDS of the drawn blocks in build/layout, their extracted netlists in build/pex, and the pictures in doc/. |
| `make mismatch`, `make crossed-blocks` | Recorded runs outside CI: hand-off and offset at sf_cold and fs_cold and wake-up at ss_cold and tt with 10 samples each, and each block's shortest testbench at the crossed corners. Written to records/. |
| `make kicks`, `make pd_pulse`, `make overrange`, `make vout-sweep` | Other recorded runs outside the locked rows, written to records/. The files now in records/ were made on the output stage before its switches moved to the follower drains (commit f7b1e2a and earlier) and have not been run again since. |
| `make seq`, `make flow` | The sequencer's testbench and reset test in Icarus, and its OpenROAD flow with the slack at the slow and fast corners. |
| `make model CORNER=tt`, `make kick-train` | The error-and-noise model fed by that corner's simulations, and the model's kick-train error against the transistors' over a short span. |
| `make datasheet` | Fresh runs for the datasheet's curves, then the curves in doc/ds_*.png. `make datasheet-tables` writes the datasheet's tables from a sign-off run. |
| `make gmid` | The gm/ID tables in sizing/. |

## 5 Files

The repository is laid out as the table shows.

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block, and olibuf_core with the estimated wire loads |
| layout/ | The Magic script that draws the drawn blocks, the picture script and the finger merge of their extracted netlists |
| rtl/olibuf_seq.sv | Wake-up sequencer |
| tb/ | The sequencer's self-checking testbench, its behavioural reference and its reset test |
| flow/ | The sequencer's OpenROAD flow configuration, constraints and timing script |
| model/ | The error-and-noise model |
| scripts/ | The plots of the main job and of the datasheet |
| benches/ | ngspice benches of the specification rows, benches/measure.py for their figures, benches/blocks/ for block testbenches |
| signoff/ | Sign-off configurations (olibuf, olibuf_crossed, olibuf_drawn, and olibuf_own with the project's own rows: track, the loop at G with every other loop closed, and Zout at the crossed corners), their shared cells and benches, the locked limits and the pending list |
| sizing/ | gm/ID deck, script, table and plot (the table and plot are generated by sizing/gmid.py) |
| tests/ | Unit tests, planted faults (tests/faults/) |
| doc/ | Datasheet, design review findings and design notes |
| records/ | Results of the recorded make targets |
