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
| TEST | input | high selects test mode, where the band comes from the step ring and the detector is on |
| STEP | input | each rising edge moves the band on in test mode, 3 wraps to 0, at most 5 MHz |
| RST_N | input | asynchronous reset of the step ring to band 0, active low |
| VDD, VSS | supply | 1.14 to 1.26 V |

## Results

RESULTS_TABLE

## Use

Two commands cover normal work. The first builds the sequencer's gate netlist and prints the table of every row at the typical corner, one `signoff sim` for each testbench:

    make table

The second is the test that CI runs: the Python tests, then the whole sign-off over every corner and mismatch sample:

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
