aster-bank datasheet
====================

aster-bank is a reconfigurable low-noise amplifier for IHP SG13G2 that covers four bands, 1.9, 2.4, 3.5 and 5.2 GHz, between one 50 ohm input and one 50 ohm output. One inductively degenerated common-source transconductor (M0) is shared by four switched common-gate cascodes. The band selects one cascode, one tap of a series gate coil chain for the input match, and one of two LC loads with its source-follower buffer. In test mode a tester steps the amplifier through its bands from one pin and reads a DC level for each band from a Schottky envelope detector on a test pin. The technique is cascode bank selection as described in "Reconfigurable Multiband Multimode LNA for LTE/GSM, WiMAX, and IEEE 802.11.a/b/g/n", Section III.

Block diagram
-------------

.. code-block:: text

   RFIN -- gate coil chain LG_D, LG_C, LG_B, LG_A -- Cin -- M0 -- CASC        lna_input_switch, lna_gm
             input switches SW_D, SW_C, SW_B                Ls to VSS_RF

   CASC -+- M4 1.9 GHz -+- LOAD_LO, L_LO with C_LO switched -- follower LO --+
         +- M3 2.4 GHz -+                                                     +-- OUT_INT -- RFOUT
         +- M2 3.5 GHz -+- LOAD_HI, L_HI with C_HI switched -- follower HI --+
         +- M1 5.2 GHz -+          lna_cascode_bank              lna_buffer   +-- lna_detector -- TEST_OUT

   IREF -- lna_bias (replica of M0, mirrors, follower and sink biases, detector current)
   BAND1, BAND0, TEST, STEP, RST_N -- lna_sequencer -- band enables

The coils are outside the drawn core and are modelled as lumped coils with a Q of 10. The degeneration is 0.5 nH in all, a lumped coil of 0.2 nH and the 0.3 nH bondwire on VSS_RF that the application circuit prescribes.

Pins
----

=========== ========= ==============================================================================================
Pin         Direction Function
=========== ========= ==============================================================================================
RFIN        input     RF input, 50 ohm, at DC 0 V and AC-coupled to M0's gate on chip
RFOUT       output    RF output into 50 ohm, matched to 50 ohm, AC-coupled on chip
TEST_OUT    output    detector level in test mode, high impedance in normal mode
IREF        input     reference current, 50 uA into the pin, 0.35 to 0.43 V
BAND1 BAND0 input     band code in normal mode
TEST        input     test mode when high
STEP        input     a rising edge moves the band on in test mode
RST_N       input     asynchronous reset of the step counter to 1.9 GHz, active low
VDD         supply    1.14 to 1.26 V
VSS         supply    ground of the cascode bank, the tanks, the followers, the bias, the detector and the sequencer
VSS_RF      supply    return of Ls, M0's substrate ties and the input switches, through its own 0.3 nH bondwire
=========== ========= ==============================================================================================

Band selection
--------------

In normal mode the band follows BAND1 and BAND0 without a clock.

========= ========== ======================= ===================== =========
BAND1:0   Band       Gate coils in the chain Load and tank switch  Follower
========= ========== ======================= ===================== =========
00        1.9 GHz    LG_D, LG_C, LG_B, LG_A  LOAD_LO, C_LO on      LO
01        2.4 GHz    LG_C, LG_B, LG_A        LOAD_LO, C_LO off     LO
10        3.5 GHz    LG_B, LG_A              LOAD_HI, C_HI on      HI
11        5.2 GHz    LG_A                    LOAD_HI, C_HI off     HI
========= ========== ======================= ===================== =========

Operating conditions
--------------------

============================= =============================================
Condition                     Range
============================= =============================================
Supply VDD                    1.14 to 1.26 V
Temperature                   -20 to 85 C
Reference current IREF        50 uA
Source and load impedance     50 ohm
STEP rate in test mode        5 MHz at most
============================= =============================================

The amplifier is characterised at four corners.

========= ======= ====== ======= =======================================
Corner    Process Supply Temp    Resistors, capacitors and bipolars
========= ======= ====== ======= =======================================
tt        tt      1.20 V 27 C    typical
ss_hot    ss      1.14 V 85 C    wcs
ss_cold   ss      1.14 V -20 C   wcs
ff_cold   ff      1.26 V -20 C   bcs
========= ======= ====== ======= =======================================

