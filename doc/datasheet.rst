aster-bank datasheet
====================

aster-bank is a reconfigurable low-noise amplifier for IHP SG13G2 that covers four bands, 1.9, 2.4, 3.5 and 5.2 GHz, between one 50 ohm input and one 50 ohm output. One inductively degenerated common-source transconductor (M0) is shared by four switched common-gate cascodes. The band selects one cascode, one tap of a series gate coil chain for the input match, and one of two LC loads with its source-follower buffer. The gain steps down from full gain in three 6 dB steps by steering part of the selected cascode's current into the idle load, so that the input match stays that of full gain. In test mode a tester steps the amplifier through its bands from one pin and reads a DC level for each band from a Schottky envelope detector on a test pin. The technique is cascode bank selection as described in "Reconfigurable Multiband Multimode LNA for LTE/GSM, WiMAX, and IEEE 802.11.a/b/g/n", Section III.

Block diagram
-------------

.. code-block:: text

   RFIN -- gate coil chain LG_D, LG_C, LG_B, LG_A -- Cin -- M0 -- CASC        lna_input_switch, lna_gm
             input switches SW_D, SW_C, SW_B                Ls to VSS_RF

   CASC -+- 1.9 GHz cascode, 4 segments -+- LOAD_LO, L_LO with C_LO switched -- follower LO --+
         +- 2.4 GHz cascode, 4 segments -+                                                     +-- OUT_INT -- RFOUT
         +- 3.5 GHz cascode, 4 segments -+- LOAD_HI, L_HI with C_HI switched -- follower HI --+
         +- 5.2 GHz cascode, 4 segments -+          lna_cascode_bank              lna_buffer   +-- lna_detector -- TEST_OUT

   IREF -- lna_bias (replica of M0, mirrors, follower and sink biases, detector current)
   BAND1, BAND0, GAIN1, GAIN0, TEST, STEP, RST_N -- lna_sequencer -- band enables, segment lines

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
GAIN1 GAIN0 input     gain code in normal mode, Gray coded, ignored in test mode, which keeps full gain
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

Gain control
------------

In normal mode the gain follows GAIN1 and GAIN0 without a clock. The code is Gray, so a change of one step moves one pin and never passes through a third gain. Each band cascode is cut into four segments, of which the second, third and fourth carry about one, two and four eighths of its width and the first slightly less than an eighth. A lower step moves segments of the selected band off its load, and segments of the same width on the idle load, whose follower is off, take their place. The total width on CASC, M0's drain voltage and every DC current through the cascodes are then those of full gain, so M0 and its input match do not change with the gain. The 1.9 and 2.4 GHz bands steer into the 3.5 GHz segments, the 3.5 GHz band into the 2.4 GHz segments, and the 5.2 GHz band into both low-band cascodes. Test mode always runs at full gain, whatever GAIN holds.

=========== ==================== ===================
GAIN1:0     Segments on the load Nominal attenuation
=========== ==================== ===================
00          all four             0 dB
01          first three          6 dB
11          first two            12 dB
10          first                18 dB
=========== ==================== ===================

Each segment's gate is pulled up by a PMOS from its own active-low line of the sequencer in about 1 ns and falls through its divider in about 22 ns, so on a gain step the incoming segment turns on before the outgoing one turns off.

Gain steps
----------

The table gives each band at each gain step at tt. S21 is read at the band centre, S11 is the worst over the band centre plus or minus 50 MHz, and the noise figure is referred to a 290 K source, all from the gain_steps testbench of the sign-off run of commit 4c88a1c with the drawn blocks extracted. The model columns come from the model testbench of the same run. The model's IIP3 at the lower steps takes the third-order products of the load and the follower from the full-gain two-tone and has no products of M0 or the gate chain, so it is an upper bound that rises with the attenuation. The model's attenuation lies within 0.2 dB of the transistors' at 1.9 and 2.4 GHz and up to 1.1 dB above it at 3.5 and 5.2 GHz, which steer into the low-band tank, and the model takes the idle tank as an RF ground.

