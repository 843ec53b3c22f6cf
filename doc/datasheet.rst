aster-bank datasheet
====================

aster-bank is a reconfigurable low-noise amplifier for IHP SG13G2 that covers four bands, 1.9, 2.4, 3.5 and 5.2 GHz, between one 50 ohm input and one 50 ohm output. One inductively degenerated common-source transconductor (M0) is shared by four switched common-gate cascodes. The band selects one cascode, one tap of a series gate coil chain for the input match, and one of two LC loads with its source-follower buffer. In test mode a tester steps the amplifier through its bands from one pin and reads a DC level for each band from a Schottky envelope detector on a test pin. The technique is cascode bank selection as described in "Reconfigurable Multiband Multimode LNA for LTE/GSM, WiMAX, and IEEE 802.11.a/b/g/n", Section III.

Block diagram
-------------

.. code-block:: text

   RFIN -- gate coil chain LG_D, LG_C, LG_B, LG_A -- Cin -- M0 -- CASC        lna_input_switch, lna_gm
             input switches SW_D, SW_C, SW_B                Ls to VSS

   CASC -+- M4 1.9 GHz -+- LOAD_LO, L_LO with C_LO switched -- follower LO --+
         +- M3 2.4 GHz -+                                                     +-- OUT_INT -- RFOUT
         +- M2 3.5 GHz -+- LOAD_HI, L_HI with C_HI switched -- follower HI --+
         +- M1 5.2 GHz -+          lna_cascode_bank              lna_buffer   +-- lna_detector -- TEST_OUT

   IREF -- lna_bias (replica of M0, mirrors, follower and sink biases, detector current)
   BAND1, BAND0, TEST, STEP, RST_N -- lna_sequencer -- band enables

The coils are outside the drawn core and are modelled as lumped coils with a Q of 10.

Pins
----

=========== ========= ===================================================================
Pin         Direction Function
=========== ========= ===================================================================
RFIN        input     RF input, 50 ohm, at DC 0 V and AC-coupled to M0's gate on chip
RFOUT       output    RF output into 50 ohm, AC-coupled on chip
TEST_OUT    output    detector level in test mode, high impedance in normal mode
IREF        input     reference current, 50 uA into the pin
BAND1 BAND0 input     band code in normal mode
TEST        input     test mode when high
STEP        input     a rising edge moves the band on in test mode
RST_N       input     asynchronous reset of the step counter to 1.9 GHz, active low
VDD         supply    1.14 to 1.26 V
VSS         supply    ground
=========== ========= ===================================================================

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

Electrical characteristics
--------------------------

Every figure in this table comes from the sign-off run of commit a44f2bf on a clean clone (`make check`), with lna_gm, lna_cascode_bank and lna_buffer extracted from their layout and the other blocks on the schematic, except the IIP3 rows, which come from the Python model in the same run. Typical is the tt corner. Minimum and maximum are taken over the four corners. S11 is the worst value over the band centre plus or minus 50 MHz, and the noise figure is referred to a 290 K source at every corner.

============================================ ======== ======== ======== ====== ============================
Parameter                                    Min      Typ      Max      Unit   Source
============================================ ======== ======== ======== ====== ============================
S21 at 1.9 GHz                               18.14    19.37    19.56    dB     extracted
S21 at 2.4 GHz                               17.90    18.84    19.30    dB     extracted
S21 at 3.5 GHz                               17.43    18.79    18.96    dB     extracted
S21 at 5.2 GHz                               17.42    18.26    18.89    dB     extracted
S11 over the 1.9 GHz band                    -21.76   -20.30   -18.71   dB     extracted
S11 over the 2.4 GHz band                    -27.47   -22.20   -21.55   dB     extracted
S11 over the 3.5 GHz band                    -24.87   -24.87   -21.03   dB     extracted
S11 over the 5.2 GHz band                    -20.84   -17.15   -14.14   dB     extracted
Noise figure at 1.9 GHz                      1.78     2.12     2.44     dB     extracted
Noise figure at 2.4 GHz                      1.95     2.30     2.74     dB     extracted
Noise figure at 3.5 GHz                      1.98     2.33     2.84     dB     extracted
Noise figure at 5.2 GHz                      2.36     2.77     3.36     dB     extracted
IIP3 at 1.9 GHz, 1 MHz spacing               -13.25   -12.45   -11.57   dBm    model
IIP3 at 2.4 GHz, 1 MHz spacing               -13.03   -12.08   -11.39   dBm    model
IIP3 at 3.5 GHz, 1 MHz spacing               -13.17   -12.54   -11.49   dBm    model
IIP3 at 5.2 GHz, 1 MHz spacing               -13.95   -13.06   -12.49   dBm    model
Rollett K, least over 0.1 to 10 GHz          6.77     7.18              ratio  extracted, 5.2 GHz state
Supply power, worst band                              13.67             mW     extracted, tt only
Detector rise, -30 dBm tone, least band      61.0     86.8     106.1    mV     extracted
Detector settling after a band change                 111.4    142.1    ns     extracted, worst dwell
Bias loop phase margin                       83.8     84.2     87.8     deg    extracted
============================================ ======== ======== ======== ====== ============================

The supply power is simulated at tt only. The stretch figures of the specification are a noise figure of 3 dB at 1.9 GHz, which is met at every corner, and an IIP3 of -10 dBm, which is not met.

Typical curves
--------------

The curves below come from `make plots` on commit a44f2bf, which runs the band and function testbenches at tt with the drawn blocks extracted. Each picture names the commit of its run.