Package and application circuit
-------------------------------

The application circuit bonds VSS_RF to the board's ground through a bondwire of 0.3 nH, which the design counts as part of the 0.5 nH degeneration, and no other pad may share that bondwire. The band testbenches carry this bondwire with an ideal supply and ground. The package testbench adds the package model below, bare inductors with nothing across them, and runs every band state through it.

============ ==============================================
Bondwire     Inductance in the package model
============ ==============================================
VDD          1 nH
VSS          0.3 nH
VSS_RF       0.3 nH, as the application circuit prescribes
============ ==============================================

On chip, VDD is decoupled to VSS by 20 pF in series with 8 ohm, which holds the resonance of the supply and ground bondwires near 1 GHz at a Q near 1. The tanks take their supply from VDD through about 50 ohm, with 20 pF of their own to VSS.

The package rows below come from the sign-off run described under the electrical characteristics. K is the least Rollett K from 0.1 to 10 GHz in each band state, S21 is read at the band centre and S11 is the worst over the band centre plus or minus 50 MHz.

============================================ ======== ======== ======== ====== ==========
Parameter, through the package               Min      Typ      Max      Unit   Limit
============================================ ======== ======== ======== ====== ==========
Rollett K, 1.9 GHz state                     12.02    14.02    17.62    ratio  above 1
Rollett K, 2.4 GHz state                     9.51     10.89    13.34    ratio  above 1
Rollett K, 3.5 GHz state                     6.05     7.12     8.98     ratio  above 1
Rollett K, 5.2 GHz state                     3.88     4.48     5.45     ratio  above 1
S21 at 1.9 GHz                               14.17    15.46    15.68    dB     10 or more
S21 at 2.4 GHz                               14.75    15.74    16.31    dB     10 or more
S21 at 3.5 GHz                               13.95    15.10    15.76    dB     10 or more
S21 at 5.2 GHz                               14.86    16.01    17.14    dB     10 or more
S11 over the 1.9 GHz band                    -20.91   -18.13   -15.99   dB     -10 or less
S11 over the 2.4 GHz band                    -26.67   -23.21   -20.25   dB     -10 or less
S11 over the 3.5 GHz band                    -24.59   -21.54   -19.45   dB     -10 or less
S11 over the 5.2 GHz band                    -19.13   -19.13   -17.97   dB     -10 or less
============================================ ======== ======== ======== ====== ==========

A board whose ground reaches VSS through more inductance loses stability first in the 5.2 GHz state, near 5.6 GHz. `make package-sweep` steps the VSS bondwire from 0 to 1 nH at tt and ss_cold, with the VDD and VSS_RF bondwires as above, and doc/package_sweep.rst holds the record. On commit 4cf1b35 every package row held up to 1 nH at tt and up to 0.8 nH at ss_cold, where K of the 5.2 GHz state fell to 0.95 at 1 nH, so the largest ground inductance at which every row holds is 0.8 nH. The sweep ran at tt and ss_cold only, and the other corners are signed off at 0.3 nH.

Electrical characteristics
--------------------------

Every figure in this table comes from the sign-off run of commit 01793de, `make check` in the working tree, with lna_gm, lna_cascode_bank and lna_buffer extracted from their layout and the other blocks on the schematic, except the IIP3 rows, which come from the Python model in the same run. Commit 54f5dc7 only gave lna_gm's ground port back its name VSS, which changes no connection. Typical is the tt corner. Minimum and maximum are taken over the four corners. S11 and S22 are the worst values over the band centre plus or minus 50 MHz, and the noise figure is referred to a 290 K source at every corner. Selectivity is S21 at the band centre less S21 of the same state at the neighbouring centre of the same load (1.9 against 2.4 GHz, 2.4 against 1.9, 3.5 against 5.2 and 5.2 against 3.5).