======= ===== ======== ======== ======= =============== ============= ================
Band    Step  S21 (dB) S11 (dB) NF (dB) Model gain (dB) Model NF (dB) Model IIP3 (dBm)
======= ===== ======== ======== ======= =============== ============= ================
1.9 GHz 0 dB  15.18    -18.86   2.29    15.37           2.27          -8.17
1.9 GHz 6 dB  8.94     -21.67   3.91    9.05            3.83          -1.78
1.9 GHz 12 dB 2.89     -21.11   6.68    2.92            6.59          4.31
1.9 GHz 18 dB -3.00    -20.94   10.60   -2.99           10.47         10.18
2.4 GHz 0 dB  15.67    -24.05   2.46    15.74           2.46          -9.17
2.4 GHz 6 dB  9.42     -22.01   4.29    9.39            4.24          -2.73
2.4 GHz 12 dB 3.43     -21.11   7.18    3.33            7.14          3.27
2.4 GHz 18 dB -2.44    -20.92   11.11   -2.52           11.01         9.08
3.5 GHz 0 dB  14.39    -20.44   2.68    14.20           2.71          -8.80
3.5 GHz 6 dB  8.20     -27.43   4.96    7.62            5.12          -2.08
3.5 GHz 12 dB 2.20     -28.96   8.27    1.33            8.69          4.18
3.5 GHz 18 dB -3.65    -28.62   12.40   -4.93           13.23         10.41
5.2 GHz 0 dB  15.49    -20.49   2.94    14.81           3.03          -12.91
5.2 GHz 6 dB  9.14     -26.34   5.81    7.92            6.26          -5.78
5.2 GHz 12 dB 3.39     -23.28   9.49    1.99            10.20         -0.06
5.2 GHz 18 dB -2.59    -22.38   13.84   -4.29           14.92         6.01
======= ===== ======== ======== ======= =============== ============= ================

The attenuation rows hold each step within 1 dB of 6, 12 and 18 dB at every corner. Over the four corners of the same run the 6 dB steps lay between 5.83 and 6.71 dB, the 12 dB steps between 11.54 and 12.55 dB and the 18 dB steps between 17.51 and 18.59 dB. The least Rollett K over 0.1 to 10 GHz in any gain state was 22.39 (5.2 GHz state, ff_cold), and the worst S11 in any gain state -17.66 dB (1.9 GHz, ss_cold). The supply power of the sixteen band and gain states at tt lay between 13.00 and 13.39 mW.

A gain step settles within 0.5 dB of its new level in at most 18.2 ns, and the period mean of CASC stays between 13 mV below and 48 mV above its rest level through every step, in `make gain-switching` on commit 9f24345 with the drawn blocks extracted (doc/gain_switching.rst), whose high band damping resistor was 2.3 um long against the present 2 um.

.. image:: gain_steps.png

S21 of the 5.2 GHz state at each gain step, from the gain_steps testbench of `make plots`.

Operating conditions
--------------------

================================== =============================================
Condition                          Range
================================== =============================================
Supply VDD                         1.14 to 1.26 V
Temperature                        -20 to 85 C
Reference current IREF             50 uA
Source and load impedance          50 ohm
Pad capacitance on RFIN and RFOUT  50 fF each, included in every RF figure
STEP rate in test mode             5 MHz at most
================================== =============================================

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
Rollett K, 1.9 GHz state                     14.07    17.08    22.18    ratio  above 1
Rollett K, 2.4 GHz state                     10.42    12.25    15.32    ratio  above 1
Rollett K, 3.5 GHz state                     6.78     8.29     10.93    ratio  above 1
Rollett K, 5.2 GHz state                     3.93     4.65     5.75     ratio  above 1
S21 at 1.9 GHz                               14.47    15.89    16.00    dB     10 or more
S21 at 2.4 GHz                               14.97    16.13    16.57    dB     10 or more
S21 at 3.5 GHz                               13.30    14.60    15.20    dB     10 or more
S21 at 5.2 GHz                               14.72    15.80    16.90    dB     10 or more
S11 over the 1.9 GHz band                    -20.48   -18.77   -17.80   dB     -10 or less
S11 over the 2.4 GHz band                    -28.11   -24.77   -22.41   dB     -10 or less
S11 over the 3.5 GHz band                    -23.89   -20.95   -19.31   dB     -10 or less
S11 over the 5.2 GHz band                    -20.92   -20.92   -19.15   dB     -10 or less
============================================ ======== ======== ======== ====== ==========

A board whose ground reaches VSS through more inductance loses stability first in the 5.2 GHz state, near 5.6 GHz. `make package-sweep` steps the VSS bondwire from 0 to 1 nH at tt and ss_cold, with the VDD and VSS_RF bondwires as above, and doc/package_sweep.rst holds the record. On commit 4cf1b35, before gain control, every package row held up to 1 nH at tt and up to 0.8 nH at ss_cold, where K of the 5.2 GHz state fell to 0.95 at 1 nH, so the largest ground inductance at which every row holds was 0.8 nH. The sweep was not run again on the present circuit. It ran at tt and ss_cold only, and the other corners are signed off at 0.3 nH.

