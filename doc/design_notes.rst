Design notes
============

Each note records a failure met while the design was built, its cause and the fix that was made. Every figure is from the schematic at the typical corner unless a note says otherwise. The figures on gate resistance, tank tuning and the input match come from a scratch testbench of the RF core with ideal biases, which is not kept. The detector figures come from its block testbench, benches/blocks/detector.sp, with the corner and the tone amplitude changed by hand, and the others from signoff sim of the testbench named in the note.

Gate offset resistance of the RF transistors
--------------------------------------------

The first transconductor was one sg13_lv_nmos of 64 fingers with rfmode=1, and the noise figure at 1.9 GHz was 4.3 dB with M0 alone adding 0.93 to the noise factor. The kit's RF model adds a fixed gate offset resistance (rgo, 40 ohm) to every instance, whatever its finger count, so the whole transistor had 40 ohm in series with its gate. Narrower fingers did not help. M0 is now eight repeated cells of 32 fingers of 2 um, which puts the eight offsets in parallel, and the cascodes and followers are built from repeated cells in the same way. M0's share of the noise factor at 1.9 GHz fell to 0.28.

Transient stall in the high band
--------------------------------

The power testbench ran for more than ten minutes where 230 ns of the low band had taken 18 s. In the 3.5 and 5.2 GHz states the time step sat near 3 ps in a quiet circuit, because the nonquasistatic model of the rfmode=1 cascodes made the gear integration stiff at reltol=1e-4. The default trapezoidal integration cured the quiet case, but with a 5.2 GHz tone applied in the 5.2 GHz state a 20 ns slice still took 27,892 time points, steps of 0.7 ps, at reltol=1e-4. At reltol=1e-3, the simulator's default, 5 ns took 420 points, which is the bound that the 12.5 ps maximum step sets. The configuration now sets reltol=1e-3 and no integration method. Before this was found, the first whole function run did not finish within 30 minutes.

Tank capacitance
----------------

