function: aster_bank in test mode, stepped through every band with each band's tone on and off
.include ../circuit/aster_bank.sp
* The sequencer's logic runs event-driven, because its transistors cost a third of every time point
* of this long transient. The cells that drive the enables stay transistors.
.include ../build/lna_sequencer_event.spice
.param vdd=1.2 tone_amplitude=20m

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

* test mode, reset released at 50 ns, a STEP every 510 ns from 100 ns
vband1 band1_drive 0 0
vband0 band0_drive 0 0
* GAIN at its lowest step, which test mode overrides with full gain
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 0
vtest test_drive 0 {vdd}
vrst rst_drive 0 pwl(0 0 50n 0 51n {vdd})
vstep step_drive 0 pwl(0n 0 100n 0 101n {vdd} 200n {vdd} 201n 0 610n 0 611n {vdd} 710n {vdd} 711n 0 1120n 0 1121n {vdd} 1220n {vdd} 1221n 0 1630n 0 1631n {vdd} 1730n {vdd} 1731n 0)
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* -30 dBm tones from 50 ohm, each switched on at its band's edge for 410 ns
vgate_2g4 gate_2g4 0 pwl(0n 0 100n 0 101n 1 510n 1 511n 0)
vgate_3g5 gate_3g5 0 pwl(0n 0 610n 0 611n 1 1020n 1 1021n 0)
vgate_5g2 gate_5g2 0 pwl(0n 0 1120n 0 1121n 1 1530n 1 1531n 0)
vgate_1g9 gate_1g9 0 pwl(0n 0 1630n 0 1631n 1 2040n 1 2041n 0)
btone tone 0 v = tone_amplitude*(v(gate_1g9)*sin(2*pi*1.9g*time) + v(gate_2g4)*sin(2*pi*2.4g*time) + v(gate_3g5)*sin(2*pi*3.5g*time) + v(gate_5g2)*sin(2*pi*5.2g*time))
bgate gate 0 v = v(gate_1g9) + v(gate_2g4) + v(gate_3g5) + v(gate_5g2)
rsource tone rfin 50
cpad_in rfin 0 50f
rload rfout 0 50
cpad_out rfout 0 50f

* tester on the test pin
ctester test_out 0 10p
rtester test_out 0 1meg

xdut rfin rfout test_out iref band1 band0 gain1 gain0 test step rst_n vdd 0 vss_rf aster_bank
.include vss_rf_bondwire.sp

* KLU breaks .noise, add no .noise to this deck
.options klu

* 16 ps steps give 12 points a period at 5.2 GHz. Keep the bound at 16 ps: 18 ps already lowers the
* detector rise at 5.2 GHz by 2%, and 24 or 32 ps save at most a tenth of the time, as each step costs more.
.tran 16p 2140n 0 16p
.control
set numdgt=12
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, which would
* shorten the steps under the tones. Keep the default that the transistor sequencer ran with.
set xtrtol=7
save v(test_out) v(rfout) v(tone) v(step_drive) v(rst_drive) v(gate)
run
wrdata function.dat v(test_out) v(rfout) v(tone) v(step_drive) v(rst_drive) v(gate)
.endc
.end