============================================ ======== ======== ======== ====== ============================
Parameter                                    Min      Typ      Max      Unit   Source
============================================ ======== ======== ======== ====== ============================
S21 at 1.9 GHz                               13.86    15.13    15.37    dB     extracted
S21 at 2.4 GHz                               14.52    15.59    16.12    dB     extracted
S21 at 3.5 GHz                               13.75    15.10    15.60    dB     extracted
S21 at 5.2 GHz                               14.18    15.64    16.54    dB     extracted
S11 over the 1.9 GHz band                    -21.15   -18.76   -17.15   dB     extracted
S11 over the 2.4 GHz band                    -26.53   -23.71   -21.46   dB     extracted
S11 over the 3.5 GHz band                    -23.86   -21.39   -20.41   dB     extracted
S11 over the 5.2 GHz band                    -19.38   -19.34   -18.41   dB     extracted
S22 over the 1.9 GHz band                    -17.06   -14.25   -12.18   dB     extracted
S22 over the 2.4 GHz band                    -18.77   -15.09   -12.66   dB     extracted
S22 over the 3.5 GHz band                    -22.62   -16.29   -12.91   dB     extracted
S22 over the 5.2 GHz band                    -32.53   -32.53   -19.29   dB     extracted
Selectivity, 1.9 GHz state                   6.28     9.08     10.74    dB     extracted
Selectivity, 2.4 GHz state                   5.56     6.42     6.42     dB     extracted
Selectivity, 3.5 GHz state                   13.01    15.23    16.60    dB     extracted
Selectivity, 5.2 GHz state                   8.26     9.01     9.47     dB     extracted
Noise figure at 1.9 GHz                      1.82     2.16     2.54     dB     extracted
Noise figure at 2.4 GHz                      1.99     2.33     2.83     dB     extracted
Noise figure at 3.5 GHz                      2.05     2.41     2.98     dB     extracted
Noise figure at 5.2 GHz                      2.36     2.81     3.46     dB     extracted
IIP3 at 1.9 GHz, 1 MHz spacing               -10.35   -7.90    -4.90    dBm    model
IIP3 at 2.4 GHz, 1 MHz spacing               -11.37   -8.95    -6.37    dBm    model
IIP3 at 3.5 GHz, 1 MHz spacing               -11.65   -10.08   -7.55    dBm    model
IIP3 at 5.2 GHz, 1 MHz spacing               -14.52   -13.20   -12.11   dBm    model
Rollett K, least over 0.1 to 10 GHz          20.28    20.33             ratio  extracted, 5.2 GHz state
Supply power, worst band                              13.41             mW     extracted, tt only
Supply power over 6 bias mismatch samples    13.11             13.70    mW     extracted, tt only
Peak across a device, -10 dBm tone           1.12     1.21     1.30     V      extracted
Detector rise, -30 dBm tone, least band      66.3     102.1    122.5    mV     extracted
Detector settling after a band change        104.6    113.5    144.1    ns     extracted, worst dwell
Bias loop phase margin                       73.1     73.1     74.6     deg    extracted
============================================ ======== ======== ======== ====== ============================

The supply power is simulated at tt only. The peak across a device is the largest drain-source, gate-source or gate-drain peak of M0, the cascodes, the tank switches and the followers with a -10 dBm tone at the centre of the 2.4 and 5.2 GHz states, against the 1.5 V that the PDK allows. The stretch figures of the specification are a noise figure of 3 dB at 1.9 GHz, which is met at every corner, and an IIP3 of -10 dBm, which is not met.

Large signals
-------------

The figures below have no row in the sign-off. The input P1dB and saturated output come from `make compression` on commit 4cf1b35, which steps a single tone at each band centre from -40 to -10 dBm at tt and ss_hot with the drawn blocks extracted. doc/compression.rst holds the record.

========= ============================ ============================ ==============================
Band      Input P1dB, tt (ss_hot)      Output P1dB, tt (ss_hot)     Saturated output, tt (ss_hot)
========= ============================ ============================ ==============================
1.9 GHz   -18.40 (-19.55) dBm          -4.27 (-6.76) dBm            -1.47 (-3.23) dBm
2.4 GHz   -18.93 (-20.25) dBm          -4.35 (-6.78) dBm            -1.24 (-2.75) dBm
3.5 GHz   -19.29 (-20.43) dBm          -5.18 (-7.74) dBm            -1.39 (-2.89) dBm
5.2 GHz   -22.11 (-22.97) dBm          -7.54 (-9.89) dBm            -2.48 (-3.84) dBm
========= ============================ ============================ ==============================

