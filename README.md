# aster-bank

aster-bank is a reconfigurable low-noise amplifier IP for IHP SG13G2 that covers four bands, 1.9, 2.4, 3.5 and 5.2 GHz, from one 50 ohm input to one 50 ohm output. One inductively degenerated common-source transconductor is shared by four switched common-gate cascodes (cascode bank selection). Each band turns on one cascode, shorts part of a series gate coil chain to set the input match, and selects one of two LC loads and its source-follower buffer. In test mode a tester steps the bands from one pin, and a Schottky envelope detector reports a DC level for each band on a test pin. The circuits are hand-written SPICE on the kit's devices, the sequencer is SystemVerilog mapped to the kit's standard cells, and the coils are lumped models with a Q of 10.

## Block diagram

```
          +-- SW_D --+-- SW_C --+-- SW_B --+        lna_input_switch, one switch on at a time
          |          |          |          |
RFIN --+--+- LG_D -- N1 - LG_C -- N2 - LG_B -- N3 - LG_A -- Cin -- M0 gate           lna_gm
                                                              M0 drain = CASC, source - Ls - VSS
CASC -+- M4 (1.9) -+- LOAD_LO (L_LO, C_LO switched) -- follower LO --+
      +- M3 (2.4) -+                                                  +-- OUT_INT -- Cout -- RFOUT
      +- M2 (3.5) -+- LOAD_HI (L_HI, C_HI switched) -- follower HI --+        lna_buffer
      +- M1 (5.2) -+        lna_cascode_bank                          +-- lna_detector -- TEST_OUT
lna_bias: IREF replica and mirrors -> VB_GM, sink and follower biases, detector current
lna_sequencer: BAND[1:0], TEST, STEP, RST_N -> enables
```

| Band | BAND | Cascode | Input switch | Gate coils | Load | Tank switch | Follower |
|---|---|---|---|---|---|---|---|
| 1.9 GHz | 0 | M4 | none | LG_D, LG_C, LG_B, LG_A | LOAD_LO | C_LO on | LO |
| 2.4 GHz | 1 | M3 | SW_D | LG_C, LG_B, LG_A | LOAD_LO | C_LO off | LO |
| 3.5 GHz | 2 | M2 | SW_C | LG_B, LG_A | LOAD_HI | C_HI on | HI |
| 5.2 GHz | 3 | M1 | SW_B | LG_A | LOAD_HI | C_HI off | HI |

## Ports

| Port | Direction | Use |
|---|---|---|
| RFIN | input | 50 ohm RF input at DC 0 V, AC-coupled to the gate on chip |
| RFOUT | output | 50 ohm RF output, AC-coupled on chip |
| TEST_OUT | output | detector level in test mode, high impedance otherwise |
| IREF | input | reference current, 50 uA into the pin |
| BAND1, BAND0 | input | band code in normal mode |
| TEST | input | high selects test mode, where the band comes from the step counter and the detector is on |
| STEP | input | each rising edge moves the band on in test mode, 3 wraps to 0, at most 5 MHz |
| RST_N | input | asynchronous reset of the step counter to band 0, active low |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Test mode

With TEST high, the band comes from a two-bit Johnson counter that STEP clocks and RST_N resets, and the detector drives TEST_OUT. Each STEP changes one flip-flop, so a band change never passes through a third band, and every state of the counter is a band. The counter also counts STEP edges while TEST is low, so test mode is entered with RST_N asserted. The sequencer drives each band enable through a strong kit buffer, so that a band change reaches the cascode gates and tank switches in under a nanosecond.

| Counter q1 q0 | Band |
|---|---|
| 00 | 1.9 GHz, after reset |
| 01 | 2.4 GHz |
| 11 | 3.5 GHz |
| 10 | 5.2 GHz |

## Results

Every figure below comes from one whole run of `make check` (`signoff run signoff/aster_bank.toml`) on the schematic, with the transistors, the sequencer's kit cells and the lumped coil models, before any layout exists. The typical corner is tt (1.2 V, 27 C). The worst corner is the worst of tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21 at 1.9, 2.4, 3.5, 5.2 GHz | at least 10 dB | 17.6, 17.8, 13.4, 12.5 dB | 14.7, 15.8, 12.3, 12.0 dB at ss_hot | met |
| S11 over each band | at most -10 dB | -16.5, -20.4, -20.6, -14.1 dB | -15.2 dB (1.9 GHz, ff_cold), -13.4 dB (5.2 GHz, ss_hot) | met |
| NF at 1.9 and 2.4 GHz | at most 4 dB | 2.75, 3.30 dB | 3.28, 3.94 dB at ss_hot | met |
| NF at 3.5 GHz | at most 4.5 dB | 4.11 dB | 4.85 dB at ss_hot | missed at ss_hot |
| NF at 5.2 GHz | at most 5 dB | 5.07 dB | 5.90 dB at ss_hot | missed |
| NF at 1.9 GHz, stretch | 3 dB | 2.75 dB | 3.28 dB at ss_hot | stretch, not met at ss_hot |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 37.7, 21.6, 21.8, 8.2 | 7.4 (5.2 GHz, ff_cold) | met |
| Power, worst band | at most 14 mW | 10.9 mW | tt only | met |
| Bands stepped and read in test mode | 4 | 4 | 4 at every corner | met |
| Detector rise, -30 dBm tone | at least 4 mV | 42.0 mV | 28.6 mV at ss_hot | met |
| Detector settling after a band change | at most 200 ns | 174.5 ns | 204.3 ns at ss_cold, 201.6 ns at ss_hot | missed at ss_cold and ss_hot |
| Detector rise over 4 mismatch samples | at least 4 mV | 41.7 to 43.2 mV | tt only | met |
| S21 over 6 bias mismatch samples | at least 10 dB | least 17.1, 17.3, 13.0, 12.1 dB | tt only | met |
| IIP3, model S21, sequencer bench and flow | | not built | | pending |

The noise figure is referred to a 290 K source at every corner. M0 carries 3.2 to 3.4 mA at every corner, and CASC is lowest at ss_cold, 0.33 V in the low band. Every row that is missed or not built yet is listed in signoff/pending with its reason.

## Use

Two commands cover normal work. The first builds the sequencer's gate netlist and prints the table of every row at the typical corner, one `signoff sim` for each testbench:

    make table

The function testbench takes most of that time, about 20 minutes at the typical corner. The second is the test that CI runs: the Python tests, then the whole sign-off over every corner and mismatch sample, which took 44 minutes on 8 cores:

    make check

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with the kit's OSDI models, Yosys with read_slang, GNU Make and Python 3 with numpy and pytest. Only a run that ends SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item listed in signoff/pending, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit | one subcircuit a file: lna_gm, lna_cascode_bank, lna_buffer, lna_input_switch, lna_bias, lna_detector, coil and the top cell aster_bank |
| rtl | the test sequencer |
| benches | the ngspice testbenches that sign-off runs, and block testbenches in benches/blocks |
| aster | the function testbench's measurement and the netlist writer for the sequencer |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the design notes |
| tests | pytest tests, with their inputs in tests/cases |
