# aster-bank

aster-bank is a reconfigurable low-noise amplifier IP for IHP SG13G2 that covers four bands, 1.9, 2.4, 3.5 and 5.2 GHz, from one 50 ohm input to one 50 ohm output. One inductively degenerated common-source transconductor is shared by four switched common-gate cascodes (cascode bank selection). Each band turns on one cascode, shorts part of a series gate coil chain to set the input match, and selects one of two LC loads and its source-follower buffer. The gain steps down from full gain by 6, 12 and 18 dB through a Gray-coded GAIN input, by steering part of the selected cascode's current into the idle load, so that the input match stays that of full gain. In test mode a tester steps the bands from one pin, and a Schottky envelope detector reports a DC level for each band on a test pin. The circuits are hand-written SPICE on the kit's devices, the sequencer is SystemVerilog mapped to the kit's standard cells, and the coils are lumped models with a Q of 10. The transconductor, the cascode bank and the buffers are drawn from the kit's PCells, and every RF row is signed off with them extracted.

## Block diagram

```
          +-- SW_D --+-- SW_C --+-- SW_B --+        lna_input_switch, one switch on at a time
          |          |          |          |
RFIN --+--+- LG_D -- N1 - LG_C -- N2 - LG_B -- N3 - LG_A -- Cin -- M0 gate           lna_gm
                                                              M0 drain = CASC, source - Ls - VSS_RF
CASC -+- M4 (1.9), 4 segments -+- LOAD_LO (L_LO, C_LO switched) -- follower LO --+
      +- M3 (2.4), 4 segments -+                                                  +-- OUT_INT -- Cout -- RFOUT
      +- M2 (3.5), 4 segments -+- LOAD_HI (L_HI, C_HI switched) -- follower HI --+        lna_buffer
      +- M1 (5.2), 4 segments -+        lna_cascode_bank                          +-- lna_detector -- TEST_OUT
lna_bias: IREF replica and mirrors -> VB_GM, sink and follower biases, detector current
lna_sequencer: BAND[1:0], GAIN[1:0], TEST, STEP, RST_N -> band enables and segment lines
```

| Band | BAND | Cascode | Input switch | Gate coils | Load | Tank switch | Follower |
|---|---|---|---|---|---|---|---|
| 1.9 GHz | 0 | M4 | none | LG_D, LG_C, LG_B, LG_A | LOAD_LO | C_LO on | LO |
| 2.4 GHz | 1 | M3 | SW_D | LG_C, LG_B, LG_A | LOAD_LO | C_LO off | LO |
| 3.5 GHz | 2 | M2 | SW_C | LG_B, LG_A | LOAD_HI | C_HI on | HI |
| 5.2 GHz | 3 | M1 | SW_B | LG_A | LOAD_HI | C_HI off | HI |

## Results

One run gives the figures below, with 50 fF of pad capacitance on RFIN and RFOUT. The extracted columns come from one whole run of `make check`, the test that .ci/run calls, in the working tree of commit 4c88a1c, in which lna_gm, lna_cascode_bank and lna_buffer were extracted from their layout and the other blocks ran on the schematic. The model column gives the Python model's own figures at tt from the model testbench of the same run. Every row of the specification is judged at full gain. The schematic was run at every corner while the gain control was designed, and its figures are in the design notes where they decided a size. The typical corner is tt (1.2 V, 27 C). The worst corner is the worst of tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | Model, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| S21 at 1.9, 2.4, 3.5, 5.2 GHz | at least 10 dB | 15.4, 15.7, 14.2, 14.8 dB | 15.2, 15.7, 14.4, 15.5 dB | 13.9, 14.5, 13.0, 14.2 dB at ss_hot | met |
| S11 over each band | at most -10 dB | | -18.9, -24.1, -20.4, -20.5 dB | -17.7 dB (1.9 GHz, ss_cold) | met |
| NF at 1.9 and 2.4 GHz | at most 4 dB | 2.27, 2.46 dB | 2.29, 2.46 dB | 2.65, 2.94 dB at ss_hot | met |
| NF at 3.5 GHz | at most 4.5 dB | 2.71 dB | 2.68 dB | 3.29 dB at ss_hot | met |
| NF at 5.2 GHz | at most 5 dB | 3.03 dB | 2.94 dB | 3.58 dB at ss_hot | met |
| NF at 1.9 GHz, stretch | 3 dB | 2.27 dB | 2.29 dB | 2.65 dB at ss_hot | stretch met |
| Rollett K, least over 0.1 to 10 GHz | above 1 | | 233.4, 132.1, 68.4, 22.8 | 22.4 (5.2 GHz, ff_cold) | met |
| Power, worst band and gain state | at most 14 mW | | 13.39 mW | tt only | met |
| Bands stepped and read in test mode | 4 | | 4 | 4 at every corner | met |
| Detector rise, -30 dBm tone | at least 4 mV | | 94.4 mV | 61.7 mV at ss_hot | met |
| Detector settling after a band change | at most 200 ns | | 117.1 ns | 147.7 ns at ss_hot | met |
| Detector rise over 4 mismatch samples | at least 4 mV | | 102.8 to 106.7 mV | tt only | met |
| S21 over 6 bias mismatch samples | at least 10 dB | | least 15.2, 15.7, 14.3, 15.4 dB | tt only | met |
| Bias loop phase margin | at least 45 degrees | | 73.1 degrees | 73.1 degrees at tt | met |
| IIP3 at 1.9, 2.4, 3.5, 5.2 GHz, 1 MHz spacing | at least -15 dBm | -8.2, -9.2, -8.8, -12.9 dBm | | -14.39 dBm (5.2 GHz, ss_cold) | met |
| IIP3, worst band, stretch | -10 dBm | -12.9 dBm | | -14.39 dBm at ss_cold | stretch missed |
| Model S21 against the transistors, worst band | at most 1 dB | 0.678 dB | | 0.756 dB at ss_cold | met |

