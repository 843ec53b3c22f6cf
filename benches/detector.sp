detector: test pin rise of aster_bank at 5.2 GHz, tone off then on
.include ../circuit/aster_bank.sp
.include ../build/lna_sequencer.spice
.param vdd=1.2 tone_amplitude=20m

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

* test mode, reset released at 50 ns, three STEPs 40 ns apart to 5.2 GHz
vband1 band1_drive 0 0
vband0 band0_drive 0 0
* GAIN at its lowest step, which test mode overrides with full gain
vgain1 gain1_drive 0 {vdd}
vgain0 gain0_drive 0 0
vtest test_drive 0 {vdd}
vrst rst_drive 0 pwl(0 0 50n 0 51n {vdd})
vstep step_drive 0 pwl(0 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd} 121n 0 140n 0 141n {vdd} 160n {vdd} 161n 0)
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* -30 dBm tone from 50 ohm, on 200 ns after the last STEP
vgate gate 0 pwl(0 0 340n 0 341n 1)
btone tone 0 v = tone_amplitude*v(gate)*sin(2*pi*5.2g*time)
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

* 16 ps steps give 12 points a period at 5.2 GHz
.tran 16p 581n 0 16p
.control
save v(test_out) v(xdut.en_5g2)
run
meas tran band_v find v(xdut.en_5g2) at=330n
meas tran off_v avg v(test_out) from=291n to=341n
meas tran on_v avg v(test_out) from=531n to=581n
let rise_mv = 1000*(on_v - off_v)
print band_v rise_mv
.endc
.end
