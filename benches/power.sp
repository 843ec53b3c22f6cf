power: supply current of aster_bank through the four band states
.include ../circuit/aster_bank.sp
.include ../build/lna_sequencer.spice
.param vdd=1.2 iref_a=50u

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref {iref_a}
rref iref 0 1meg

* normal mode, BAND steps 0 1 2 3 every 200 ns
vband1 band1_drive 0 pwl(0 0 399n 0 400n {vdd})
vband0 band0_drive 0 pwl(0 0 199n 0 200n {vdd} 399n {vdd} 400n 0 599n 0 600n {vdd})
vtest test_drive 0 0
vstep step_drive 0 0
vrst rst_drive 0 0
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* 50 ohm ports with pad capacitance
rsource rfin 0 50
cpad_in rfin 0 50f
rload rfout 0 50
cpad_out rfout 0 50f

* tester on the test pin
ctester test_out 0 10p
rtester test_out 0 1meg

xdut rfin rfout test_out iref band1 band0 test step rst_n vdd 0 vss_rf aster_bank
.include vss_rf_bondwire.sp

* KLU breaks .noise, add no .noise to this deck
.options klu

.tran 0.1n 800n
.control
save i(vdd) v(vdd) v(iref)
run
meas tran supply_1g9 avg i(vdd) from=150n to=195n
meas tran supply_2g4 avg i(vdd) from=350n to=395n
meas tran supply_3g5 avg i(vdd) from=550n to=595n
meas tran supply_5g2 avg i(vdd) from=750n to=795n
let currents = -vector(4)
let currents[0] = -supply_1g9
let currents[1] = -supply_2g4
let currents[2] = -supply_3g5
let currents[3] = -supply_5g2
* the IREF source is counted at its full value, the 1 Mohm leak included
let worst_mw = 1000*(vecmax(currents) + @iref[dc])*v(vdd)[0]
meas tran iref_low_v min v(iref) from=150n to=795n
meas tran iref_high_v max v(iref) from=150n to=795n
print worst_mw iref_low_v iref_high_v
.endc
.end
