Python model
============

The model in aster/model.py gives the gain, noise figure and IIP3 of each band at full gain and in each gain step from small-signal and two-tone runs of the blocks at the corner being signed off. The command bench ``model`` (aster/model_bench.py) makes those runs through the sign-off header and netlist, so lna_gm, lna_cascode_bank and lna_buffer are simulated extracted and the other blocks on the schematic. In the same run it simulates the S21 of the whole aster_bank at each band centre, against which the model's S21 is held. Benches share no results and nothing is cached, so every figure comes from simulations made inside one run of the command.

Block runs
----------

Each band has three ngspice decks. The first measures every block at once. Each block port is reached through 1 F and a noiseless 0.1 ohm sense resistor from its own source, and its DC comes through 1 mH chokes from the neighbouring block, so every block sits at its own operating point while the ports keep the blocks apart at RF. Three AC runs, each driving one port of every block, give every column of every block's admittance matrix from the port voltages and currents. The AC runs cover the band centre plus and minus 150 MHz in 50 MHz steps, and the noise runs read the short-circuit noise current at each port at the centre.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Run
     - Circuit
     - Result
   * - Gate chain
     - The top cell's gate coils, input switches and wiring between RFIN and LG_OUT, from 50 ohm with the 50 fF pad
     - Open-circuit gain and impedance at LG_OUT, and the chain's own noise there
   * - Degeneration
     - Ls with the prescribed 0.3 nH bondwire on VSS_RF
     - Impedance
   * - Transconductor
     - lna_gm biased by lna_bias, with Ls and the cascode bank on its chokes
     - M0's current and CASC's level, admittances of LG_OUT, CASC and DEG, noise at each
   * - Cascode bank
     - lna_cascode_bank with the top cell's tank coils and tank switch feeds, every segment of the band's cascode on its load
     - Admittances of CASC and LOAD, noise at each
   * - Follower
     - lna_buffer with lna_detector, the tester load and the wiring on OUT_INT, its input held at VDD
     - Admittances of the follower's input and RFOUT, noise at RFOUT
   * - Two-tone
     - aster_amplifier with the VSS_RF bondwire, lna_buffer, lna_bias and lna_detector, two tones of -30 dBm from 50 ohm at the centre plus and minus 50 MHz, RFOUT into 50 ohm
     - Tones and products at the source, LOAD and RFOUT
   * - Transistor S21
     - The whole aster_bank with its sequencer and the VSS_RF bondwire, set to the band through BAND1 and BAND0 as in the band testbenches, at full gain with GAIN1 and GAIN0 low
     - S21 at the centre

Every run is at full gain. The bench also writes the width of each segment of the band's cascode, read from circuit/lna_cascode_bank.sp, to the band's folder, and the model sets each gain step from those widths.

Each band's runs go to a folder of their own, and up to four bands run side by side, one ngspice thread each, as many as the cores that the bench may use. The bench takes the top cell's wiring apart by the block port that each piece hangs on (gate chain, degeneration, tank and output), so a change to a coil or a wire in circuit/aster_bank.sp reaches the model. Wiring on CASC, or wiring that joins two of these groups, stops the bench with an error, because the model has no place for it. Supply decoupling on a net of its own between VDD and VSS is left out, as the model's supplies are ideal. The transconductor and the gate chain are measured with M0's body and the input switch bodies at ground, while in the circuit they sit at the die's end of the VSS_RF bondwire, where the source current sets a voltage. The model therefore reads the gain up to 0.7 dB below the transistors, as the design notes record. A failed simulation, a missing result file and a file with a wrong column, a missing row or a value that does not parse also stop it with a non-zero exit.

The two-tone runs 28 ns. Its window of 20 ns holds exactly one period of every tone and product, and starts at 8 ns, once the follower's gate bias has recovered from the tones' arrival. The time step is held at a fortieth of the period, because a step that the truncation error sets follows the beat of the tones and mixes products of its own. Both were chosen from copies of the two-tone deck run by hand at tt, read by the model's present code.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Band
     - Step (period)
     - Window start (ns)
     - IIP3 (dBm)
   * - 1.9 GHz
     - 1/50
     - 3, 4, 8, 12, 20, 40
     - -18.55, -17.91, -18.07, -18.06, -18.05, -18.06
   * - 1.9 GHz
     - 1/30, 1/40, 1/100
     - 5
     - -17.99, -17.92, -17.93
   * - 5.2 GHz
     - 1/30, 1/40, 1/100
     - 5
     - -15.86, -16.08, -16.29