.. image:: s_parameters.png

S21 (solid) and S11 (dashed) of each band state from 0.5 to 7 GHz.

.. image:: noise_figure.png

Noise figure of each band state within 1 GHz of its centre.

Test mode
---------

With TEST high, the band comes from a two-bit Johnson counter that STEP clocks and RST_N resets to 1.9 GHz. The counter moves through 00, 01, 11 and 10 (1.9, 2.4, 3.5 and 5.2 GHz) and wraps from 5.2 to 1.9 GHz. Each STEP changes one flip-flop, so a band change never passes through a third band. BAND1 and BAND0 are ignored in test mode. The detector and its output stage are powered only in test mode, and TEST_OUT is high impedance otherwise. The counter also counts STEP edges while TEST is low, so test mode must be entered with RST_N asserted.

RST_N clears both flip-flops at once. From 11 (3.5 GHz) the two flip-flops need not clear at the same instant, so the counter can pass through 01 or 10 on its way to 00, and the 2.4 or 5.2 GHz enable can pulse for the difference between their reset delays. Such a pulse is far shorter than the 6 to 7 ns in which a cascode gate follows its enable, so a reset from 3.5 GHz in test mode should be followed by the same settling time as a STEP before TEST_OUT is read.

A test starts with RST_N low and TEST high, releases RST_N, reads the 1.9 GHz level, and then gives one STEP for each further band. TEST_OUT must be read at least 200 ns after each STEP, the settling time that the function testbench holds at every corner. The function testbench gives four STEPs after reset, through 2.4, 3.5 and 5.2 GHz and back to 1.9 GHz, applies each band's tone at the STEP edge for 410 ns and reads the tone-off level 100 ns later.

The sequencer's gate netlist was taken through the kit's stock OpenROAD flow at 5 MHz on STEP, with a 2 pF load on each band enable. In the sign-off run of commit a44f2bf its worst setup slack was 13.161 ns at the slow corner and its worst hold slack 0.150 ns at the fast corner, with a 5% derate and no violation after detailed routing.

.. image:: test_out.png

TEST_OUT through reset and four STEPs, each band's -30 dBm tone on in the shaded windows.

Detector levels
---------------

The levels below were read by `python3 -m aster.plots` from the function testbench's record at tt in the run of `make plots` on commit a44f2bf, on the extracted core, each as the mean of the last 50 ns of the tone-on and tone-off parts of a dwell, into the tester's 10 pF and 1 Mohm.

========= ============= ============ =========
Band      Tone off (mV) Tone on (mV) Rise (mV)
========= ============= ============ =========
1.9 GHz   679.4         797.0        117.6
2.4 GHz   679.2         787.6        108.4
3.5 GHz   679.1         784.7        105.6
5.2 GHz   678.8         765.6        86.8
========= ============= ============ =========

Over the four corners of the sign-off run the least rise was 61.0 mV, at 5.2 GHz and ss_hot.

Model
-----

aster/model.py gives the gain, noise figure and IIP3 of each band from block simulations that the command bench `model` makes at the corner being signed off: the gate chain, the transconductor, the cascode bank with its tank, the follower and a transistor two-tone 100 MHz apart at each band centre, whose third-order products it takes back to the top of the tank. The same run simulates the S21 of the whole amplifier at each band centre. The figures below come from the sign-off run of commit a44f2bf. The note on the Python model gives the equations, and the note on the 1 MHz two-tone compares the model with a transistor two-tone 1 MHz apart, within 0.16 dB at 1.9 and 2.4 GHz at tt and ss_hot.

=================================== ============================== ==============================
Figure                              tt                             Worst corner
=================================== ============================== ==============================
Gain at 1.9, 2.4, 3.5, 5.2 GHz      19.36, 18.85, 18.78, 18.21 dB  17.41 dB (5.2 GHz, ss_hot)
NF at 1.9, 2.4, 3.5, 5.2 GHz        2.07, 2.25, 2.29, 2.72 dB      3.30 dB (5.2 GHz, ss_hot)
IIP3 at 1.9, 2.4, 3.5, 5.2 GHz      -12.45, -12.08, -12.54,        -13.95 dBm (5.2 GHz, ss_cold)
                                    -13.06 dBm
S21 against the transistors         0.053 dB                       0.053 dB (tt)
=================================== ============================== ==============================

Layout
------

.. image:: aster_core.png

The transconductor, the cascode bank with both tanks and the followers are drawn by layout/aster_core.py from the kit's PCells. The coils, the input switches, the bias block, the detector and the sequencer are not drawn. The areas are those that the sign-off run of commit a44f2bf reported from each block's LVS.

================== ============ ==========================
Block              Area (um2)   Extracted wiring (fF)
================== ============ ==========================
lna_gm             4675         153
lna_cascode_bank   18469        376
lna_buffer         14576        299
================== ============ ==========================

What is not met
---------------

Every row of the specification is met at every corner in the sign-off run of commit a44f2bf, which ended SIGNOFF PASS for the amplifier and for each drawn block. The stretch row for IIP3 of -10 dBm is not met, with -13.95 dBm at 5.2 GHz and ss_cold, and it gates nothing.

The sign-off took 23.9 minutes on 8 cores and 130 CPU minutes, within its budget of 30 minutes and 200 CPU minutes. The function testbench on the extracted core takes 18 to 22 minutes at each corner against the 10 minutes planned for it, which stays listed in signoff/pending.

The supply power is simulated at tt only.
