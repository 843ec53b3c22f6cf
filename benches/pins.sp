* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

* logic pins through 1 kohm, normal mode at full gain, sequencer held in reset
.param gain1_level=0 gain0_level=0
vband1 band1_drive 0 {band1_level}
vband0 band0_drive 0 {band0_level}
vgain1 gain1_drive 0 {gain1_level}
vgain0 gain0_drive 0 {gain0_level}
vtest test_drive 0 0
vstep step_drive 0 0
vrst rst_drive 0 0
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* 50 ohm ports with pad capacitance
* The input port is silent in a transient unless a bench sets the tone after this include, as the later
* .param wins. The amplitude is the port's open-circuit one, behind its own 50 ohm.
.param tone_amplitude=0 tone_frequency=1g
vin rfin 0 dc 0 ac 1 sin(0 {tone_amplitude} {tone_frequency}) portnum 1 z0 50
cpad_in rfin 0 50f
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
cpad_out rfout 0 50f

* tester on the test pin
ctester test_out 0 10p
rtester test_out 0 1meg
