gain_switching: RF output of aster_bank through every single gain step down and back up
.include ../circuit/aster_bank.sp
.include ../build/lna_sequencer.spice
.param vdd=1.2 high_band=0
.param tone_frequency={1.9g + 3.3g*high_band}
.param tone_amplitude={sqrt(0.4*10**(-30/10))}

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

* normal mode in the 1.9 or 5.2 GHz state, GAIN 00 01 11 10 11 01 00 with a step every 40 ns from 60 ns
vband1 band1_drive 0 {vdd*high_band}
vband0 band0_drive 0 {vdd*high_band}
vgain1 gain1_drive 0 pwl(0 0 100.25n 0 101.25n {vdd} 220.25n {vdd} 221.25n 0)
vgain0 gain0_drive 0 pwl(0 0 60.25n 0 61.25n {vdd} 140.25n {vdd} 141.25n 0 180.25n 0 181.25n {vdd} 260.25n {vdd} 261.25n 0)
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

* -30 dBm tone at the band centre from 50 ohm
vin tone 0 sin(0 {tone_amplitude} {tone_frequency})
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
* Trapezoidal integration stopped at the falling GAIN edges with too small a time step. Gear finishes,
* but at this bound it damps the tanks and reads the output low, so no gain is read from this deck.
.options klu method=gear

* the bound of the function testbench, 12 points a period at 5.2 GHz
.tran 16p 300n 0 16p
.control
set num_threads=1
set numdgt=12
save v(rfout) v(gain1_drive) v(gain0_drive) v(xdut.xamplifier.casc)
run
wrdata gain_switching.dat v(rfout) v(gain1_drive) v(gain0_drive) v(xdut.xamplifier.casc)
.endc
.end