The IIP3 rows are the model's, with its parameters taken from block runs on the extracted core. The noise figure is referred to a 290 K source at every corner.  Every row that is missed or not built yet is listed in signoff/pending with its reason. The datasheet, doc/datasheet.rst, gives the same figures with minimum, typical and maximum, and the curves.

The project adds rows of its own for what a user of a 50 ohm amplifier meets beyond the specification, and for the gain steps. They come from the same run. The gain_steps testbench sets every band and gain state through the pins and reads the attenuation of each step at the band centre, S11 over each band and the least Rollett K in every state. The package rows run the amplifier through the package model of the datasheet, bare bondwires of 1 nH on VDD, 0.3 nH on VSS and the prescribed 0.3 nH on VSS_RF, while the other rows keep an ideal supply and ground with the VSS_RF bondwire in place.

| Row | Limit | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|
| S22 over each band | at most -10 dB | -14.2, -15.1, -16.1, -27.2 dB | -12.1 dB (1.9 GHz, ff_cold) | met |
| Selectivity, S21 at the centre less S21 at the neighbouring centre of the same load | at least 3 dB | 9.1, 6.6, 15.2, 9.0 dB | 5.65 dB (2.4 GHz, ss_hot) | met |
| Largest drain-source, gate-source or gate-drain peak, -10 dBm tone at 2.4 and 5.2 GHz | at most 1.5 V | 1.19 V | 1.34 V at ff_cold | met |
| Power over 6 bias mismatch samples | at most 14 mW | 13.23 to 13.68 mW | tt only | met |
| Rollett K through the package, least over 0.1 to 10 GHz | above 1 | 17.08, 12.25, 8.29, 4.65 | 3.93 (5.2 GHz, ff_cold) | met |
| S21 through the package | at least 10 dB | 15.9, 16.1, 14.6, 15.8 dB | 13.30 dB (3.5 GHz, ss_hot) | met |
| S11 through the package, over each band | at most -10 dB | -18.8, -24.8, -20.9, -20.9 dB | -17.8 dB (1.9 GHz, ss_cold) | met |
| Attenuation of the 6 dB step at each band centre | 5 to 7 dB | 6.24, 6.25, 6.19, 6.35 dB | 5.83 dB (5.2 GHz, ss_hot) to 6.71 dB (5.2 GHz, ff_cold) | met |
| Attenuation of the 12 dB step at each band centre | 11 to 13 dB | 12.30, 12.24, 12.19, 12.10 dB | 11.54 dB (5.2 GHz, ss_hot) to 12.55 dB (1.9 GHz, ff_cold) | met |
| Attenuation of the 18 dB step at each band centre | 17 to 19 dB | 18.18, 18.11, 18.03, 18.08 dB | 17.51 dB (5.2 GHz, ss_hot) to 18.59 dB (5.2 GHz, ff_cold) | met |
| S11 over each band, worst gain step | at most -10 dB | -18.9, -20.9, -20.4, -20.5 dB | -17.7 dB (1.9 GHz, ss_cold) | met |
| Rollett K over 0.1 to 10 GHz, worst gain step | above 1 | 237.5, 133.9, 68.4, 23.4 | 22.4 (5.2 GHz, ff_cold) | met |