Electrical characteristics
--------------------------

Every figure in this table comes from the sign-off run of commit 4c88a1c, `make check` in the working tree, with lna_gm, lna_cascode_bank and lna_buffer extracted from their layout and the other blocks on the schematic, except the IIP3 rows, which come from the Python model in the same run. Every figure is at full gain. Typical is the tt corner. Minimum and maximum are taken over the four corners. S11 and S22 are the worst values over the band centre plus or minus 50 MHz, and the noise figure is referred to a 290 K source at every corner. Selectivity is S21 at the band centre less S21 of the same state at the neighbouring centre of the same load (1.9 against 2.4 GHz, 2.4 against 1.9, 3.5 against 5.2 and 5.2 against 3.5).

============================================ ======== ======== ======== ====== ============================
Parameter                                    Min      Typ      Max      Unit   Source
============================================ ======== ======== ======== ====== ============================
S21 at 1.9 GHz                               13.88    15.18    15.42    dB     extracted
S21 at 2.4 GHz                               14.53    15.67    16.15    dB     extracted
S21 at 3.5 GHz                               12.99    14.39    14.92    dB     extracted
S21 at 5.2 GHz                               14.17    15.49    16.44    dB     extracted
S11 over the 1.9 GHz band                    -20.83   -18.86   -17.66   dB     extracted
S11 over the 2.4 GHz band                    -27.06   -24.05   -21.82   dB     extracted
S11 over the 3.5 GHz band                    -22.52   -20.44   -19.26   dB     extracted
S11 over the 5.2 GHz band                    -20.49   -20.49   -19.29   dB     extracted
S22 over the 1.9 GHz band                    -17.17   -14.24   -12.14   dB     extracted
S22 over the 2.4 GHz band                    -18.95   -15.11   -12.62   dB     extracted
S22 over the 3.5 GHz band                    -22.16   -16.09   -12.87   dB     extracted
S22 over the 5.2 GHz band                    -30.98   -27.23   -18.13   dB     extracted
Selectivity, 1.9 GHz state                   6.26     9.14     10.83    dB     extracted
Selectivity, 2.4 GHz state                   5.65     6.56     6.56     dB     extracted
Selectivity, 3.5 GHz state                   12.94    15.22    16.73    dB     extracted
Selectivity, 5.2 GHz state                   8.44     8.97     9.53     dB     extracted
Noise figure at 1.9 GHz                      1.92     2.29     2.65     dB     extracted
Noise figure at 2.4 GHz                      2.09     2.46     2.94     dB     extracted
Noise figure at 3.5 GHz                      2.29     2.68     3.29     dB     extracted
Noise figure at 5.2 GHz                      2.51     2.94     3.58     dB     extracted
IIP3 at 1.9 GHz, 1 MHz spacing               -10.32   -8.17    -5.22    dBm    model
IIP3 at 2.4 GHz, 1 MHz spacing               -11.37   -9.17    -6.69    dBm    model
IIP3 at 3.5 GHz, 1 MHz spacing               -10.94   -8.80    -6.51    dBm    model
IIP3 at 5.2 GHz, 1 MHz spacing               -14.39   -12.91   -11.87   dBm    model
Rollett K, least over 0.1 to 10 GHz          22.39    22.75             ratio  extracted, 5.2 GHz state
Supply power, worst band and gain state               13.39             mW     extracted, tt only
Supply power over 6 bias mismatch samples    13.23             13.68    mW     extracted, tt only
Peak across a device, -10 dBm tone           1.12     1.20     1.34     V      extracted
Detector rise, -30 dBm tone, least band      61.7     94.4     112.6    mV     extracted
Detector settling after a band change        108.2    117.1    147.7    ns     extracted, worst dwell
Bias loop phase margin                       73.1     73.1     74.6     deg    extracted
============================================ ======== ======== ======== ====== ============================

The supply power is simulated at tt only. The peak across a device is the largest drain-source, gate-source or gate-drain peak of M0, the cascodes, the tank switches and the followers with a -10 dBm tone at the centre of the 2.4 and 5.2 GHz states, against the 1.5 V that the PDK allows. The stretch figures of the specification are a noise figure of 3 dB at 1.9 GHz, which is met at every corner, and an IIP3 of -10 dBm, which is not met.

Large signals
-------------