The input P1dB misses the -20 dBm aimed for at 5.2 GHz, where the high band cascode runs out of headroom, and at 2.4 and 3.5 GHz at ss_hot, as signoff/pending lists.

The largest RF input is -5 dBm. Run by `signoff sim signoff/aster_bank.toml stress --at tone_dbm=-10,-8,-6,-5` at the four corners on commit 2f1bacd, and at -4 and -3 dBm at tt and ff_cold on commit 4cf1b35, the peak across a device was at most 1.47 V at -5 dBm and reached 1.505 V at -4 dBm, both at ff_cold, where the row allows 1.5 V. Under a -10 dBm tone the drains of the high band cascodes peak up to 1.90 V above the substrate at ff_cold, above the 1.6 V that the PDK's model cards give for that pair, which signoff/pending lists.

The IREF pin sits at 0.382 V at tt in the power testbench of the sign-off run of commit 01793de, 0.381 to 0.383 V over its six bias mismatch samples, and 0.352 to 0.432 V over the four corners in `signoff sim signoff/aster_bank.toml power` at ss_hot, ss_cold and ff_cold on commit f122b56.

Typical curves
--------------

The curves below come from the band and function testbenches of `make plots` at tt with the drawn blocks extracted, on commit 4cf1b35. Each picture names its commit.

.. image:: s_parameters.png

S21 (solid), S11 (dashed) and S22 (dotted) of each band state from 0.5 to 7 GHz. The 5.2 GHz state peaks near 5.0 GHz, and its S21 at 5.2 GHz is 0.5 dB below the peak at tt.

.. image:: noise_figure.png

Noise figure of each band state within 1 GHz of its centre.

Test mode
---------

With TEST high, the band comes from a two-bit Johnson counter that STEP clocks and RST_N resets to 1.9 GHz. The counter moves through 00, 01, 11 and 10 (1.9, 2.4, 3.5 and 5.2 GHz) and wraps from 5.2 to 1.9 GHz. Each STEP changes one flip-flop, so a band change never passes through a third band. BAND1 and BAND0 are ignored in test mode. The detector and its output stage are powered only in test mode, and TEST_OUT is high impedance otherwise. The counter also counts STEP edges while TEST is low, so test mode must be entered with RST_N asserted.

RST_N clears both flip-flops at once. From 11 (3.5 GHz) the two flip-flops need not clear at the same instant, so the counter can pass through 01 or 10 on its way to 00, and the 2.4 or 5.2 GHz enable can pulse for the difference between their reset delays. Such a pulse is far shorter than the 6 to 7 ns in which a cascode gate follows its enable, so a reset from 3.5 GHz in test mode should be followed by the same settling time as a STEP before TEST_OUT is read.

A test starts with RST_N low and TEST high, releases RST_N, reads the 1.9 GHz level, and then gives one STEP for each further band. TEST_OUT must be read at least 200 ns after each STEP, the settling time that the function testbench holds at every corner. The function testbench gives four STEPs after reset, through 2.4, 3.5 and 5.2 GHz and back to 1.9 GHz, applies each band's tone at the STEP edge for 410 ns and reads the tone-off level 100 ns later.

The sequencer's gate netlist was taken through the kit's stock OpenROAD flow at 5 MHz on STEP, with a 2 pF load on each band enable. In the sign-off run of commit 01793de its worst setup slack was 13.161 ns at the slow corner and its worst hold slack 0.150 ns at the fast corner, with a 5% derate and no violation after detailed routing.

.. image:: test_out.png

TEST_OUT through reset and four STEPs, each band's -30 dBm tone on in the shaded windows.

Detector levels
---------------

The levels below were read by `python3 -m aster.plots` from the function testbench's record at tt in the run of `make plots` above, on the extracted core, each as the mean of the last 50 ns of the tone-on and tone-off parts of a dwell, into the tester's 10 pF and 1 Mohm.