A fortieth reads IIP3 0.2 dB high at 5.2 GHz against a hundredth, which would cost 2.5 times the run time.

Gain
----

S21 is the product of four stages, each an exact function of the measured admittances:

.. code-block:: text

   S21 = 2 Gm share Zt Asf

   Gm    = -y21 H / (1 + Zs y11)          current that M0 drives into CASC per volt of source
   share = Yc / (Yo + Yc)                 part of it that enters the on cascode
   Zt    = -c21 / (Yc (c22 + Yf))         tank as the current into the cascode's source sees it
   Asf   = -f21 / (f22 + YL)              follower into 50 ohm and the 50 fF pad

Here y is the transconductor once Ls closes DEG, c the cascode bank and f the follower. H and Zs are the gate chain's open-circuit gain and impedance at LG_OUT. Yf is the follower's input admittance with its load YL, Yc the cascode's input admittance with the tank and follower, and Yo M0's own admittance at CASC with the source in place. Yo holds CASC's capacitance and the part of the gate network that Cgd brings to the drain.

The parts that the separation leaves out are the sequencer's drive on the enables (ideal sources in the block runs), the follower on the idle tank and the cross-coupling between the blocks' wiring. They leave the model within 0.08 dB of the transistors in every band at every corner.

Noise figure
------------

The noise figure comes from a nodal solution of LG_OUT, CASC, DEG, LOAD and RFOUT at the band centre, with each block's measured admittances and six noise sources:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Source
     - Density
     - Where it enters
   * - Gate chain
     - Open-circuit noise at LG_OUT
     - LG_OUT, through the chain's impedance
   * - Gate side of lna_gm
     - Short-circuit current at LG_OUT
     - LG_OUT
   * - M0
     - Short-circuit current at CASC
     - Between CASC and DEG
   * - Cascode
     - Short-circuit current at the bank's CASC port
     - Between LOAD and CASC
   * - Tank
     - The bank's LOAD current less the cascode's
     - LOAD
   * - Follower
     - Short-circuit current at RFOUT
     - RFOUT

Each source's output noise is divided by the output noise of a 50 ohm source at 290 K, as in the band testbenches, and F is one plus their sum. The correlation between the noise at a block's two ports is not modelled. The log of the bench prints each source's share of F - 1.

IIP3
----

For a cubic y = a1 x + a3 x^3 driven by two tones of amplitude A, each product is 3/4 a3 A^3, so the intercept lies at an amplitude of sqrt(4/3 abs(a1/a3)) and a power of A^2 / (8 Rs) from a 50 ohm source. The specification asks for IIP3 at 1 MHz spacing, while the transistor two-tone runs at 100 MHz, where the products sit 150 MHz off the centre on the tank's skirt.

At -30 dBm a tone swings LOAD by about 0.3 V at 1.9 GHz at tt, and the follower's output current approaches its sink current. The products at LOAD are therefore made by LOAD's own swing, in the cascode near the edge of saturation and at the follower's input, and the follower adds more of its own. The model refers both to LOAD's swing and corrects them as follows.

1. a1 is the model's S21 over two at the centre.
2. LOAD's swing at the centre is each tone at LOAD taken to the centre by the front end's small-signal response, the mean over the two tones.
3. Each product at LOAD is divided by its drive, 3/4 V1^2 V2*, and moved to the top of the tank by the loaded tank's impedance at the centre over that at the product.
4. The follower's own cubic is what RFOUT carries at the product beyond the follower's small-signal gain times the product at LOAD, over the same drive.
5. a3 is the follower's gain times the first cubic plus the second, times the swing cubed.

Each product gives its own IIP3, and the lower is printed. The two agreed within 0.6 dB in every band at tt, ss_hot and ff_cold in the first runs on commit a3ec744. The log also prints the reading of the 100 MHz bench itself, from its output tones and products with no correction.

Gain steps
----------

A lower gain step moves segments of the band's cascode from the active load to the idle one, where the idle bands' segments of the same widths take their place at CASC. The model forms the cascode bank of the step from the full-gain measurement and then solves every stage, the noise and the intercept as at full gain.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - GAIN1 GAIN0
     - Segments on the load
     - Nominal share
     - Nominal attenuation
   * - 00
     - 0, 1, 2, 4
     - 1
     - 0 dB
   * - 01
     - 0, 1, 2
     - 1/2
     - 6 dB
   * - 11
     - 0, 1
     - 1/4
     - 12 dB
   * - 10
     - 0
     - 1/8
     - 18 dB