The figures below have no row in the sign-off. The input P1dB and saturated output come from `make compression` on commit 4c88a1c at full gain, which steps a single tone at each band centre from -40 to -10 dBm at tt and ss_hot with the drawn blocks extracted. doc/compression.rst holds the record.

========= ============================ ============================ ==============================
Band      Input P1dB, tt (ss_hot)      Output P1dB, tt (ss_hot)     Saturated output, tt (ss_hot)
========= ============================ ============================ ==============================
1.9 GHz   -18.43 (-19.60) dBm          -4.25 (-6.78) dBm            -1.30 (-3.00) dBm
2.4 GHz   -18.97 (-20.24) dBm          -4.31 (-6.77) dBm            -1.11 (-2.57) dBm
3.5 GHz   -18.24 (-19.14) dBm          -4.84 (-7.20) dBm            -1.45 (-2.97) dBm
5.2 GHz   -21.63 (-22.72) dBm          -7.19 (-9.64) dBm            -2.44 (-3.76) dBm
========= ============================ ============================ ==============================

The input P1dB misses the -20 dBm aimed for at 5.2 GHz, where the high band cascode runs out of headroom, and at 2.4 GHz at ss_hot, as signoff/pending lists. A lower gain step puts less swing on the load for the same input and was not swept.

The largest RF input shown to keep every device within the stress row's 1.5 V is -10 dBm, the level at which that row holds at every corner, with a peak of 1.34 V at ff_cold in the sign-off run of commit 4c88a1c. A -5 dBm tone drives a cascode past 1.5 V at ff_cold on the present circuit. In `signoff sim signoff/aster_bank.toml stress --corner ff_cold --at tone_dbm=-5` on commit 03c1742, with the drawn blocks extracted, an off 3.5 GHz cascode reached 1.517 V from drain to source in the 2.4 GHz state. Under a -10 dBm tone the drains of the cascodes peak up to 1.94 V above the substrate at ff_cold in the sign-off run of commit 4c88a1c, above the 1.6 V that the PDK's model cards give for that pair, which signoff/pending lists.

The IREF pin sits at 0.382 V at tt in the power testbench of the sign-off run of commit 4c88a1c, and 0.352 to 0.432 V over the four corners in `signoff sim signoff/aster_bank.toml power` at ss_hot, ss_cold and ff_cold on commit f122b56, before gain control.

Typical curves
--------------

The curves below come from the band, gain_steps and function testbenches of `make plots` at tt with the drawn blocks extracted, on commit 4c88a1c. Each picture names its commit.

.. image:: s_parameters.png

S21 (solid), S11 (dashed) and S22 (dotted) of each band state from 0.5 to 7 GHz at full gain.

.. image:: noise_figure.png

Noise figure of each band state within 1 GHz of its centre.

Test mode
---------

With TEST high, the band comes from a two-bit Johnson counter that STEP clocks and RST_N resets to 1.9 GHz. The counter moves through 00, 01, 11 and 10 (1.9, 2.4, 3.5 and 5.2 GHz) and wraps from 5.2 to 1.9 GHz. Each STEP changes one flip-flop, so a band change never passes through a third band. BAND1 and BAND0 are ignored in test mode. The detector and its output stage are powered only in test mode, and TEST_OUT is high impedance otherwise. The counter also counts STEP edges while TEST is low, so test mode must be entered with RST_N asserted.

RST_N clears both flip-flops at once. From 11 (3.5 GHz) the two flip-flops need not clear at the same instant, so the counter can pass through 01 or 10 on its way to 00, and the 2.4 or 5.2 GHz enable can pulse for the difference between their reset delays. Such a pulse lasts a few gate delays, but the PMOS of a segment pulls its gate up in about 1 ns and the gate falls in about 22 ns, so the wrong band's cascode can carry part of the current for some tens of nanoseconds after it, and a reset from 3.5 GHz in test mode should be followed by the same settling time as a STEP before TEST_OUT is read.

GAIN is ignored in test mode, and the detector levels are those of full gain. A test starts with RST_N low and TEST high, releases RST_N, reads the 1.9 GHz level, and then gives one STEP for each further band. TEST_OUT must be read at least 200 ns after each STEP, the settling time that the function testbench holds at every corner. The function testbench gives four STEPs after reset, through 2.4, 3.5 and 5.2 GHz and back to 1.9 GHz, applies each band's tone at the STEP edge for 410 ns and reads the tone-off level 100 ns later.

The sequencer's gate netlist was taken through the kit's stock OpenROAD flow at 5 MHz on STEP, with a 2 pF load on each band enable. In the sign-off run of commit 4c88a1c its worst setup slack was 13.137 ns at the slow corner and its worst hold slack 0.148 ns at the fast corner, with a 5% derate and no violation after detailed routing.

