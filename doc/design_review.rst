Design review
=============

The plan was reviewed before design work for faults that could be shown by a worked case, and again after the first cut (R11 to R16). Row M1 was found by the model bench and not by a review. The change of the test sequencer to a two-bit counter was reviewed by one reviewer who read only the specification and the changed plan (S2 to S10). The change that rests the off cascode and follower gates out of accumulation was reviewed in the same way (A1 to A3). The first release was read again as netlists and run outside the project's testbenches (R17 to R25), the plan of the second release was reviewed by one reviewer (G1 to G5), and its package section by another (P1 to P5). This table keeps each finding, the fix that the design carries, and the run that covers it. A run listed as not made yet has not been made.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the 5.2 GHz state, three closed switches in series load RFIN with 0.65 to 0.8 pF of junction capacitance, and S11 cannot reach -10 dB.
     - high
     - Each switch runs from RFIN to one tap, and at most one is on. Each is 160 um wide, about 4 ohm on.
     - band_5g2 prints s11_db, the switch gate levels and rfin_switch_ff (the switches' capacitance at RFIN in that state). In the sign-off run of commit af101b4 on the extracted core, rfin_switch_ff was 187 fF at tt and at most 211 fF, and s11_db was -14.6 dB at tt and at worst -12.7 dB. The switch-width sweep is recorded in the switch sweep note.
   * - R2
     - At ss_hot with the MIM corner, a design with 14 dB at tt falls to 8.7 to 10.2 dB.
     - high
     - S21 of 15.5 dB or more at tt, and 11 dB at ss_hot on the schematic.
     - The rows s21_1g9 to s21_5g2 at every corner. In the sign-off run of commit af101b4 on the extracted core S21 was at least 19.1 dB at ss_hot in every band. On the schematic at tt, in make schematic-table of the same commit, it was at least 18.0 dB. The schematic was not run at ss_hot on this design. The crossings are recorded in the crossings note.
   * - R3
     - At 5.2 GHz the capacitance on CASC near 1 pF passes only 0.84 of the signal and the cascode's noise pushes NF near 5.3 dB.
     - high
     - Small low-band cascodes keep CASC light, and M0 carries 5 mA, which lowers the noise of M0 and of the on cascode. A 1 nH coil between M0 and CASC was tried and not kept.
     - band_5g2 prints nf_db and every device's noise contribution. In the sign-off run of commit af101b4 on the extracted core nf_5g2 was 2.67 dB at tt and 3.26 dB at ss_hot. On the schematic it was 3.54 dB at tt in make schematic-table of the same commit, and 4.22 dB at ss_hot in a signoff sim run made before the 20 kohm recharge of the tank switches.
   * - R4
     - At ss_hot, F-1 grows with temperature and with the loss of gm, so tt figures of 4.0, 3.5 and 3.0 dB miss.
     - medium
     - NF targets of 2.6, 2.8, 3.2 and 3.6 dB at tt, Cin of 5.4 pF, and the one-switch chain of R1.
     - The rows nf_1g9 to nf_5g2 at every corner, all met in the sign-off run on the extracted core and on the schematic.
   * - R5
     - With S21 near 10 dB, OUT_INT carries 32 mV and a MOS diode gives 2.9 to 5.7 mV at ss_hot.
     - medium
     - The kit's schottky_nbl1 as the rectifier, driven from OUT_INT through a preamplifier that is biased in test mode only.
     - The rows det_rise (function.rise_min_mv) and det_rise_mismatch (detector.rise_mv). In the sign-off run of commit af101b4 on the extracted core the least rise was 82.0 mV at ss_hot, and 117.0 mV over the four mismatch samples.
   * - R6
     - A STEP from 2.4 to 3.5 GHz at ss_cold takes about 220 ns to settle to 0.5 mV, and equal cascode gate time constants cross at VDD/2 and collapse CASC.
     - medium
     - Filter and test pin time constants near 10 ns, switched biases within 15 ns, cascode gates that rise through a diode and fall through 2.6 kohm, and follower biases that switch make-before-break.
     - The row det_settle (function.settle_max_ns) at every corner. The function log prints the settling of every dwell. In the sign-off run of commit af101b4 on the extracted core the worst dwell settled in 133.3 ns at tt and 117.1 ns at ff_cold, both after the STEP to 3.5 GHz, and in 135.8 ns at ss_hot and 140.2 ns at ss_cold, both after the wrap to 1.9 GHz, so the row is met.
   * - R7
     - A registered decoder leaves the band testbenches, which have no clock edge, at the reset state.
     - medium
     - BAND is decoded combinationally in normal mode. Test mode first used a one-hot ring of four flip-flops reset to 1.9 GHz, and now uses a two-bit Johnson counter reset to 1.9 GHz, which changes one flip-flop a STEP.
     - Every band testbench prints its enable levels from the operating point. The sequencer testbench compares every output with a reference model for each BAND code in normal mode, and after reset and each STEP in test mode, on the RTL and on the gate netlist in Icarus. In signoff sim signoff/aster_bank.toml sequencer --corner tt on commit be8c0f6 it found no failure at 105 points on either.
   * - R8
     - At 100 MHz spacing the IM3 products sit 150 MHz off centre on the tank skirt, so the two-tone bench reads 1.6 to 1.8 dB high.
     - medium
     - The model bench runs the 100 MHz transistor two-tone at every corner and moves each product back to the top of the tank by the loaded tank's impedance at its own frequency. At -30 dBm the products come from LOAD's swing and from the follower, more than from M0's gate, so the model refers them to LOAD's swing and separates the follower's own cubic.
     - The rows iip3_1g9 to iip3_5g2 and model_s21 at every corner, and ``make model-two-tone``. In the sign-off run of commit 9f8f44d the model's S21 lay within 0.049 dB of the transistors' at all four corners, and IIP3 was at least -13.92 dBm (5.2 GHz, ss_cold), so the rows are met. At 1.9 and 2.4 GHz the 100 MHz bench read 0.26 to 0.45 dB above a 1 MHz transistor two-tone at tt and ss_hot on the same commit, and the model lay within 0.16 dB of the 1 MHz two-tone, as recorded in the note on the 1 MHz two-tone.
   * - R9
     - The function run with a registered decoder and a late wrap does not fit the CPU budget.
     - medium
     - A function run that includes the wrap, with its length set from a timed 100 ns slice. The sequencer now has two flip-flops.
     - A 100 ns slice of the function testbench took 52 s at tt and 121 s at ss_cold in signoff sim on the schematic, with other runs sharing the machine, and the whole run at tt took 21 minutes, so the bench first had minutes = 60. In the sign-off run of commit af101b4 on the extracted core the function runs took 32 minutes at tt and up to 79 minutes at ff_cold, so the bench now has minutes = 120. The same commit took 139 minutes with .ci/run limited to 2 cores, so the budget is not met.
   * - R10
     - The replica that sets VB_GM sits at VDS = VGS while M0 sits lower, so the mirror ratio moves over corners.
     - medium
     - The replica sees M0's VDS through a replica cascode with its gate at VDD.
     - Every band testbench prints m0_drain_ma, which stayed between 4.96 and 5.41 mA over the four corners and the band states in the sign-off run on the extracted core. The power row runs at tt.
   * - S1
     - With 360 ns dwells shared by tone on and off, the level after a STEP is watched for only 180 ns and judged against its own final value, so a detector that settles in 300 ns passes the 200 ns row.
     - medium
     - Each band's tone is applied at its STEP edge and held 410 ns. The final level is the mean of the last 50 ns of that window, and a level that leaves the 0.5 mV band inside those 50 ns is reported as unsettled for the whole window.
     - The function testbench, and a pytest case with a 100 ns time constant that must read above 200 ns.
   * - R11
     - At 5.2 GHz the on cascode and M0 each added about 0.8 to the noise factor, and NF missed at ss_hot at 5.2 and 3.5 GHz on the schematic.
     - high
     - M0 at 5 mA in seven cells of six 10 um fingers, set by a 1/84 replica, with Ls of 0.5 nH and the gate coils retuned. The schematic keeps at least 0.3 dB of margin at ss_hot.
     - nf_3g5 and nf_5g2 at every corner. On the schematic, with signoff sim of each band testbench at the four corners, nf_5g2 was 3.54 dB at tt and 4.22 dB at ss_hot and nf_3g5 3.50 dB at ss_hot. In the sign-off run of commit af101b4 on the extracted core they were 3.26 and 2.77 dB at ss_hot.
   * - R12
     - The function run at the cold corners set the whole sign-off time, and with extraction it would pass the CI limit on 2 cores.
     - high
     - A larger maximum time step was tried and not taken, because every bound above 16 ps moved the detector level by 2.7 mV or more. The run was shortened by KLU, by fewer extracted fingers and by a smaller sequencer. The detector testbench steps to 5.2 GHz with STEPs 40 ns apart and ends at 581 ns instead of 900 ns. The off cascode and follower gates rest out of accumulation, where the nonquasistatic model had halved the time step at the cold corners, the function testbench has no tone window after reset, and the detector, power and bias_loop testbenches use KLU.
     - Run times of the whole sign-off are in the README. In the sign-off run of commit af101b4 the function testbench on the extracted core took 26 minutes at ss_hot, 32 at tt, 73 at ss_cold and 79 at ff_cold, and the whole of CI took 80 minutes on 8 cores and 139 minutes limited to 2 cores. The 10 minute target and the CI budget are not met and stay listed in signoff/pending. A looser charge tolerance, gear integration, a tighter truncation tolerance and a profile of a 100 ns slice, made after that run, are recorded in the design notes. None was taken. The shortened detector testbench read the first mismatch sample within 0.06 mV of the 900 ns deck with 22% fewer time points. The sign-off run of commit 9f8f44d, with the model, sequencer and flow testbenches added, took 73 minutes on 8 cores, and its function runs took 30 minutes at tt and 71 minutes at ss_cold. The sign-off run of commit a44f2bf took 23.9 minutes on 8 cores with testbench runs of 130 minutes in all, within the CI budget, and its function runs took 19.9 minutes at tt and 22.1 minutes at ss_cold, so the 10 minute target is still not met. Limited to 2 cores, the same commit took 62.3 minutes against CI's limit of 120 minutes.
   * - R13
     - Extracted RF transistors are simulated finger by finger, which multiplies every transient.
     - high
     - The tank switches are drawn in 30 um fingers and the sinks in 24 um fingers, which cut the extracted core from 296 to 138 transistors. M0, the cascodes and the followers keep their fingers for the noise figure and the tank loading.
     - A 100 ns slice of the function testbench, recorded in the design notes. It took 205 s at ss_cold with the first layout and 113.6 s after the tank switches were redrawn.
   * - R14
     - The replica loop of lna_bias is a feedback amplifier whose stability nothing showed.
     - medium
     - The bias_loop testbench breaks the loop at VB_GM and measures its gain with a double injection, and a supply ramp shows M0's current arriving.
     - bias_loop_pm at every corner. In the sign-off run of commit af101b4 on the extracted core the phase margin was 83.8 to 87.8 degrees and the unity gain 9.7 to 14.5 MHz, and M0 came within 1% of 5.0 mA 12 to 24 ns after the ramp ended. At the six crossings the phase margin was 79.2 to 88.5 degrees.
   * - R15
     - det_settle missed by a few ns at ss_hot and ss_cold on the schematic, and extraction slows every node.
     - medium
     - A 1.5 pF cascode gate bypass, band enables driven by strong kit buffers, and a 20 kohm recharge of each open tank switch's drain.
     - det_settle at every corner. On the schematic, before the 20 kohm change, the function testbench settled in 142.5 ns at tt, 164.4 ns at ss_hot, 163.9 ns at ss_cold and 122.1 ns at ff_cold. On the extracted core the first sign-off run gave 170.5 ns at tt and 202.6 ns at ss_hot. With 20 kohm the sign-off run of commit af101b4 gave 133.3 ns at tt, 135.8 ns at ss_hot, 140.2 ns at ss_cold and 117.1 ns at ff_cold.
   * - R16
     - LOAD_HI had no fixed capacitor, so its 5.2 GHz tuning rested on parasitics that extraction changes.
     - medium
     - A fixed 7 by 7 um cap_cmim on LOAD_HI, and the gate coils and Ls retuned on the extracted core.
     - s21_3g5 and s21_5g2 at every corner on the extracted core. In the sign-off run of commit af101b4 they were at least 19.1 dB.
   * - S2
     - The plan for the two-bit counter gave no map of counter states to bands, and a binary decode after the multiplexer would order the bands 1.9, 2.4, 5.2, 3.5 GHz.
     - high
     - The map is fixed (00, 01, 11, 10 for 1.9, 2.4, 3.5, 5.2 GHz) and each enable is decoded from the counter bits before the multiplexer.
     - The function testbench checks each band's gain in order. The sequencer testbench steps ten times from reset, through 1.9, 2.4, 3.5 and 5.2 GHz and twice through the wrap, on the RTL and the gate netlist, and found no failure in signoff sim signoff/aster_bank.toml sequencer --corner tt on commit be8c0f6. On a copy with the planted fault of a counter that steps the bands in reverse, the same command gave 232 failures.
   * - S3
     - A Gray to binary step in the mapped netlist would show a third band for a gate delay.
     - medium
     - The mapped netlist was read for XOR and XNOR cells and found to have none, and each bit reaches each enable by one path.
     - The reading of the mapped netlist, made when the counter was written. A check of each idle enable's peak in the function testbench is not built yet.
   * - S4
     - One small cell drives each shared enable net, so the enables edge slowly at ss_cold.
     - medium
     - A sg13g2_buf_16 drives each band enable, and each tank switch gate is fed through 10 kohm so the stiff driver does not load the tank.
     - A copy of the function testbench cut to 700 ns at ss_cold on the schematic gave edges under 1 ns. The flow testbench loads each band enable with 2 pF and each other enable with 0.2 pF and limits every transition to 1 ns. In its run on commit ccddff4 the flow drove each band enable with a sg13g2_buf_16, its final report counted no slew, capacitance or fanout violation at the slow and fast Liberty corners, and the slowest edge was 0.94 ns, on EN_3G5 at the slow corner.
   * - S5
     - STEP clocks the counter while TEST is low, so test mode entered without a reset starts in an undefined band.
     - low
     - Test mode is entered with RST_N asserted, which the RTL and the README state.
     - The sequencer testbench steps the counter with TEST low and checks that test mode entered without a reset shows the band it has counted to, and that test mode entered with RST_N asserted starts at 1.9 GHz. It found no failure in signoff sim signoff/aster_bank.toml sequencer --corner tt on commit be8c0f6.
   * - S6
     - A flip-flop can settle at its midpoint in a DC operating point.
     - low
     - Every band and power testbench holds RST_N low through the operating point.
     - Each band testbench prints the enable levels from the operating point.
   * - S7
     - The sequencer bench and reset test had no listed cases.
     - medium
     - The sequencer testbench covers every BAND code, reset and at least eight STEPs, a reset in a sequence, TEST both ways, and STEP with TEST low, and the reset test fails on any unknown output.
     - The sequencer testbench covers every BAND code in normal mode, test mode entry and exit, reset, ten STEPs with two wraps, BAND changes in test mode, STEPs with RST_N low, a reset in the middle of a sequence, TEST toggled between STEPs and STEPs with TEST low. The reset test holds RST_N low with the other inputs unknown, then checks every output after reset and after three STEPs. Both run on the RTL and on the gate netlist, and signoff sim signoff/aster_bank.toml sequencer --corner tt on commit be8c0f6 gave 0 failures and 0 unknown outputs.
   * - S8
     - The plan's sentence on shared nets could be read as one net of four ports.
     - low
     - The top cell shows the nets: EN_2G4 with the LG_D switch, EN_3G5 with C_HI and the LG_C switch, EN_5G2 with the LG_B switch, and EN_1G9 with C_LO.
     - band_2g4 and band_5g2 print the enable levels, and their S11 rows would catch a wrong tie.
   * - S9
     - The run-time reason for the counter was not backed by a figure.
     - low
     - The slice times are recorded in the design notes.
     - A 100 ns slice of the function testbench at tt took 30.4 s of analysis before and 22.2 s after, on the schematic.
   * - S10
     - In normal mode a BAND change that moves both pins can show a third code for the skew between them.
     - low
     - No logic change. Such a glitch lasts for the skew of the two pins, far shorter than the cascode gates' time constants near 7 ns.
     - None.
   * - M1
     - With S21 near 24 dB in the low band, a -30 dBm tone drives each follower near its 5 mA sink current, and the model bench on commit a3ec744 gave IIP3 of -18.79 dBm at 2.4 GHz and tt, against -15 dBm.
     - high
     - Each tank has an rppd in parallel with its coil, which lowers S21 to about 19 dB at tt and carries no DC.
     - iip3_1g9 to iip3_5g2 at every corner. In the sign-off run of commit 9f8f44d IIP3 was at least -13.92 dBm and S21 at least 17.45 dB. The band testbenches and bias_loop were run again at the six crossings on the same commit, and every testbench of the crossings, the detector's too, on commit a44f2bf.
   * - A1
     - The off gates rest at a fixed fraction of VDD while CASC and OUT_INT rise by about 0.2 V from ss_cold at 1.14 V to ff_cold at 1.26 V, in the review's own simulation of assumed device sizes, so at ff_cold an off transistor would again sit about 0.45 V below its source. The time step had been measured at ss_cold only.
     - medium
     - No change. A 100 ns slice of the function testbench at ff_cold took 9,592 time points and 81.7 s before and 6,281 points and 48.5 s with the off gates held up, so the slow steps are gone at ff_cold as well, and a replica of CASC for the rest level is not needed.
     - The slice at ff_cold in the design notes, and the function run at ff_cold, which took 21.2 minutes in the sign-off run of commit a44f2bf against 63.1 minutes in that of commit c0bcd55. In the band testbenches of the same run CASC sits at 0.30 to 0.38 V at ss_cold and 0.51 to 0.59 V at ff_cold, and OUT_INT at 0.29 and 0.47 V, so an off cascode's gate is at most 0.38 V below its source.
   * - A2
     - The plan gave the added supply power as about 0.25 mW, where three 13 kohm pull-ups and the follower's 84 kohm string draw about 0.29 mW.
     - low
     - The design notes give about 0.3 mW.
     - The power row. In the sign-off run of commit a44f2bf the power testbench read 13.67 mW at tt against 13.38 mW in that of commit c0bcd55.
   * - A3
     - A 13 kohm pull-up to VDD would lift a cascode gate fed from a 0.9 V switched bias, the plan's fallback for cascode headroom.
     - low
     - No change. The cascode gates are fed from the band enables at VDD, and the fallback is not used.
     - None.
   * - R17
     - At ff_cold in the 2.4 GHz state, a -20 dBm tone drove the open C_LO switch's drain to 1.68 V, above the PDK's 1.5 V, because it rested at VDD.
     - high
     - The open switch drains rest at VSS and the off cascode gates near 0.55 V. The loads then still swung to 2.33 V under -10 dBm, so the tanks are fed from VDD through about 50 ohm with 20 pF to VSS, which rests them about 0.2 V lower.
     - The stress row at every corner. In the sign-off run of commit e93f2ef the largest peak was 1.32 V at ff_cold. signoff sim of stress at the four corners on commit 16a01b0 held the row up to -6 dBm. The drain-bulk peaks, up to 1.94 V, have no row and are listed in signoff/pending. The detector's settling, which the open drain's recharge affects, was 144.3 ns at worst in the same sign-off run.
   * - R18
     - S22 was -5.3 to -8.8 dB at tt, because the followers' output resistance was 18.6 to 25 ohm.
     - medium
     - 25 ohm in series before Cout, and sinks whose gates follow the follower current through a 24 ohm drain resistor.
     - The s22 rows at every corner. In the sign-off run of commit e93f2ef S22 was at worst -12.2 dB (1.9 GHz, ff_cold).
   * - R19
     - The output compressed by 1.9 dB at -20 dBm in at 1.9 GHz, and the 1 MHz two-tone at -30 dBm a tone was 1.5 to 1.7 dB compressed.
     - medium
     - The sinks take up the load current that the follower gives up, so the follower no longer cuts off.
     - ``make compression`` on commit e40724a gave an input P1dB of -18.5 dBm at 1.9 GHz and -22.9 dBm at 5.2 GHz at tt, where the high band cascode now limits, so -20 dBm is met at 1.9 and 2.4 GHz at tt only and stays listed in signoff/pending. ``make model-two-tone`` on commit 16a01b0 showed IM3 rising by 3.06 and 3.08 dB a dB from -40 to -30 dBm a tone, and IIP3 at -40 dBm within 0.40 dB of the figure at -30 dBm, so the model bench keeps its level.
   * - R20
     - M0's current spread over 4.49 to 5.43 mA over the six bias mismatch samples from a one-finger replica.
     - medium
     - IREF sinks into a long-channel diode, and a replica of four repeated fingers is fed from a pmos mirror.
     - The power_mismatch row. In the sign-off run of commit e93f2ef the six samples read 13.02 to 13.60 mW, and M0 4.20 to 4.54 mA in the 1.9 GHz state, 2.8% a sigma against the 2% aimed for, which signoff/pending lists.
   * - R21
     - With C_LO never closed, the 1.9 GHz state ran on the 2.4 GHz tank and passed every row.
     - medium
     - Selectivity rows in each band testbench, and a planted fault that feeds the C_LO switch gate from the 2.4 GHz enable.
     - The selectivity rows at every corner, at least 5.57 dB in the sign-off run of commit e93f2ef, and the fault, which selectivity_1g9 caught in the same run.
   * - R22
     - The fault meant to move a model figure was caught by a band row.
     - low
     - A planted low band damping resistor drawn ten times too long, which raises the gain by 4 to 5 dB and passes the S21 rows.
     - The fault, which iip3_2g4 caught in the sign-off run of commit e93f2ef.
   * - R23
     - The detector's filter comment, the README's enable timing and the datasheet's reset behaviour disagreed with the netlists, and the datasheet gave no IREF pin voltage.
     - low
     - The texts are corrected, the datasheet states the enable pulse after a reset from 3.5 GHz, and the power testbench prints the IREF pin voltage. The allowed ground inductance belongs to the package work.
     - Reading, and the IREF pin at 0.352 to 0.432 V over the four corners in signoff sim of power on commit f122b56.
   * - R24
     - signoff's table prints every row as met on the schematic, because the input switches, the bias block, the detector and the sequencer's cells have no layout.
     - low
     - None yet. The remaining blocks are to be drawn in a later step.
     - Not made.
   * - G1
     - With M0's groups steered by series switches, the lowest step leaves the band cascode an eighth of its current, CASC rises 0.2 to 0.3 V, and the 18 dB step at 1.9 GHz and ss_cold computes to 16.3 to 17.2 dB.
     - high
     - The steering is inside the cascode bank. Each band cascode is cut into four segments, and a lower step moves segments onto the idle load through the idle bands' segments of the same width, so no operating point moves with the code. Two design failures met on the way, the shared tank node and M0's output resistance, are in the design notes.
     - The attenuation rows of gain_steps at every corner, which lay between 5.83 and 6.71 dB, 11.54 and 12.55 dB and 17.51 and 18.59 dB over the four bands and corners of the sign-off run of commit 4c88a1c. The planted fault that swaps the gate lines of two 1.9 GHz segments is caught by attenuation_1g9_6db.
   * - G2
     - Series switches under CASC take 67 to 133 um and add 70 to 141 fF on CASC, 28 to 56% of its budget, against nf_5g2 at ss_hot.
     - high
     - As G1, with no device added on CASC. The 3.5 GHz cascode is 60 um instead of 90 um, so that the segments of every band match.
     - The casc row of lna_cascode_bank and nf_5g2 at every corner, 236.4 fF at ss_hot and 3.58 dB at ss_hot in the sign-off run of commit 4c88a1c, against 247.3 fF and 3.46 dB before gain control.
   * - G3
     - Dumped drains resting 0.1 to 0.2 V above the steered level would add 0.7 to 1.0 mW at the lowest step, and no row ran that state.
     - medium
     - The dump segments have the same density and gate level as the segments they replace, and the power testbench reads every band and gain state.
     - The power row over every band and gain code, 13.00 to 13.39 mW over the sixteen states at tt and 13.23 to 13.68 mW over the six bias mismatch samples in the sign-off run of commit 4c88a1c.
   * - G4
     - More devices and logic in every time point would push the function run past CI's 30 minutes.
     - medium
     - The sequencer's logic runs event-driven in the function testbench. Larger step bounds were tried and not taken.
     - The run times in the design notes and the README. In the sign-off run of commit e93f2ef the function testbench took 13.2 to 17.8 minutes a corner against the 10 minutes planned, which signoff/pending lists, and CI took 26.0 minutes. With gain control, in the run of .ci/run on a clean clone of commit e0dba62, it took 16.7 to 21.7 minutes a corner and CI took 29.3 minutes and 188 CPU minutes. The segment lines come from the sequencer, each through one inverter, as the design notes record.
   * - G5
     - A GAIN change from 1 to 2 in binary passes through code 0 (+12 dB) or code 3 (-6 dB) for the pin skew.
     - low
     - GAIN is Gray coded, and each step moves one segment of the active band. Each segment's gate is pulled up by a PMOS in about 1 ns and falls in about 22 ns, so the incoming segment is on before the outgoing one lets go.
     - The sequencer testbench's cases of every single GAIN step in every band, 0 failures in the sign-off run of commit 4c88a1c, and the planted fault that decodes GAIN in binary is caught by them. `make gain-switching` on commit 9f24345 read every step settled within 18.2 ns, with the period mean of CASC between 13 mV below and 48 mV above its rest level.
   * - R25
     - With 1 nH on VDD and a ground inductance of 0.05 to 0.3 nH on the one VSS pin, K fell from 2.28 to -1.02 in the 1.9 GHz state, with its dip at 1.0 GHz, and from 1.71 to -0.69 in the 5.2 GHz state, with its dip at 5.5 to 5.8 GHz. S11 at 5.2 GHz rose to -4.7 dB.
     - high
     - A package model in the datasheet and a package testbench with K, S21 and S11 rows in every band state. The return pin VSS_RF of P1, and 8 ohm in series with the 20 pF of supply decoupling. The design notes trace the 1.0 GHz dip to the supply resonance and the other to the shared ground wire.
     - The package rows at every corner. In the sign-off run of commit 01793de the least K was 3.88 (5.2 GHz, ff_cold), S21 at least 13.95 dB (3.5 GHz, ss_hot) and S11 at worst -15.99 dB (1.9 GHz, ff_cold). The fault that returns Ls to VSS, which the band rows pass, failed package_s11_5g2 in the same run.
   * - P1
     - With one VSS pin the load current and the tank switch returns flow in the wire that is in series with Ls, so no decoupling brings K above 1.2 in the 5.2 GHz state beyond 0.09 nH.
     - high
     - VSS_RF carries Ls, M0's substrate ties, the input switch bodies and the input wiring capacitance. VSS keeps the cascode bank, the tanks, the followers, the bias, the detector and the sequencer.
     - The package rows at every corner, and make package-sweep, which held every row up to 1 nH on VSS at tt and up to 0.8 nH at ss_cold on commit 4cf1b35. On copies of commit 54f5dc7 at tt and 0.3 nH, K in the 5.2 GHz state was 4.48 with VSS_RF and 0.88 with VSS_RF joined to VSS.
   * - P2
     - The extra source inductance explains only part of the measured S11, and a shorter Ls to cure it fails s11_5g2 in the band testbench.
     - medium
     - The degeneration stays 0.5 nH in both testbenches, and the design notes name the coupling through the shared wire as the cause.
     - s11_5g2 and package_s11_5g2 at every corner, at worst -18.41 and -17.97 dB (ss_cold) in the sign-off run of commit 01793de. On copies of commit 54f5dc7 at tt and 0.3 nH on VSS, 0.8 nH of degeneration with the VSS_RF return gave -12.1 dB, and the one pin gave -7.1 dB.
   * - P3
     - A return wire counts as part of Ls only with its own pin and a length within Ls. A 1 nH wire gives S11 of -9.2 dB at the fast corner.
     - medium
     - The datasheet prescribes 0.3 nH on VSS_RF, the lumped Ls is 0.2 nH, and every testbench that runs the top cell carries the bondwire.
     - The s11 rows in the band testbenches and the package rows at every corner.
   * - P4
     - The package S21 at 1.9 GHz had less than 1 dB of corner margin, and undamping the tanks for the output match would make the MIM corners cost more.
     - medium
     - The tanks keep their damping. The output match comes from the series resistor and the sinks that follow the follower current.
     - package_s21_1g9 to package_s21_5g2, at 1.9 GHz 14.17 dB at ss_hot and 15.19 dB at ff_cold in the sign-off run of commit 01793de, and at least 13.95 dB in any state.
   * - P5
     - The first measurement had 1 kohm across the VDD bondwire, which a bare package model does not have.
     - low
     - The package model is bare inductors, and the supply decoupling carries 8 ohm of rsil in series.
     - The package K rows at every corner. On a copy of commit 51f538d the damping alone raised K in the 1.9 GHz state at 0.3 nH from -1.09 to 1.49.