The load share s is the width of the segments left on the load over the whole width of the band's cascode, so a trimmed segment moves it. The active load receives the share s of the cascode current, and the cascode bank of the step is

.. code-block:: text

   c'12 = s c12                   reverse transfer of the segments on the load
   c'21 = s c21                   forward transfer to LOAD
   c'11 = c11                     the dumping segments take the moved ones' place at CASC
   c'22 = c22 + (1 - s) c12       LOAD loses the moved segments' channel conductance

The last line holds because the cascode's gate is at RF ground, so -c12 is its channel conductance. With c12 at zero, S21 would fall by exactly 20 log10(1/s). Two effects of c12 move the steps from that width ratio. The moved segments no longer bring the tank's impedance over their gm ro into CASC's admittance, and LOAD loses their channel conductance, which raises the loaded tank's impedance. The dumping segments see the idle load, which the model takes as an RF ground because the block runs do not measure it. The log prints each step's width ratio beside the model's attenuation.

The gate chain, the gate side of lna_gm and M0 reach the output along the signal's path, so their shares of F - 1 stay as at full gain. The tank and the follower keep their output noise, and their shares grow as 1/s^2. The cascode's channel noise divides with the width. The part s stays between LOAD and CASC, and the part 1 - s enters CASC alone, as the moved segments' drains sit at the idle load.

The two-tone runs at full gain only. In a step the model keeps the cubics of LOAD and the follower that the record gives, and takes a1 and LOAD's swing for each volt of source from the step's small-signal path. Both fall by the step's attenuation, so IIP3 rises by about as much. The model has no cubic of M0 and the gate chain, whose products stay as they are in every step, so at the lower steps they would set a lower intercept than the model gives.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - gain_1g9_db to gain_5g2_db
     - The model's S21 at the band centre
   * - nf_1g9_db to nf_5g2_db
     - The model's noise figure at the band centre, referred to 290 K
   * - iip3_1g9_dbm to iip3_5g2_dbm
     - The model's IIP3 at 1 MHz spacing, the lower of the two products
   * - gain_1g9_6db_db to gain_5g2_18db_db
     - The model's S21 at the band centre in the 6, 12 and 18 dB steps
   * - nf_1g9_6db_db to nf_5g2_18db_db
     - The model's noise figure in each step
   * - iip3_1g9_6db_dbm to iip3_5g2_18db_dbm
     - The model's IIP3 in each step
   * - iip3_min_dbm
     - The lowest of the four bands' IIP3 at full gain
   * - s21_error_db
     - The largest difference over the four bands between the model's S21 and the transistors' S21 at the centre, at full gain

The figures without a step are those of full gain, and they alone have limits.

Results
-------

The figures below come from the model bench in the sign-off run of commit 9f8f44d on a clean clone, with lna_gm, lna_cascode_bank and lna_buffer extracted and the other blocks on the schematic. The specification's rows ask for at least -15 dBm of IIP3 and at most 1 dB of S21 error.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - Band
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Row
   * - Gain (dB)
     - 1.9, 2.4, 3.5, 5.2 GHz
     - 19.37, 18.86, 18.79, 18.26
     - 18.14, 17.91, 17.44, 17.42
     - 19.57, 19.32, 18.97, 18.89
     - 18.87, 18.47, 18.39, 18.53
     -
   * - NF (dB)
     - 1.9, 2.4, 3.5, 5.2 GHz
     - 2.07, 2.25, 2.28, 2.72
     - 2.38, 2.69, 2.79, 3.30
     - 1.74, 1.91, 1.96, 2.34
     - 1.86, 1.95, 1.95, 2.33
     -
   * - IIP3 (dBm)
     - 1.9, 2.4, 3.5, 5.2 GHz
     - -12.46, -12.09, -12.56, -13.11
     - -11.80, -11.60, -11.48, -12.49
     - -13.33, -13.13, -13.32, -13.92
     - -11.54, -11.36, -11.73, -13.21
     - met
   * - S21 error (dB)
     - worst band
     - 0.043
     - 0.049
     - 0.045
     - 0.030
     - met