.. image:: test_out.png

TEST_OUT through reset and four STEPs, each band's -30 dBm tone on in the shaded windows.

Detector levels
---------------

The levels below were read by `python3 -m aster.plots` from the function testbench's record at tt in the run of `make plots` above, on the extracted core, each as the mean of the last 50 ns of the tone-on and tone-off parts of a dwell, into the tester's 10 pF and 1 Mohm.

========= ============= ============ =========
Band      Tone off (mV) Tone on (mV) Rise (mV)
========= ============= ============ =========
1.9 GHz   671.4         777.3        105.9
2.4 GHz   671.4         784.3        112.9
3.5 GHz   671.2         765.6        94.4
5.2 GHz   671.3         773.2        101.9
========= ============= ============ =========

Over the four corners of the sign-off run of commit 4c88a1c the least rise was 61.7 mV, at ss_hot.

Model
-----

aster/model.py gives the gain, noise figure and IIP3 of each band and gain step from block simulations that the command bench `model` makes at the corner being signed off: the gate chain, the transconductor, the cascode bank with its tank, the follower and a transistor two-tone 100 MHz apart at each band centre, whose third-order products it takes back to the top of the tank. A lower gain step scales the cascode bank's transfer by the load share of its segment widths, which the bench reads from the cascode bank's netlist. The same run simulates the S21 of the whole amplifier at each band centre at full gain. The figures below come from the sign-off run of commit 4c88a1c, and the gain-step table above gives the model's figures at every step. The note on the Python model gives the equations, and the note on the 1 MHz two-tone compares the model with a transistor two-tone 1 MHz apart at 1.9 and 2.4 GHz on an earlier circuit. The model's blocks hold M0's body and the input switch bodies at ground, while in the circuit they sit at the die's end of the VSS_RF bondwire, so the model's gain lies 0.66 to 0.76 dB below the transistors' S21, as the design notes record.

=================================== ============================== ==============================
Figure                              tt                             Worst corner
=================================== ============================== ==============================
Gain at 1.9, 2.4, 3.5, 5.2 GHz      15.37, 15.74, 14.20, 14.81 dB  12.82 dB (3.5 GHz, ss_hot)
NF at 1.9, 2.4, 3.5, 5.2 GHz        2.27, 2.46, 2.71, 3.03 dB      3.68 dB (5.2 GHz, ss_hot)
IIP3 at 1.9, 2.4, 3.5, 5.2 GHz      -8.17, -9.17, -8.80,           -14.39 dBm (5.2 GHz, ss_cold)
                                    -12.91 dBm
S21 against the transistors         0.678 dB                       0.756 dB (ss_cold)
=================================== ============================== ==============================

Layout
------

.. image:: aster_core.png

The transconductor, the cascode bank with both tanks and the followers are drawn by layout/aster_core.py from the kit's PCells. The cascode bank has one row for each band's segments, the two low-band rows above the CASC plate and the two high-band rows mirrored below it, and a column beside the rows for each segment's PMOS pull-up, rhigh divider and bypass capacitor. The coils, the input switches, the bias block, the detector and the sequencer are not drawn. lna_gm's substrate ties are strapped up to Metal3 along the bottom of its ring, beside DEG, for the return through VSS_RF. The areas are those that the sign-off run of commit 4c88a1c reported from each block's LVS.

================== ============ ==========================
Block              Area (um2)   Extracted wiring (fF)
================== ============ ==========================
lna_gm             4675         153
lna_cascode_bank   29376        681
lna_buffer         23494        380
================== ============ ==========================

What is not met
---------------

Every row of the specification and every row of the project, the package and gain-step rows among them, is met at every corner in the sign-off run of commit 4c88a1c, which ended SIGNOFF PASS for the amplifier and for each drawn block. The stretch row for IIP3 of -10 dBm is not met, with -14.39 dBm at 5.2 GHz and ss_cold, and it gates nothing. Three figures without a row are not met, and signoff/pending lists them. The input P1dB misses -20 dBm at 5.2 GHz, and at 2.4 GHz at ss_hot, the drain-bulk peaks of the high band cascodes under a -10 dBm tone exceed the PDK's 1.6 V, and M0's current spreads by more than the 2% a sigma aimed for over the six bias mismatch samples. The function testbench on the extracted core takes longer at each corner than the 10 minutes planned for it, which signoff/pending also lists.

The supply power is simulated at tt only.
