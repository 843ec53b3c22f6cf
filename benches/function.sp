function: aster_bank in test mode, stepped through every band with each band's tone on and off
.include ../circuit/aster_bank.sp
.param vdd=1.2 tone_amplitude=20m

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

* test mode, reset released at 50 ns, a STEP every 510 ns
vband1 band1_drive 0 0
vband0 band0_drive 0 0
vtest test_drive 0 {vdd}
vrst rst_drive 0 pwl(0 0 50n 0 51n {vdd})
vstep step_drive 0 pwl(0n 0 560n 0 561n {vdd} 660n {vdd} 661n 0 1070n 0 1071n {vdd} 1170n {vdd} 1171n 0 1580n 0 1581n {vdd} 1680n {vdd} 1681n 0 2090n 0 2091n {vdd} 2190n {vdd} 2191n 0)
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* -30 dBm tones from 50 ohm, each switched on at its band's edge for 410 ns
vgate_1g9 gate_1g9 0 pwl(0n 0 50n 0 51n 1 460n 1 461n 0 2090n 0 2091n 1 2500n 1 2501n 0)
vgate_2g4 gate_2g4 0 pwl(0n 0 560n 0 561n 1 970n 1 971n 0)
vgate_3g5 gate_3g5 0 pwl(0n 0 1070n 0 1071n 1 1480n 1 1481n 0)
vgate_5g2 gate_5g2 0 pwl(0n 0 1580n 0 1581n 1 1990n 1 1991n 0)
btone tone 0 v = tone_amplitude*(v(gate_1g9)*sin(2*pi*1.9g*time) + v(gate_2g4)*sin(2*pi*2.4g*time) + v(gate_3g5)*sin(2*pi*3.5g*time) + v(gate_5g2)*sin(2*pi*5.2g*time))
bgate gate 0 v = v(gate_1g9) + v(gate_2g4) + v(gate_3g5) + v(gate_5g2)
rsource tone rfin 50
cpad_in rfin 0 50f
rload rfout 0 50
cpad_out rfout 0 50f

* tester on the test pin
ctester test_out 0 10p
rtester test_out 0 1meg

xdut rfin rfout test_out iref band1 band0 test step rst_n vdd 0 aster_bank

* KLU breaks .noise, add no .noise to this deck
.options klu

* 16 ps steps give 12 points a period at 5.2 GHz
.tran 16p 2600n 0 16p
.control
set numdgt=12
save v(test_out) v(rfout) v(tone) v(step_drive) v(rst_drive) v(gate)
run
wrdata function.dat v(test_out) v(rfout) v(tone) v(step_drive) v(rst_drive) v(gate)
.endc
.end