With 1.8 nH the low band tank peaked at 3.26 GHz in the 1.9 GHz state, because the parasitic capacitance on LOAD_LO is only about 0.35 pF. L_LO is 3 nH with a fixed 1.1 pF cap_cmim, and C_LO switches 0.96 pF. The high band tank is limited by its parasitics (cascode drains, the follower's coupling and the open C_HI branch, about 0.5 pF), so it has no fixed capacitor, L_HI is 2 nH and C_HI switches 0.66 pF.

Input match per band
--------------------

The frequency of best S11 moved with the band state more than the series resonance of the gate chain predicts, because the Miller capacitance of M0 changes with the load of each state. The coil values were found by stepping each one and reading the S11 minimum. At 5.2 GHz the match also needed more LG_A (1.15 nH) to bring the real part towards 50 ohm, and LG_B gave back the same amount so that the 3.5 GHz state kept its resonance.

Detector sensitivity
--------------------

A Schottky diode fed from a 74 fF tap on OUT_INT rose by 5.9 mV at the typical corner with the 37 mV that OUT_INT carries at 5.2 GHz for a -30 dBm tone, and by 2.3 mV at the slow hot corner with 25 mV, below the specification's 4 mV. OUT_INT carries less than the plan assumed because S21 at 5.2 GHz is near 12.5 dB rather than 15.5 dB. A common-source preamplifier that is biased only in test mode now drives the diode with a gain near 3 at 5.2 GHz, and the block testbench gives 12.5 mV at the slow hot corner with 25 mV in.

Detector anode bias
-------------------

The first rectifier drew its diode current through a 208 kohm anode resistor, so the filter node sat at 16 mV and the sink was in triode. The anode is now fed from a 10 kohm divider through 21 kohm, which drops about 0.1 V at 5 uA.

Detector settling after a band change
-------------------------------------

The first whole function run at the typical corner settled in 231 ns after the STEP from 2.4 to 3.5 GHz, against the specification's 200 ns. Three time constants added up. The high band follower's gate took 27 ns (20.8 kohm into the 1 pF coupling capacitor and the gate), so the new band's signal arrived about 80 ns late. The cascode handover moves CASC by about 30 mV, which Cgd of M0 couples onto its gate, and the gate recovered through 10.4 kohm and the 6.2 pF of Cin and Cgs in 64 ns. The detector filter of 0.8 pF with the rectifier gave a tail near 30 ns. The follower gate feeds are now 10.4 kohm, the M0 bias feed is 5.2 kohm (NF at 1.9 GHz rose from 2.70 to 2.75 dB), and the filter is 0.25 pF. The next run settled every dwell in 82 to 175 ns.

Simulator traps
---------------

In ngspice 45, `meas sp` ends the run with a segmentation fault, so the band testbenches reduce their vectors with vecmin and vecmax. Plot names carry a counter shared by every analysis, so the noise analysis runs first, straight after the operating point, where its plots are noise1 and noise2.

The kit's PCell library writes and then deletes /tmp/bondpad_code_pre.py each time KLayout loads it, so two `make layout` runs started together in different copies of the project can fail with FileNotFoundError in one of them. Copies that run in parallel are started a few seconds apart.

Noise figure at 5.2 GHz
-----------------------

The first cut missed the noise figure at 5.2 GHz with 5.07 dB at tt and 5.90 dB at ss_hot, and at 3.5 GHz with 4.85 dB at ss_hot. From the device contributions that band_5g2 prints, the on cascode M1 and M0 together gave about 1.8 of the noise factor of 2.2 at tt. Both fall as M0's current rises, because M0's input noise falls with its gm and the cascode's output noise falls with its own gm against the capacitance at CASC. Narrowing the off cascodes instead (one cell each for M3 and M4, two for M2) gained only 0.17 dB at 5.2 GHz and pulled CASC down to 0.37 V in the low band, so it was not kept.

M0 now carries 5 mA in seven cells of six 10 um fingers, 42 fingers in all, set by a replica of one 5 um finger and its copy in lna_bias. The replica's width is 1/84 of M0's, because a 10 um finger carries about 20% more current per um than a 5 um finger at the same gate voltage. An intermediate trial with 8 um fingers in M0 and 2 um fingers in the replica ran M0 at 5.8 mA where 4.1 mA was meant, which is how that difference showed. M0's new gate capacitance moved every match, so Ls went from 0.8 to 0.5 nH and the gate coils were retuned on the extracted core to 3.4, 2.8, 1.7 and 2.0 nH for LG_D to LG_A. With signoff sim of the band testbenches on the schematic, NF at 5.2 GHz is 3.54 dB at tt and 4.22 dB at ss_hot, and NF at 3.5 GHz is 2.92 dB at tt and 3.50 dB at ss_hot. The sign-off run on the extracted core gives 2.68 and 3.27 dB at 5.2 GHz and 2.26 and 2.77 dB at 3.5 GHz. The extracted core reads lower because each extracted finger carries its own gate offset resistance, so the fingers put 42 offsets in parallel where the schematic's cells put seven. The power testbench at tt gives 13.38 mW against the specification's 14 mW.

Maximum time step of the function testbench
-------------------------------------------

The function testbench keeps its fixed 16 ps maximum step. While a tone is on, the truncation error already holds the step near 23 ps at tt and 11 ps at ss_cold, so a larger bound only speeds the tone-off parts. A 100 ns slice took 31 s at 16 ps and 20 s at 100 ps at tt, and 48 s and 36 s at ss_cold. The whole run at tt with a 100 ps bound took 765 s against 987 s at 16 ps, but it moved rise_min_mv from 63.05 to 66.62 mV and settle_max_ns from 171.3 to 243.2 ns, far outside the 0.2 mV and 2 ns allowed for the change. The settling band of 0.5 mV is about 6e-4 of the level on TEST_OUT, finer than the relative tolerance of 1e-3 that the configuration sets, so the figure follows the time step. The bound stays until a change of solver or tolerance is shown to hold the figures. These runs were signoff sim of the function testbench at tt and ss_cold on the schematic, with other simulations sharing the machine.

A second study ran a 300 ns slice of the function testbench in the 5.2 GHz state at tt, reached by three STEPs right after reset with the tone on from 100 ns, at maximum steps of 4, 8, 16, 24, 40 and 100 ps. The table gives the tone's amplitude on RFOUT and the mean of TEST_OUT over the last 50 ns. The error falls with the square of the step, so the 16 ps bound reads the 5.2 GHz output about 0.6 dB low and the detector level about 7 mV low. Both errors lie on the safe side of the gain and rise rows. Every bound above 16 ps moved the level by at least 2.7 mV, far outside the 0.2 mV allowed, and saved only 10 to 17% of the run time, so the bound stays at 16 ps. The runs were signoff sim of a copy of the function testbench with its STEP and tone sources changed, on the schematic.

========  ==========  ============  ========
Step      RFOUT (mV)  TEST_OUT (V)  Time (s)
========  ==========  ============  ========
4 ps      83.97       0.7811        413
8 ps      82.61       0.7795        180
16 ps     78.13       0.7739        148
24 ps     75.90       0.7712        132
40 ps     75.91       0.7712        134
100 ps    75.86       0.7710        123
========  ==========  ============  ========

Detector settling after the current increase
--------------------------------------------

With M0 at 5 mA the function testbench at 16 ps settled in 171.3 ns at tt and 201.3 ns at ss_cold, where the STEP from 3.5 to 5.2 GHz was the worst dwell. On every band change the new cascode gate rises with a time constant near 25 ns, because the sequencer's cells charge its 4 pF bypass slowly, while the old gate falls in about 20 ns, so CASC drops from about 0.47 V to 0.1 V for about 20 ns. Cgd couples that step onto M0's gate, which then recovers through its bias feed. The feed is now 2.6 kohm, which cost 0.10 dB of NF and 0.11 dB of S21 at 1.9 GHz and 0.06 dB of each at 5.2 GHz at tt. The next runs settled in 157.0 ns at tt and 181.6 ns at ss_cold on the schematic.

Extracted device count
----------------------

The function testbench simulates the drawn blocks finger by finger once they are extracted. With the tank switches in 5 um fingers the extracted core had 296 transistors, and a 100 ns slice of the function testbench took 205 s at ss_cold. The tank switches carry no signal on their gates, so they are now drawn in 30 um fingers (8 for C_LO, 10 for C_HI), and the extracted cascode bank fell from 156 to 66 transistors. The same slice then took 61.3 s of analysis at tt and 113.6 s at ss_cold, against 31.9 s and 44.9 s on the schematic. The switch fingers changed S11 by less than 0.1 dB in the band testbenches at tt. These were signoff sim runs of a copy of the function testbench cut to 100 ns, with the three blocks extracted.

Nonquasistatic model at the cold corner
---------------------------------------

The rfmode=1 transistors use the kit's nonquasistatic PSP model, whose internal charge states hold the time step below the 16 ps bound at ss_cold. On the schematic the 100 ns slice took 8,623 time points at ss_cold against 6,356 at tt, and 6,263 at both corners with every transistor set to rfmode=0 for the trial. On the extracted core, with 104 rfmode=1 fingers, it took 11,520 points with 1,755 rejected, and 8,054 with the followers alone set to rfmode=0. This is why the cold corners take twice as long as tt. The RF model stays on M0, the cascodes and the followers, because their gate resistance sets the noise figure and loads the tanks. The note on off transistors below finds that the devices which are off set the short steps.

Sink fingers
------------

Drawing each follower sink in 25 um fingers at its 200 um ran it at 7.1 mA instead of 5 mA, and the power testbench at tt read 15.88 mW against the specification's 14 mW. A 25 um finger carries about 42% more current per um than the bias block's 5 um diode finger at the sink's bias, so the mirror ratio cannot be set by width alone when the finger widths differ.

Cascode gate bypass in layout
-----------------------------

The first layout of the 1.5 pF cascode gate bypass failed LVS with all four bottom plates off VSS, because the VSS strip stayed at the place drawn for the 52 um capacitors. The strip now follows each capacitor's edge. With the strong enable buffers a gate reaches 0.6 V in about 6 ns and falls with a time constant near 7 ns.

Sequencer size and enable drive
-------------------------------

The sequencer's kit cells were 226 of the transistors of every whole-chip testbench, and a 100 ns slice of the function testbench at tt took 30.4 s of analysis with them and 11.5 s with the sequencer replaced by resistors. The test-mode one-hot ring of four flip-flops became a two-bit Johnson counter, and each signal that several blocks share became one net, so Yosys inserts no buffer between two ports of the same net. That cut the sequencer to 160 transistors and the slice to 21.0 s. Sharing the nets left one small gate driving the cascode gate network, a tank switch and an input switch, and at ss_cold an enable fell in 42 ns and rose in 46 ns, where the ring had given 25 and 45 ns. Each band enable is now driven by a sg13g2_buf_16, which gives edges under 1 ns at ss_cold for 16 more transistors. The stiff buffer then held the gate of an off tank switch at RF ground, so its gate to drain capacitance loaded LOAD_HI and S21 at 5.2 GHz fell from 18.85 to 17.45 dB at tt. Each tank switch gate is now fed through 10 kohm, as the input switch gates are. The whole function run at tt on the schematic then settled in 144.5 ns, against 157.0 ns before. These were signoff sim runs on the schematic, and the edge times came from a copy of the function testbench cut to 700 ns at ss_cold.

Tank drift after a band change
------------------------------

The first sign-off run on the extracted core settled in 170.5 ns at tt and 202.6 ns at ss_hot, against the specification's 200 ns, both after the STEP from 3.5 to 5.2 GHz. The tone's amplitude on RFOUT kept rising for about 200 ns after that STEP, from 65 to 72 mV at ss_hot, with a time constant near 50 ns. When C_HI's switch opens, its drain recharges to VDD through the 50 kohm that holds it there, into C_HI and the switch's junction and overlap, about 0.85 pF. The junction's capacitance, which the tank sees in series with C_HI, falls as the drain rises, so the tank drifts towards 5.2 GHz while it does. C_LO's switch does the same after the STEP from 1.9 to 2.4 GHz. Both resistors are now 20 kohm, which cost 0.09 dB of S21 at 3.5 GHz at tt. The function testbench on the extracted core at ss_hot then settled in 135.8 ns, with 113.2 ns after the STEP to 5.2 GHz and 111.2 ns after the STEP to 2.4 GHz. These were signoff sim runs of the function testbench with the three blocks extracted.

Run time of the whole sign-off
------------------------------

The sign-off run of commit af101b4 took 80 minutes on 8 cores and 139 minutes with .ci/run limited to 2 cores, against the 30 minutes and 200 CPU minutes that CI allows. The four function runs on the extracted core took 209 minutes between them, 32 at tt, 26 at ss_hot, 73 at ss_cold and 79 at ff_cold. At ss_cold the function testbench took 428,187 time points against 192,277 at tt, an average step near 6 ps where the bound is 16 ps. A looser charge tolerance was tried on the first 250 ns of the function testbench at ss_cold, run by ngspice from the deck that signoff wrote for the sign-off run. With chgtol=1e-13 the slice took 16,346 time points and 156 s against 29,668 points and 320 s, which shows that the charge states of the nonquasistatic model set the step at the cold corners. It moved TEST_OUT by up to 1.4 mV and the tone's RMS on RFOUT by 0.9%, far outside the 0.2 mV allowed for a change of solver, so the tolerance was not taken. An abstol of 1e-10 moved TEST_OUT by 0.08 mV but saved only 8% of the time. No fix is in place, and the budget stays listed in signoff/pending.

Where the time goes was then measured on a 100 ns slice of the same decks, run by ngspice with one thread. At tt the slice took 50.4 s. With the logic cells of the sequencer replaced by fixed ties for the trial, and its four enable buffers kept, it took 35.3 s, so the sequencer's 160 logic transistors cost about 30% of every whole-chip transient although they switch only at a STEP. At ss_cold the slice took 11,367 time points and 85.1 s. With every RF transistor set to rfmode=0 it took 6,263 points and 28.9 s, and with only the followers, only the cascodes or only M0 set to rfmode=0 it took 7,825, 8,509 and 10,298 points, so every group of nonquasistatic devices adds to the small steps and none stands out. Gear integration at ss_cold did not finish the slice in four minutes, and trtol=1 doubled the time points at tt. None of these was taken, because each changes either the models or the figures.

The detector testbench was shortened instead. Its three STEPs now come 40 ns apart, and the tone starts 200 ns after the last STEP, as it did before, so the deck ends at 581 ns instead of 900 ns with the same 16 ps bound. Run by ngspice on the first mismatch sample of the sign-off run of commit af101b4, the rise moved from 125.798 to 125.737 mV and the time points fell from 63,897 to 50,150. The same deck with a 100 ps bound read 123.367 mV in 34,123 points, so that bound was not taken.

The sign-off run of commit a44f2bf, with the off gates out of accumulation, the shorter function testbench and KLU in the detector, power and bias_loop testbenches, took 23.9 minutes on 8 cores with no other simulation on the machine, and its testbench runs added up to 130 minutes. The function testbench took 19.9 minutes at tt, 18.4 at ss_hot, 22.1 at ss_cold and 21.2 at ff_cold, and the detector testbench 5.3 to 5.5 minutes for each mismatch sample. With .ci/run limited to 2 cores by taskset, the same commit took 62.3 minutes and gave the same figures. The function testbench is still over its 10 minutes at every corner. Every corner now runs near the 16 ps bound, which no study so far could raise without moving the detector level by more than 0.2 mV, and about 30% of the time of every point goes to the sequencer's logic cells.

Function testbench after reset
------------------------------

The function testbench held each band's tone for 410 ns in five dwells, the first of them at 1.9 GHz straight after reset, where no band changes. That dwell is gone, and the four dwells now start at the STEPs at 100, 610, 1,120 and 1,630 ns, so the deck ends at 2,140 ns instead of 2,600 ns. The 1.9 GHz band is still read after the wrap from 5.2 GHz, and a counter that left reset in another state would put a wrong band under every tone. A signoff sim run at tt on commit ae69201, which changed only the deck, gave the same figures as the sign-off run of commit c0bcd55 to within 0.001 mV and 0.011 ns in every dwell (rise_min_mv 87.545 against 87.544, settle_max_ns 139.303 against 139.304), and took 23.0 minutes with other simulations sharing the machine. The first run with the new deck stopped in its measurement: the STEP's falling edge at 200 ns left two time points closer than the record's 12 digits, and the reader took the repeated time for a broken record. It now keeps the later of two rows with the same time and fails only on time that goes back.

Off transistors out of accumulation
-----------------------------------

The cold corners were slow because of the transistors that are off, not the ones that carry the signal. A 100 ns slice of the function testbench at ss_cold, run by ngspice with one thread from the extracted deck that signoff wrote for the sign-off run of commit c0bcd55, took 9,795 time points with 1,203 rejected and 73.3 s. With rfmode=0 set for the trial on the 44 cascode fingers and 8 follower fingers that are off in its 1.9 GHz state, it took 6,281 points and 36.5 s, which is the 16 ps bound, and with rfmode=0 on the fingers that are on instead it took 8,771 points. An off cascode's gate sat at VSS about 0.45 V below CASC, and an off follower's gate at VSS about 0.4 V below OUT_INT. In that accumulation the kit's nonquasistatic model rejects steps at the cold corners. Resistors added by hand to the same deck, which held the off gates a few hundred mV above VSS, gave 6,868 points with the cascode gates near 0.2 V, 7,465 points near 0.1 V, 7,895 points with the follower gate near 0.2 V, and 6,289 points and 41.9 s with both. At ff_cold the last of these took the slice from 9,592 points and 81.7 s to 6,281 points and 48.5 s, and at tt it stayed at 6,283 points.

Each cascode gate now has a 13 kohm rppd to VDD, so an off gate rests near 0.2 V against the 2.6 kohm feed from its enable, and lna_cascode_bank gains a VDD port. Each follower bias has an 84 kohm rppd from VDD, which rests an off follower's gate near 0.25 V on the divider's lower leg, and the switch that pulled it to VSS is gone. The upper leg of the divider is 5% longer to keep the on level. In band_5g2's operating point at tt CASC sits at 0.50 V and OUT_INT at 0.40 V, so an off cascode's gate stays 0.3 V and an off follower's gate 0.15 V below its source. The pull-ups draw about 0.3 mW. Against the sign-off run of commit c0bcd55, the sign-off run of commit a44f2bf with the drawn pull-ups moved S21 at tt by at most 0.04 dB (5.2 GHz, 18.30 to 18.26 dB) and NF by at most 0.003 dB, the power testbench read 13.67 mW against 13.38 mW, and bias_loop's phase margin did not change. The casc row of lna_cascode_bank rose from 242.75 to 244.41 fF at ss_hot, against its 250 fF. The worst settling over the corners fell from 153.4 ns (ss_hot) to 142.1 ns (ss_cold). It fell from 139.3 to 111.4 ns at tt, from 153.4 to 139.9 ns at ss_hot and from 120.3 to 109.3 ns at ff_cold, and rose from 132.5 to 142.1 ns at ss_cold.

KLU in the transient testbenches
--------------------------------

The detector, power and bias_loop testbenches used ngspice's default sparse solver, while the function testbench used KLU. A 150 ns slice of the detector testbench on its first mismatch sample, from the deck of the sign-off run of commit c0bcd55, took 86.8 s with the sparse solver and 58.4 s with KLU, at the same 9,479 time points. The whole deck with KLU read a rise of 87.999 mV against 87.994 mV. signoff sim at tt gave the same power (13.378 mW) and phase margin (84.173 degrees) with KLU. The band testbenches keep the sparse solver because they run .noise.

IIP3 and the followers' swing
-----------------------------

The first runs of the model bench, on commit a3ec744 at the four corners, gave IIP3 of -18.07, -18.79, -15.17 and -16.08 dBm at 1.9, 2.4, 3.5 and 5.2 GHz at tt, against the specification's -15 dBm. IIP3 was best at ss_hot, where S21 is lowest, and the 1.9 and 2.4 GHz bands, with S21 near 24 dB, were worst. Each follower carries 5 mA into 50 ohm, so the output swing, and not M0, sets the third-order products, and every dB of gain above what the output can carry costs a dB of IIP3. Each tank now has an rppd in parallel with its coil, 2 by 2.7 um on LOAD_LO and 1 by 3.85 um on LOAD_HI, which carries no DC. With signoff sim of the model bench on a copy of the project with the two resistors, IIP3 at tt became -12.46, -12.09, -12.56 and -13.11 dBm, the least over tt, ss_cold and ff_cold was -13.92 dBm (5.2 GHz, ss_cold), and S21 at tt fell to 19.4, 18.9, 18.8 and 18.3 dB. The band testbenches on that copy gave NF at most 3.36 dB (5.2 GHz, ss_hot), S11 at most -14.2 dB, and S21 at least 17.5 dB over tt, ss_hot, ss_cold and ff_cold. A smaller damping (2 by 3.6 um and 1 by 5.8 um) gave -13.96 dBm at 5.2 GHz and tt, which left too little margin at ff_cold. The IIP3 stretch row of -10 dBm is not met.

Bias matching and the power row over mismatch
---------------------------------------------

The replica of M0 in lna_bias was one 5 um finger, and its copy, which sets the pmos reference for the sinks, was another. Over the six bias mismatch samples of signoff sim of the power testbench at tt on commit 10fed87, with the drawn blocks extracted, the supply power read 12.09 to 14.65 mW, and two samples missed the 14 mW row. The sinks moved with the copy and M0 with the replica, so both errors added. Setting the replica's length 2 nm long, the kit's one-sigma length mismatch, moved M0 from 4.99 to 4.87 mA, and a 4.8 mV gate offset, the one-sigma threshold mismatch of a 5 by 0.13 um finger, moved it to 4.74 mA. The threshold term sets the spread, and it falls only with the replica's area, while the replica must run at M0's current density to track it over the corners.

IREF now sinks into a long-channel diode. Its mirrors draw the pmos reference's 50 uA and, through a pmos mirror, feed 180 uA to a replica of four repeated 5 um fingers, so the sinks no longer depend on a short-channel copy and the replica's mismatch is averaged over four draws. Three attempts led there. With the old nmos follower as the level shift between the replica's drain and VB_GM, the pmos feed ran into triode at the slow corners and M0 fell to 1.74 mA at ss_cold and 3.29 mA at ss_hot. A 10 um follower gave 2.26 mA at ss_cold. A 10 kohm rppd carrying the shift sink's 20 uA gives a fixed 0.2 V shift, and M0 now runs at 4.35 mA at ss_cold, 4.44 mA at ss_hot, 4.65 mA at tt and 4.94 mA at ff_cold in the 5.2 GHz state. The loop's phase margin is 73 degrees at tt and 74 degrees at ss_cold in signoff sim of bias_loop. The same six samples of the power testbench now read 12.96 to 13.72 mW at tt, and M0 in the 1.9 GHz state reads 4.26 to 4.62 mA over the six samples of band_1g9, 2.9% a sigma, against the 2% a sigma aimed for. Reaching 2% would take about eight times the replica's area at M0's density, near 1.4 mA more supply current, so it stays listed in signoff/pending. M0's current was set about 0.4 mA lower than before, which gives the power row margin for the spread. In signoff sim of the band testbenches with the drawn blocks extracted, the noise figure at 5.2 GHz and ss_hot rose from 3.36 to 3.54 dB and S21 at 1.9 GHz and tt fell from 19.37 to 18.93 dB.

Event-driven sequencer logic in the function testbench
------------------------------------------------------

About a third of every time point of the function testbench went to the 160 transistors of the sequencer's logic, which switch only at a STEP. The function testbench now includes a second view of the sequencer that aster.event writes from the same Yosys netlist. Each kit cell becomes one XSPICE d_lut or d_dff with its function read from the kit's Liberty file, and the cells that drive the subcircuit's ports stay the kit's transistors behind dac_bridges, so the enables reach the analog networks through the same buffers as before. Every other testbench includes the transistor view. ngspice lowers trtol from 7 to 1 once a circuit holds an XSPICE device, which would shorten the steps under the tones, so the deck sets xtrtol to 7.

The runs below were signoff sim of the function testbench on commit 559aced with the drawn blocks extracted, one ngspice thread each, on a machine that other simulations shared at a load of 4 to 7 on 8 cores. Times are wall minutes from /usr/bin/time. The transistor view was run from a copy of the deck.

=============  ==========  =======  ========  ===========  =============
View           Corner      Time     bands_ok  rise_min_mv  settle_max_ns
=============  ==========  =======  ========  ===========  =============
transistors    tt          18.6     4         79.70        111.30
event          tt          11.7     4         79.70        111.33
transistors    ss_cold     20.4     4         91.88        140.79
event          ss_cold     12.9     4         91.88        140.67
event          ss_hot      13.0     4         52.19        138.60
event          ff_cold     15.2     4         98.05        104.36
=============  ==========  =======  ========  ===========  =============

The two views took the same number of time points within 0.05%, every gain was the same, the rises differed by at most 0.01 mV and the settling times by at most 0.3 ns. The event view saves 35% of the CPU time at tt and 36% at ss_cold.

A larger step bound was then judged against the 16 ps run with the event view. At tt, 18 ps lowered rise_min_mv by 2.3%, 20 ps by 5.3%, 24 ps by 6.0% and 32 ps by 6.1%, while settle_max_ns stayed within 0.05 ns and bands_ok at 4. At ss_cold, 20 ps kept rise_min_mv within 0.01% but lowered the 3.5 GHz rise by 2.2% and took longer than 16 ps. No bound above 16 ps meets the 2% allowed, and none saved more than a tenth of the CPU time, because each point costs more as the step grows. At 32 ps and tt the run took 32% fewer points at 7.0 ms of CPU each against 5.0 ms. The bound stays at 16 ps. The same runs show that the 5.2 GHz rise follows the step. It read 83.46 mV at 12 ps against 79.70 mV at 16 ps at tt, so rise_min_mv reads about 4.5% low, on the safe side of its row.

A 400 ns slice of the event deck at tt, run by ngspice with rusage, spent 72% of its time loading the device equations into the matrix, at 2.8 iterations a point. The flattened circuit holds 245 MOS devices, most of them the extracted fingers of the drawn core. Fewer drawn fingers or shorter tone windows are what remains, and neither was tried, so the function testbench stays over its 10 minutes and is listed in signoff/pending.

Output match
------------

The followers drove the 50 ohm port with 13 to 25 ohm of output resistance, and S22 was -5.3 to -8.8 dB at tt. A 25 ohm rppd now sits in series between OUT_INT and Cout. On its own it met S22 at every corner, but the follower then cut off on the negative swing at about 3.4 mA of load current, because the load current and the charge of OUT_INT's capacitance came out of the fixed 5.5 mA sink. The input P1dB at 5.2 GHz and tt fell to -20.7 dBm and S21 to 13.3 to 15.2 dB. The follower drains now reach VDD through 24 ohm, and two 1.1 pF capacitors pass the drop across it to the sink gates, which take their bias through 2.6 kohm feeds. As the follower current falls, the sink current rises, so the follower no longer cuts off and its output resistance falls to 9.9 to 18.7 ohm. With 0.5 pF follower coupling this gave the best P1dB at 1.9 GHz, -18.9 dBm at tt. The 1 pF coupling was kept, because it is the load the tanks were tuned with and it keeps 1 dB more S21, which the package work needs. More tank damping on top cost 0.5 to 0.75 dB of S21 and did not move the 5.2 GHz figure. These trials were signoff sim of the band and compression testbenches at tt and ss_hot, with the drawn blocks extracted.

In the sign-off run of commit e93f2ef S22 is at worst -12.2 dB, at 1.9 GHz and ff_cold. At 5.2 GHz the high band cascode, and not the follower, now sets the compression. In an ngspice run of the new output stage at 5.2 GHz and tt with -20 dBm in, before the tank feed below, LOAD_HI dipped to 0.67 V while CASC rose to 0.58 V, so the cascode neared triode, and the tank feed that the stress row needs takes another 0.2 V of its headroom. The input P1dB is -18.5 dBm at 1.9 GHz and -22.9 dBm at 5.2 GHz at tt in the compression record, and the -20 dBm aimed for stays listed in signoff/pending.

Device stress under a large tone
--------------------------------

Under a -10 dBm tone at ff_cold in the 2.4 GHz state, LOAD_LO swung from near 0.3 V to 2.33 V, because the stage clips at the bottom of the swing and the coil carries the top to nearly twice VDD. That put 1.72 V from gate to drain across the off 1.9 GHz cascode and 1.57 V from drain to source across the on 2.4 GHz cascode. In the 5.2 GHz state the off 3.5 GHz cascode saw 1.66 V. The open C_LO switch, whose drain had rested at VDD, was no longer the worst once its drain rested at VSS. Run by ngspice from a copy of signoff's stress deck at ff_cold, a damping resistor of two thirds the value gave a 1.66 V peak, nmos diode clamps from LOAD_LO to VDD of 20, 60 and 200 um gave 1.64, 1.54 and 1.42 V, pmos clamps of 20 and 60 um gave 1.64 and 1.55 V, and a 60 um clamp to VSS gave 1.58 V. A clamp that works adds hundreds of fF, which LOAD_HI cannot take. The coils and damping resistors now hang on a node TANK, fed from VDD through about 50 ohm of rsil and held at RF ground by 20 pF of MIM. The tanks rest about 0.2 V lower, and the tone's rectified current lowers them further. The fixed tank capacitors were retuned for the reactance of the 20 pF. A 90 ohm feed would also bring the drain-bulk peaks under 1.6 V, but it leaves 0.44 V of cascode headroom at ss_cold, so it was not taken.

The stress testbench reads its tone through the band fixture's input port, whose source takes a sine beside its port number. It keeps the last 2 ns of a 12 ns transient at a 10 ps bound. A 42 ns run read the same peak within 3 mV at ff_cold, and a 5 ps bound read every peak within 2 mV. In signoff sim of stress on commit 16a01b0 the largest peak was 1.32 V at ff_cold, and the row held up to -6 dBm at every corner (1.49 V at ff_cold) and not at -5 dBm (1.53 V). The feed cost 0.8 to 2.4 dB of S21 at tt before the output stage changed, and the drain-bulk peaks of the high band cascodes stay above the PDK's 1.6 V at tt, ss_cold and ff_cold, as signoff/pending lists.

Planted faults after the redesign
---------------------------------

The fault that takes the C_LO switch's gate feed from the 2.4 GHz enable stopped applying when the coils moved to TANK, because its patch carried the coil lines as context, and its context was updated. Applied to a copy of the project, it read selectivity_1g9 at -3.8 to -3.0 dB over the four corners in signoff sim of band_1g9, while s21_1g9 still passed at 11.2 to 12.8 dB.

The fault aimed at a model row was first a slip in the low band sink reference of lna_bias, ten pmos fingers instead of 25, which runs the sink near 2.2 mA. Before the sinks followed the follower current, it took iip3_1g9 to -16.35 dBm at tt. With the new sinks it moved iip3_1g9 only from -8.14 to -9.78 dBm, and a sink reference of two fingers, which did fail the row, also took 4 dB of S21. The planted fault is now a low band damping resistor drawn 27 um long instead of 2.7 um. In signoff sim of the model testbench at tt on a copy of the project, the gain at 2.4 GHz rose from 15.5 to 20.3 dB and iip3_2g4 fell from -8.89 to -15.67 dBm, while no band row has an upper limit on S21.

A compression testbench first stopped in signoff with the message that its deck never uses {tone_dbm}. The level was read in an expression with a space after a comma, pow(10, tone_dbm/10), on a .param line that set two parameters. The expression is now written without the space, as the stress testbench writes it.

Supply and ground bondwires
---------------------------

Every band testbench ties VDD and VSS to ideal nodes. The package testbench puts bare bondwires in series with them, 1 nH on VDD and a swept inductance on VSS. On commit 51f538d, where everything returned through one VSS pin and the tanks hung on VDD, it gave the least Rollett K below in the 1.9 and 5.2 GHz states at tt. These were signoff sim runs of the package testbench, with its device line changed to the pins of that commit, on a copy of commit 51f538d with the drawn blocks extracted.

============================  =========  ========  ========  =========
VSS bondwire                  0.05 nH    0.1 nH    0.2 nH    0.3 nH
============================  =========  ========  ========  =========
K, 1.9 GHz state              2.27       1.48      0.01      -1.09
K, 5.2 GHz state              1.71       1.00      0.26      -0.77
S11 over the 5.2 GHz band     -12.8 dB   -9.7 dB   -6.4 dB   -4.7 dB
============================  =========  ========  ========  =========

Two loops closed K. The first is the supply resonance. The 1.3 nH of the two bondwires resonate with the 20 pF of supply decoupling at 0.99 GHz, and the least K of the 1.9 GHz state sat at 1.0 GHz from 0.1 nH on, and that of every state at 0.3 nH, because the tanks and the followers rode on that VDD. The same copy with 8 ohm of rsil in series with the decoupling, near the square root of 1.3 nH over 20 pF, gave K of 10.0, 4.0, 1.9 and 1.5 in the 1.9 GHz state, with the least K at 10 GHz from 0.1 nH on.

The second loop is the shared ground wire. M0's source current left through Ls and then through the VSS bondwire, which also carried the load current from the tanks' decoupling and the tank switches and the output current from the followers' sinks. The output current thus set a voltage in series with Ls, which fed the output back into the input loop. With the damping in place the 5.2 GHz state still fell to a K of 0.12 and an S11 of -11.5 dB at 0.3 nH, with the least K at 6.2 GHz.

The top cell now has a pin VSS_RF for the return of Ls, M0's substrate ties, the input switch bodies and the wiring capacitance of RFIN and LG_OUT, and the datasheet prescribes a bondwire of 0.3 nH on it as part of the degeneration. The lumped Ls is 0.2 nH, so that the band testbenches, which carry the prescribed bondwire, keep 0.5 nH in all. The supply decoupling carries its 8 ohm. The table compares the two ground arrangements on the present circuit, from signoff sim of the package testbench at tt on copies of commit 54f5dc7 with the drawn blocks extracted. The one-pin copy joins VSS_RF to VSS on the die and has a lumped Ls of 0.5 nH.

===================================  =========  ========  ========  ========  ========
VSS bondwire                         0.05 nH    0.1 nH    0.2 nH    0.3 nH    0.5 nH
===================================  =========  ========  ========  ========  ========
K, 5.2 GHz state, one pin            3.94       2.49      1.40      0.88      0.41
S11, 5.2 GHz band, one pin           -14.3 dB   -12.0 dB  -9.0 dB   -7.1 dB   -4.9 dB
K, 5.2 GHz state, VSS_RF             11.6       8.43      5.74      4.48      2.94
S11, 5.2 GHz band, VSS_RF            -19.5 dB   -19.6 dB  -19.5 dB  -19.1 dB  -18.2 dB
===================================  =========  ========  ========  ========  ========

A copy with the one-pin circuit's 0.8 nH of degeneration but the VSS_RF return, a lumped Ls of 0.5 nH with the 0.3 nH bondwire, gave an S11 of -12.1 dB and a K of 3.83 in the 5.2 GHz state at 0.3 nH on VSS, against -7.1 dB and 0.88 on one pin. The longer degeneration alone takes S11 from -19.1 to -12.1 dB, and the output current in the shared wire takes it on to -7.1 dB and K below 1.

The tank feed of the stress fix already holds the tanks away from VDD, so the supply resonance no longer shows in K on this circuit. Without the 8 ohm the VSS_RF copy gave 4.58 against 4.48 at 0.3 nH and the one-pin copy 0.85 against 0.88. The damping stays, because the package model has no resistance across its bondwires and the resonance still rings on VDD. What remains of the loop is the load current in the VSS bondwire. With the cascode bank's ground or the followers' ground taken to the board in a copy, K in the 5.2 GHz state at 0.5 nH rose from 2.94 to 8.54 and to 6.27. The package rows hold at every corner in the sign-off run, and the sweep of the VSS bondwire is recorded in the package sweep note.

Gain at 5.2 GHz with the VSS_RF bondwire
----------------------------------------

The lumped coil model gives Ls a Q of 10, while the prescribed bondwire is lossless. Moving 0.3 nH of the 0.5 nH from the coil to the bondwire took about 1 ohm out of the degeneration at 5.2 GHz, and S21 at 5.2 GHz rose by 0.7 dB at tt. In signoff sim of the model testbench at ss_cold with the drawn blocks extracted, iip3_5g2 fell from -14.73 dBm in the sign-off run of commit e93f2ef to -15.80 dBm, below the specification's -15 dBm. The damping resistor across the high band coil was shortened from 3.85 um to 3.2, 2.7 and 2.3 um in copies of the project, and signoff sim of the model and band testbenches with the drawn blocks extracted gave iip3_5g2 of -15.39, -14.95 and -14.50 dBm at ss_cold, and NF at 5.2 GHz of 3.41, 3.43 and 3.46 dB and S21 at 5.2 GHz of 14.92, 14.56 and 14.18 dB at ss_hot. The resistor is now 2.3 um long. In the sign-off run of commit 01793de iip3_5g2 was -14.52 dBm at ss_cold and NF at 5.2 GHz 3.46 dB at ss_hot, and S21 at 3.5 GHz was 15.10 dB at tt against 15.86 dB on commit e93f2ef.

The model and the VSS_RF bondwire
---------------------------------

The model bench measures the transconductor with M0's body at ground and the gate chain with the input switch bodies at ground, and it takes the degeneration as one impedance from DEG, the lumped coil with the bondwire. In the circuit both bodies sit at the die's end of the bondwire, where the source current sets a voltage, and the transistor runs see that coupling while the block runs do not. The model's S21 now lies 0.63 to 0.71 dB below the transistors over the four corners of the sign-off run of commit 01793de, against 0.07 dB at most before, within the row's 1 dB. At ss_cold and 5.2 GHz, in signoff sim of the model testbench with the drawn blocks extracted, copies of commit 54f5dc7 with M0's body or the input switch bodies taken to the board ground brought the transistors' S21 from 16.54 dB to 16.30 and 16.10 dB, against the model's 15.83 dB, so the switch bodies carry about two thirds of the difference. The IIP3 rows rest on the transistor two-tone of the same bench, which carries the bondwire and both bodies as the circuit does.

Run time of the planted model fault
-----------------------------------

The first run of .ci/run after the package work, on a clean clone of commit fe9c8b0, took 28.7 minutes on 8 cores and 148 CPU minutes, against 26.0 minutes for commit e93f2ef. Its spec check took 20.1 minutes, as the function testbench took 19.5 minutes at ss_cold, and its faults took 8.1 minutes after that. Five faults were caught within 1.6 minutes, and the low band damping fault took the rest, because signoff runs the corners of a command bench one after another and the model bench ran its four bands in turn, about 2 minutes a corner. The model bench now runs the bands of a corner side by side, one ngspice thread each. A corner at ss_cold then took 43 s in signoff sim on an otherwise idle machine, with the same figures as before, and the next run of .ci/run, on commit 4af588a, took 23.7 minutes and 144 CPU minutes with 3.0 minutes of faults.

Records of the make targets
---------------------------

The first run of make package-sweep stopped after its simulations with a ValueError, because /usr/bin/time writes a line of its own before the wall time when the command exits non-zero, and signoff sim exits with 1 when a swept point misses a row. The readers now take the last line that holds a number. The next runs of make package-sweep, make compression and make plots named a commit with -dirty or a later commit, because the targets read the commit after their simulations, while documents were being edited. Those runs were repeated on commit 4cf1b35, and each recording target now reads the commit before its runs.

Gain control
------------

The gain steps by steering the active band's cascode current inside lna_cascode_bank. Each band cascode is cut into four segments, and a lower step moves segments of the active band off its load while segments of the same width on the idle load take their place. The dump uses the idle bands' own cascode segments, so no device is added on CASC. The widths match only if every band cascode is a multiple of the same finger count, so the 3.5 GHz cascode went from 90 to 60 um, which also took 5.3 fF off CASC on the schematic (213.2 to 207.9 fF at ss_hot in signoff sim of the block testbench). S21 at 3.5 GHz fell by 0.4 dB at tt on the schematic.

Dumped current through the shared tank node
-------------------------------------------

The first gain_steps run put the steps far from their widths, 7.43, 16.44 and 29.89 dB at 1.9 GHz and 5.61, 10.62 and 15.17 dB at 3.5 GHz at tt, although the AC currents of the segments divided exactly in the ratio of their widths. Both tank coils then hung on one supply node held by 20 pF. The dumped current reaches that node through the idle coil, and the node's few ohms drive the active tank from its coil end, where its resonance multiplies them. Low bands dumped into a high tank that is inductive at their frequency, which added to the loss, and high bands into a low tank that is capacitive, which took from it. Each tank now has its own 50 ohm feed and 20 pF, and the same run gave 5.90, 11.48 and 17.23 dB at 1.9 GHz and 5.80, 11.26 and 16.85 dB at 3.5 GHz. Both runs were signoff sim of gain_steps on the schematic, the first on commit 2e0ce21 with the two tanks joined.

Gain steps short of the width ratio
-----------------------------------

With separate tank feeds every step still fell short, most at 5.2 GHz and ss_hot, where the 18 dB step gave 15.69 dB. The moved segments see the active tank, and a cascode's input impedance carries its load over its gm times ro. When they move to the idle load, whose impedance is low, CASC's impedance falls, and M0, whose output resistance is finite, gives more current. In an AC run at 1.9 GHz and tt the segments carried 11% more current in all at the 18 dB step than at full gain. The always-on first segment and the second segment are therefore trimmed below an eighth, the second to 0.93 of an eighth in every band together with its dumps, and the first to 0.92, 0.87 and 0.82 of an eighth in the low bands, at 3.5 GHz and at 5.2 GHz. On the schematic the steps then lay between 5.64 and 6.62 dB, 11.42 and 12.62 dB, and 17.33 and 18.71 dB over the four corners.

The drawn bank lowered the 5.2 GHz steps further, by 0.3 dB at 12 dB and 0.7 dB at 18 dB at tt against the schematic, and its 18 dB step read 16.84 dB at ss_hot. The first segment at 3.5 and 5.2 GHz was then trimmed again, to 0.84 and 0.76 of an eighth, from signoff sim of gain_steps at the four corners with the drawn blocks extracted.

Segment and dump overlap
------------------------

Each segment's gate was first lifted by a diode from an active-high line and let down by a resistor, as the band gates had been. An off gate rests near 0.55 V, where the diode gives little, so a gate rose and fell with the same 11 ns time constant. On a gain step the incoming and outgoing segments then passed through half-on together, and CASC dipped by 72 mV for about 10 ns at tt in the 1.9 GHz state (signoff sim of gain_switching on the schematic of commit f2a634b with that testbench added). Each gate is now pulled up by a PMOS from an active-low line in about 1 ns and falls through its divider in about 22 ns, so the incoming segment is on before the outgoing one lets go, and CASC rises instead, by up to 38 mV. The first segment of each band has its own line too, so every on gate sits at the same level, 15 mV below VDD. In a first trial with PMOS devices an eighth as wide and the first segment still on its diode, the 18 dB step at 1.9 GHz and tt read 16.44 dB against 18.26 dB with every segment on a PMOS, because the narrow PMOS held its gates below the first segment's, which sat at VDD. The dividers are rhigh at twice the former resistance, which holds the power row, and the segment lines end in inverters instead of buffers.

Gain switching testbench
------------------------

The first runs of the gain_switching testbench stopped at 140 ns, the first falling GAIN edge, with too small a time step in a resistor of the bias or the detector. Edges moved off whole nanoseconds still stopped the run at the falling edges with trapezoidal integration, at 140.25 and 220.25 ns. The deck integrates with gear, as the stress testbench does, and finishes at every corner. At the 16 ps bound gear damps the tanks, and the 5.2 GHz output read 2.1 dB below the AC figure at full gain, so the record gives the settling and CASC and no attenuation.

Segment lines and the function testbench
----------------------------------------

The segment gates can be formed in the sequencer, one line a segment, or in lna_cascode_bank with a pull-down per segment from the band enables and the gain lines. A pull-down per segment needs two series transistors for each band that can use the segment, two for its load band and two for its dump band, and fights the gate's pull-up while it is on, so it was not drawn. The sequencer forms the lines, and each ends in one kit inverter.

On the schematic a 100 ns slice of the function testbench at ss_cold, cut from the deck that signoff wrote and run by ngspice with one thread, took 6.48 s on commit 84e0003 and 8.61 s with the segmented bank, its PMOS pull-ups and the inverters, where every cascode segment is one more nonquasistatic device. With the drawn blocks extracted, where the fingers were already apart, the same slice took 98.8 to 111.0 s on commit 84e0003 and 129.0 s on commit 9f24345, run side by side with other simulations on the machine, and 129.2 s with the sixteen inverters replaced by resistors for the trial, so the inverters cost nothing that shows. The slices were run while other simulations shared the machine, and the whole function testbench times are those of the clean-clone runs in the README.

Power testbench
---------------

The power testbench stepped BAND every 200 ns in a transient of 800 ns. Through sixteen band and gain states the same transient would have taken four times as long at every mismatch sample, so it now reads the supply current at the operating point of each state, with the logic pins set by alter. The deck prints the power of every state, and worst_mw is the largest of the sixteen.

gain_steps memory and time
--------------------------

Two of four corners of the first extracted gain_steps run side by side were stopped by the out-of-memory killer at 6 and 8.5 GB, because every analysis of the sixteen states kept every node of the extracted core. Each state's plots are now destroyed once its figures are printed, and a corner peaks at 0.74 GB. The run then took 127 s at tt with the stability sweep at 50 points a decade, of which the sweeps took 6 s and the noise 24 s. Every analysis found its operating point again, and each time the direct attempt failed and fell back on gmin stepping, so the deck sets noopiter, which starts with gmin stepping. The same deck then took 70 s and read the same attenuation and noise figure at 5.2 GHz.

Drawing the segmented bank
--------------------------

The first DRC run of the segmented bank found 48 SalBlock spacing faults (Sal.b), where neighbouring folded resistors stood 0.40 um apart against 0.42 um, and vias off the 5 nm grid on the first segments' fingers of 6.75 and 6.4 um, whose centring the via helper had rounded to 1 nm. Each network's two resistors now stand 0.5 um apart, and the helper snaps to 5 nm, which leaves lna_gm and lna_buffer as they were. The kit's rppd PCell stops with a NameError for more than two stripes at a stripe spacing between about 0.4 and 0.67 um, so the folded resistors use 0.7 um.

With the PMOS pull-ups, DRC found two nBuLay spacing faults (NBL.b) where the kit's ntap1 of two bands met, and LVS found VDD shorted to VSS three times. The kit's pmos PCell draws some Metal1 strips and gates twice, and the row helper took a drain strip for a source, Magic read the ntap1's nBuLay as a deep n-well, and the tank switch ties rising to the substrate bus crossed the new supply tap. The row helper now ignores the repeated shapes, the well tap is drawn in Activ, Cont and Metal1 by hand, and the supply's lower metals stop at the network columns.