Two figures have no row. `make compression` steps a single tone at each band centre at tt and ss_hot, and on commit 4c88a1c at full gain it gave an input P1dB of -18.4, -19.0, -18.2 and -21.6 dBm at 1.9, 2.4, 3.5 and 5.2 GHz at tt, and -19.6, -20.2, -19.1 and -22.7 dBm at ss_hot, against the -20 dBm aimed for, which signoff/pending lists (doc/compression.rst). The largest RF input shown to keep every device within the stress row's 1.5 V is -10 dBm, the level at which that row holds at every corner, with 1.34 V at ff_cold in the sign-off run of commit 4c88a1c. A -5 dBm tone drives a cascode past 1.5 V at ff_cold on the present circuit. In `signoff sim signoff/aster_bank.toml stress --corner ff_cold --at tone_dbm=-5` on commit 03c1742, with the drawn blocks extracted, an off 3.5 GHz cascode reached 1.517 V from drain to source in the 2.4 GHz state. The sign-off run of commit 4c88a1c reads drain-bulk peaks of the cascodes up to 1.94 V under -10 dBm, above the PDK's 1.6 V, which signoff/pending also lists.

Each drawn block also has one row of its own, from a short block testbench at the four corners of the same run. These rows are the project's, not the specification's.

| Block | Row | Limit | tt | Worst corner |
|---|---|---|---|---|
| lna_gm | gm of M0 at a fixed gate bias of 0.52 V | at least 25 mS | 63.1 mS | 30.7 mS at ss_cold |
| lna_cascode_bank | capacitance at CASC, every 5.2 GHz segment on | at most 250 fF | 222.7 fF | 236.4 fF at ss_hot |
| lna_buffer | output resistance at OUT_INT, high branch on | at most 32 ohm | 13.5 ohm | 18.7 ohm at ss_cold |

The flow rows below come from the flow testbench in the sign-off run of commit 4c88a1c. The sequencer testbench and the reset test in the same run gave 0 failures and 0 unknown outputs. The slacks are read after detailed routing and extraction, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and each figure is the worse of the two corners.

| Row | Limit | Figure | Path |
|---|---|---|---|
| Worst setup slack | at least 0 ns | 13.137 ns at slow | TEST to EN_2G4 |
| Worst hold slack | at least 0 ns | 0.148 ns at fast | between the two counter flip-flops |
| Violations after detailed routing | 0 | 0 | |

## Ports

| Port | Direction | Use |
|---|---|---|
| RFIN | input | 50 ohm RF input at DC 0 V, AC-coupled to the gate on chip |
| RFOUT | output | 50 ohm RF output, AC-coupled on chip |
| TEST_OUT | output | detector level in test mode, high impedance otherwise |
| IREF | input | reference current, 50 uA into the pin |
| BAND1, BAND0 | input | band code in normal mode |
| GAIN1, GAIN0 | input | Gray gain code in normal mode, 00, 01, 11 and 10 for 0, 6, 12 and 18 dB of attenuation, ignored in test mode, which keeps full gain |
| TEST | input | high selects test mode, where the band comes from the step counter and the detector is on |
| STEP | input | each rising edge moves the band on in test mode, 3 wraps to 0, at most 5 MHz |
| RST_N | input | asynchronous reset of the step counter to band 0, active low |
| VDD, VSS | supply | 1.14 to 1.26 V. VSS is the ground of the cascode bank, the tanks, the followers, the bias, the detector and the sequencer |
| VSS_RF | supply | return of Ls, M0's substrate ties and the input switches, bonded to the board's ground through 0.3 nH, which counts as part of the 0.5 nH degeneration |

## Test mode

With TEST high, the band comes from a two-bit Johnson counter that STEP clocks and RST_N resets, and the detector drives TEST_OUT. Each STEP changes one flip-flop, so a band change never passes through a third band, and every state of the counter is a band. The counter also counts STEP edges while TEST is low, so test mode is entered with RST_N asserted. The sequencer drives each band enable through a strong kit buffer, so that every enable switches in under a nanosecond, and the tank switch gates follow through their 10 kohm feeds. Each cascode segment's gate is pulled up by a PMOS from its own active-low line in about 1 ns and falls through its divider in about 22 ns.

| Counter q1 q0 | Band |
|---|---|
| 00 | 1.9 GHz, after reset |
| 01 | 2.4 GHz |
| 11 | 3.5 GHz |
| 10 | 5.2 GHz |

### Sequencer testbench