The stretch row of -10 dBm is not met, with -13.92 dBm at 5.2 GHz and ss_cold the worst band and corner. IIP3 follows the gain, because at -30 dBm a tone drives the follower's output current near its sink current, so the output swing sets the third-order products.

The first runs of the bench, on commit a3ec744 before both tanks were damped, gave S21 near 24 dB in the low band and IIP3 of -18.07, -18.79, -15.17 and -16.08 dBm at tt, and the rows missed in 13 of the 16 band and corner pairs. The design notes give the change. In those runs the model's S21 lay within 0.077 dB of the transistors' at every corner, and its noise figure 0.04 to 0.05 dB below the band testbenches of the sign-off run of commit af101b4, whose circuit was the same.

Gain steps on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from one run of ``signoff sim build/schematic/aster_bank.toml model --corner tt --samples 0`` on commit 18fffb3, with every block on the schematic. Its full-gain S21 error was 0.63 dB, at 5.2 GHz. The same command on a copy of commit 84e0003, before the gain steps, gave 0.61 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 16 16 16

   * - Band
     - Figure
     - 00, 0 dB
     - 01, 6 dB
     - 11, 12 dB
     - 10, 18 dB
   * - 1.9 GHz
     - Gain (dB)
     - 13.76
     - 7.81
     - 2.09
     - -3.71
   * - 1.9 GHz
     - NF (dB)
     - 2.57
     - 3.97
     - 6.58
     - 10.57
   * - 1.9 GHz
     - IIP3 (dBm)
     - -6.94
     - -0.97
     - 4.68
     - 10.42
   * - 2.4 GHz
     - Gain (dB)
     - 13.95
     - 7.94
     - 2.27
     - -3.48
   * - 2.4 GHz
     - NF (dB)
     - 2.83
     - 4.48
     - 7.24
     - 11.20
   * - 2.4 GHz
     - IIP3 (dBm)
     - -7.63
     - -1.57
     - 4.03
     - 9.71
   * - 3.5 GHz
     - Gain (dB)
     - 12.58
     - 6.62
     - 1.02
     - -4.68
   * - 3.5 GHz
     - NF (dB)
     - 3.30
     - 5.63
     - 8.89
     - 13.05
   * - 3.5 GHz
     - IIP3 (dBm)
     - -7.18
     - -1.19
     - 4.31
     - 9.93
   * - 5.2 GHz
     - Gain (dB)
     - 12.51
     - 6.24
     - 0.98
     - -4.40
   * - 5.2 GHz
     - NF (dB)
     - 3.81
     - 6.84
     - 10.30
     - 14.26
   * - 5.2 GHz
     - IIP3 (dBm)
     - -9.80
     - -3.36
     - 1.71
     - 6.90

The gain_steps testbench, run at tt on the schematic of the same circuit with ``signoff sim build/schematic/aster_bank.toml gain_steps --corner tt --samples 0``, gave attenuations from full gain 0.05 to 0.48 dB smaller than the model's, the largest at 5.2 GHz in the 18 dB step. The width ratio alone would put the model up to 1.63 dB off, in the same state. The model's noise figure lay 0.01 dB below to 0.50 dB above the testbench's in every step. Most of the remaining difference is the idle load, whose impedance at the band the model takes as zero.

Run time
--------

On commit a3ec744 the bench took 144 s at tt, 143 s at ss_hot, 204 s at ss_cold and 214 s at ff_cold, all CPU time of one ngspice thread, with other simulations sharing the machine. At tt the four block decks took 35 s, the four S21 decks 12 s and the four two-tones 94 s, of which 5.2 GHz took 31 s. The cold corners take longer because the nonquasistatic model of the RF transistors shortens the two-tone's time step. The bench is over its aim of 2 CPU minutes a corner. The gain steps add no simulation, as the model forms them from the full-gain runs.

Comparison with a 1 MHz two-tone
--------------------------------

``make model-two-tone`` compares the model with a transistor two-tone 1 MHz apart at 1.9 and 2.4 GHz, at -40, -35 and -30 dBm a tone at tt and at -30 dBm at ss_hot. On commit 16a01b0 the model lay 0.15 to 0.63 dB below the transistors in all eight runs, and the third-order products rose by 3.06 and 3.08 dB a dB from -40 to -30 dBm at tt. The record is in the note on the 1 MHz two-tone.