========= ============= ============ =========
Band      Tone off (mV) Tone on (mV) Rise (mV)
========= ============= ============ =========
1.9 GHz   671.4         776.5        105.1
2.4 GHz   671.4         783.0        111.6
3.5 GHz   671.3         775.4        104.1
5.2 GHz   671.3         773.4        102.1
========= ============= ============ =========

Over the four corners of the sign-off run of commit 01793de the least rise was 66.3 mV, at ss_hot.

Model
-----

aster/model.py gives the gain, noise figure and IIP3 of each band from block simulations that the command bench `model` makes at the corner being signed off: the gate chain, the transconductor, the cascode bank with its tank, the follower and a transistor two-tone 100 MHz apart at each band centre, whose third-order products it takes back to the top of the tank. The same run simulates the S21 of the whole amplifier at each band centre. The figures below come from the sign-off run of commit 01793de. The note on the Python model gives the equations, and the note on the 1 MHz two-tone compares the model with a transistor two-tone 1 MHz apart at 1.9 and 2.4 GHz. On commit 16a01b0 the model lay 0.15 to 0.63 dB below the transistors at tt and ss_hot, and the transistors' third-order products rose by 3.06 and 3.08 dB a dB from -40 to -30 dBm a tone at tt. The model's blocks hold M0's body and the input switch bodies at ground, while in the circuit they sit at the die's end of the VSS_RF bondwire, so the model's gain now lies 0.63 to 0.71 dB below the transistors' S21, as the design notes record.

=================================== ============================== ==============================
Figure                              tt                             Worst corner
=================================== ============================== ==============================
Gain at 1.9, 2.4, 3.5, 5.2 GHz      15.29, 15.64, 14.91, 15.00 dB  13.55 dB (5.2 GHz, ss_hot)
NF at 1.9, 2.4, 3.5, 5.2 GHz        2.14, 2.32, 2.43, 2.87 dB      3.54 dB (5.2 GHz, ss_hot)
IIP3 at 1.9, 2.4, 3.5, 5.2 GHz      -7.90, -8.95, -10.08,          -14.52 dBm (5.2 GHz, ss_cold)
                                    -13.20 dBm
S21 against the transistors         0.640 dB                       0.708 dB (ss_cold)
=================================== ============================== ==============================

Layout
------

.. image:: aster_core.png

The transconductor, the cascode bank with both tanks and the followers are drawn by layout/aster_core.py from the kit's PCells. The coils, the input switches, the bias block, the detector and the sequencer are not drawn. lna_gm's substrate ties are strapped up to Metal3 along the bottom of its ring, beside DEG, for the return through VSS_RF. The areas are those that the sign-off run of commit 01793de reported from each block's LVS.

================== ============ ==========================
Block              Area (um2)   Extracted wiring (fF)
================== ============ ==========================
lna_gm             4675         153
lna_cascode_bank   18469        374
lna_buffer         23494        380
================== ============ ==========================

What is not met
---------------

Every row of the specification and every row of the project, the package rows among them, is met at every corner in the sign-off run of commit 01793de, which ended SIGNOFF PASS for the amplifier and for each drawn block. The stretch row for IIP3 of -10 dBm is not met, with -14.52 dBm at 5.2 GHz and ss_cold, and it gates nothing. Three figures without a row are not met, and signoff/pending lists them. The input P1dB misses -20 dBm at 5.2 GHz, and at 2.4 and 3.5 GHz at ss_hot, the drain-bulk peaks of the high band cascodes under a -10 dBm tone exceed the PDK's 1.6 V, and M0's current spreads by 2.8% a sigma over the six bias mismatch samples against the 2% aimed for.

The sign-off of commit 4af588a, run by .ci/run on a clean clone, took 23.7 minutes on 8 cores and 144 CPU minutes, within its budget of 30 minutes and 200 CPU minutes, and gave the same figure for every row as the run of commit 01793de. The function testbench on the extracted core takes 14 to 20 minutes at each corner against the 10 minutes planned for it, which stays listed in signoff/pending.

The supply power is simulated at tt only.