The sequencer has a self-checking testbench and a reset test in benches/sequencer, which the command bench `sequencer` runs in Icarus Verilog on the RTL and on the gate netlist that Yosys maps to the kit's cells. The testbench covers every BAND and GAIN code in normal mode, every single GAIN step in every band, GAIN changes in test mode and with RST_N low, test mode entry and exit, reset, ten STEPs, BAND changes in test mode, STEPs with RST_N low or TEST low, a reset in the middle of a sequence and TEST toggled between STEPs. On each single GAIN step it also checks, without the model, that no band or buffer enable moves and that the lines that move in each band have one weight. It compares every output with a reference model 10 ns after each change, prints a line for each mismatch, and reports the sum over both netlists as `failures`. The reset test holds RST_N low with every other input unknown, drives them, releases reset, and counts the outputs that are unknown after reset and after three STEPs as `unknown_outputs`. The kit's cell models carry no delays, so the gate-level run checks the mapped logic and not its timing. In the sign-off run of commit 4c88a1c both figures were 0.

## Layout

![Drawn core](doc/aster_core.png)

The transconductor (lna_gm), the cascode bank with both tanks (lna_cascode_bank) and the followers with their sinks and coupling capacitors (lna_buffer) are drawn by layout/aster_core.py, one klayout.db script that places the kit's sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and rhigh PCells. M0's cells sit in one row with shared source and drain and dummies at the ends, inside a ring of substrate ties that is strapped up to Metal3 along its bottom for the return through VSS_RF, each band's cascode segments sit in one row, the two low-band rows above CASC and the two high-band rows mirrored below it, with a column beside them for each segment's PMOS pull-up, divider and bypass, and the two follower groups are mirrored about OUT_INT, each block inside its own guard ring. The coils, the input switches, the bias block, the detector and the sequencer are not drawn. Each drawn block passes the kit's KLayout DRC deck, LVS and C-only extraction in its own sign-off configuration (signoff/lna_gm.toml, signoff/lna_cascode_bank.toml, signoff/lna_buffer.toml), and the main configuration simulates all three extracted. The areas and the extracted wiring capacitance below are the figures that the sign-off run of commit 4c88a1c reported for each block's layout.

| Block | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| lna_gm | 4675 | 153 |
| lna_cascode_bank | 29376 | 681 |
| lna_buffer | 23494 | 380 |

## Run time

The sign-off run of commit e0dba62 took 29.3 minutes on 8 cores from the start of .ci/run, on a clean clone with an empty HOME and no other simulation on the machine, and .ci/run used 188 CPU minutes. Both are within the budget of 30 minutes on 8 cores and 200 CPU minutes, with 0.7 minutes to spare. The run on 2 cores was not repeated for this commit, and the 188 CPU minutes put it near 95 minutes, within CI's limit of 120 minutes. The table gives each check's time from build/signoff/NAME/report.json and, for the spec check of aster_bank, each testbench's time summed over its run folders, from the time its deck was written to the time its last output was written. Every simulation is one ngspice thread, and the model testbench runs up to four of them at once, one for each band.

The two runs of .ci/run made for commits 825ae91 and 29482a2, which change only documents, are over that budget. On a clean clone beside the project with an empty HOME and no other simulation on the machine, commit 29482a2 took 47.7 minutes on 8 cores and 308 CPU minutes, and commit 825ae91 took 47.8 minutes and 293 CPU minutes. In the run of 29482a2 every testbench took 1.4 to 1.8 times as long as in the table below, and signoff/pending lists the budget as not met.

| Configuration | Check or testbench | Runs | Time (minutes) |
|---|---|---|---|
| aster_bank | spec, wall clock | | 22.5 |
| aster_bank | function | 4 corners | 75.9 (tt 17.8, ss_hot 16.7, ss_cold 21.7, ff_cold 19.7) |
| aster_bank | detector | 4 mismatch samples | 37.5 |
| aster_bank | stress | 4 corners | 13.7 |
| aster_bank | band_1g9 to band_5g2 | 4 corners and 6 mismatch samples each | 15.9 |
| aster_bank | gain_steps | 4 corners | 8.2 |
| aster_bank | model | 4 corners, wall clock of each | 6.6 |
| aster_bank | bias_loop | 4 corners | 4.3 |
| aster_bank | package | 4 corners | 2.8 |
| aster_bank | power | tt and 6 mismatch samples | 2.1 |
| aster_bank | flow and sequencer | once | 0.8 |
| aster_bank | faults | 8 faults | 6.3 |
| lna_gm, lna_cascode_bank, lna_buffer | drc, lvs, pex, spec and faults | | 0.5 |

