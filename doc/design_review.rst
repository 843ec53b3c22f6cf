Design review
=============

The plan was reviewed before design work for faults that could be shown by a worked case. This table keeps each finding, the fix that the design carries, and the run that covers it. A run listed as not made yet has not been made.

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
     - band_5g2 prints s11_db, the switch gate levels and rfin_switch_ff (the switches' capacitance at RFIN in that state). In the sign-off run on the extracted core, rfin_switch_ff was 187 fF at tt and at most 211 fF, and s11_db was -14.0 dB at tt and at worst -12.3 dB. The switch-width sweep is recorded in the switch sweep note.
   * - R2
     - At ss_hot with the MIM corner, a design with 14 dB at tt falls to 8.7 to 10.2 dB.
     - high
     - S21 of 15.5 dB or more at tt, and 11 dB at ss_hot on the schematic.
     - The rows s21_1g9 to s21_5g2 at every corner. In the sign-off run on the extracted core S21 was at least 19.0 dB at ss_hot in every band, and on the schematic at least 16.7 dB. The crossings are recorded in the crossings note.
   * - R3
     - At 5.2 GHz the capacitance on CASC near 1 pF passes only 0.84 of the signal and the cascode's noise pushes NF near 5.3 dB.
     - high
     - Small low-band cascodes keep CASC light, and M0 carries 5 mA, which lowers the noise of M0 and of the on cascode. A 1 nH coil between M0 and CASC was tried and not kept.
     - band_5g2 prints nf_db and every device's noise contribution. In the sign-off run on the extracted core nf_5g2 was 2.68 dB at tt and 3.27 dB at ss_hot. On the schematic it was 3.54 and 4.22 dB.
   * - R4
     - At ss_hot, F-1 grows with temperature and with the loss of gm, so tt figures of 4.0, 3.5 and 3.0 dB miss.
     - medium
     - NF targets of 2.6, 2.8, 3.2 and 3.6 dB at tt, Cin of 5.4 pF, and the one-switch chain of R1.
     - The rows nf_1g9 to nf_5g2 at every corner, all met in the sign-off run on the extracted core and on the schematic.
   * - R5
     - With S21 near 10 dB, OUT_INT carries 32 mV and a MOS diode gives 2.9 to 5.7 mV at ss_hot.
     - medium
     - The kit's schottky_nbl1 as the rectifier, driven from OUT_INT through a preamplifier that is biased in test mode only.
     - The rows det_rise (function.rise_min_mv) and det_rise_mismatch (detector.rise_mv). In the make check run the least rise was 28.6 mV at ss_hot, and 41.7 mV over the four mismatch samples.
   * - R6
     - A STEP from 2.4 to 3.5 GHz at ss_cold takes about 220 ns to settle to 0.5 mV, and equal cascode gate time constants cross at VDD/2 and collapse CASC.
     - medium
     - Filter and test pin time constants near 10 ns, switched biases within 15 ns, cascode gates that rise through a diode and fall through 2.6 kohm, and follower biases that switch make-before-break.
     - The row det_settle (function.settle_max_ns) at every corner. The function log prints the settling of every dwell. In the make check run the worst dwell took 174.5 ns at tt, 201.6 ns at ss_hot and 204.3 ns at ss_cold, both after the STEP to 3.5 GHz, so the row is open.
   * - R7
     - A registered decoder leaves the band testbenches, which have no clock edge, at the reset state.
     - medium
     - BAND is decoded combinationally in normal mode. Test mode first used a one-hot ring of four flip-flops reset to 1.9 GHz, and now uses a two-bit Johnson counter reset to 1.9 GHz, which changes one flip-flop a STEP.
     - Every band testbench prints its enable levels from the operating point. The sequencer's own bench is not built yet.
   * - R8
     - At 100 MHz spacing the IM3 products sit 150 MHz off centre on the tank skirt, so the two-tone bench reads 1.6 to 1.8 dB high.
     - medium
     - The model corrects each product by the tank's response at its own frequency.
     - The model bench is not built yet.
   * - R9
     - The function run with a registered decoder and a late wrap does not fit the CPU budget.
     - medium
     - A function run that includes the wrap, with its length set from a timed 100 ns slice. The sequencer now has two flip-flops.
     - A 100 ns slice of the function testbench took 52 s at tt and 121 s at ss_cold in signoff sim, with other runs sharing the machine, and the whole run at tt took 21 minutes, so the bench has minutes = 60. The run of the whole of CI limited to 2 cores is not made yet.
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