The function testbench sets the time. It runs the sequencer's logic event-driven, but its slowest corner, ss_cold, took 21.7 minutes against the 10 minutes set for it in the section "CPU budget" of the aster-bank architecture, and 19.5 minutes in the run of commit 4af588a before gain control, and this stays listed in signoff/pending. The design notes record what was tried. The faults run after the spec check. The fault of swapped segment lines reruns gain_steps at its four corners, two at a time, and took 6.2 minutes, the longest of the eight. The detector testbench, which includes the transistor view of the sequencer, took half as long again as before gain control.

## Use

Two commands cover normal work. The first builds the sequencer's gate netlist and the layout, and prints the table of every row at the typical corner, one `signoff sim` for each testbench, with the drawn blocks extracted:

    make table

The function testbench takes most of that time, about 15 minutes. The second is the test that CI runs: the Python tests, then `signoff run` of every configuration in signoff/ over every corner and mismatch sample:

    make check

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with the kit's OSDI models, KLayout with its Python module, Yosys with read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in FLOW_HOME, GNU Make and Python 3 with numpy and pytest. Only a run that ends SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item listed in signoff/pending, with its reason.

### Sequencer flow

The sequencer goes through the kit's stock OpenROAD flow, from synthesis to detailed routing and the final report, by one script:

    flow/run.sh

The script writes everything under build/flow and nothing under FLOW_HOME. In a fresh clone of commit ccddff4 it took 44 s on one core. The flow testbench runs it and prints the worst setup and hold slack, the violations after detailed routing, and the slew, capacitance and fanout violations that the final report counts. The constraints stand for a tester that drives every input pin and for the analog networks on the enables.

| Port | Constraint |
|---|---|
| STEP | clock with a 200 ns period (5 MHz) |
| BAND1, BAND0, GAIN1, GAIN0, TEST | change 0 to 5 ns after a rising STEP edge |
| RST_N | changes 0 to 5 ns after a falling STEP edge, so that recovery and removal are timed half a period from the counter's edge |
| EN_1G9, EN_2G4, EN_3G5, EN_5G2 | 2 pF load, settled within 20 ns of a rising STEP edge |
| EN_1G9_N to EN_5G2_4_N, the sixteen segment lines | 0.1 pF load, one PMOS gate and its wire, settled within 20 ns of a rising STEP edge |
| BUF_LO_EN, BUF_HI_EN, DET_EN, DET_EN_N | 0.2 pF load, settled within 20 ns of a rising STEP edge |

Every transition is limited to 1 ns, and in the run above the flow drove each band enable with a sg13g2_buf_16. The flow places its fill cells before detailed routing and uses no decap cells.

### Other targets

Other targets serve the design work and are not part of CI.

| Target | Use |
|---|---|
| `make layout` | writes the three drawn blocks to build/layout |
| `make layout-png` | redraws doc/aster_core.png from that layout |
| `make schematic-table` | the table of `make table` with every block on the schematic |
| `make crossings` | the crossings of the operating ranges, recorded in doc/crossings.rst |
| `make switch-sweep` | the input switch width sweep, recorded in doc/switch_sweep.rst |
| `make plots` | redraws the datasheet's curves in doc/ from the band and function testbenches at tt, and prints the detector levels (needs matplotlib) |
| `make model-two-tone` | the model's IIP3 against a 1 MHz transistor two-tone at 1.9 and 2.4 GHz, with the IM3 slope from -40 to -30 dBm a tone, recorded in doc/model_two_tone.rst |
| `make compression` | a single-tone sweep at each band centre at tt and ss_hot, with the input P1dB and saturated output recorded in doc/compression.rst |
| `make package-sweep` | the package rows against the supply ground bondwire from 0 to 1 nH at tt and ss_cold, recorded in doc/package_sweep.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit | one subcircuit a file: lna_gm, lna_cascode_bank, lna_buffer, lna_input_switch, lna_bias, lna_detector, coil and the top cell aster_bank |
| layout | the drawing script of the three drawn blocks and the script that draws the layout picture |
| rtl | the test sequencer |
| flow | the OpenROAD flow script of the sequencer, its configuration and its constraints |
| benches | the ngspice testbenches that sign-off runs with the band fixture and pin drive they share, the prescribed VSS_RF bondwire and the package model, the block testbenches in benches/blocks, the sequencer testbench and reset test in benches/sequencer, the crossing corners, and the configurations and testbenches of the 1 MHz two-tone and the compression sweep |
| aster | the function testbench's measurement, the reader of the flow's reports, the netlist writers for the sequencer's transistor and event-driven views, the Python model with its command bench, the two-tone, compression and package sweep tables and the datasheet plots |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | the datasheet, the design review table, the design notes, the crossings, the switch sweep, the Python model, the 1 MHz two-tone, the compression sweep, the package sweep and the layout picture |
| tests | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
