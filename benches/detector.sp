detector: test pin rise of aster_bank at 5.2 GHz, tone off then on
.include ../circuit/aster_bank.sp
.param vdd=1.2 tone_amplitude=20m

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg

* test mode, reset released at 50 ns, three STEPs at 5 MHz to 5.2 GHz
vband1 band1_drive 0 0
vband0 band0_drive 0 0
vtest test_drive 0 {vdd}
vrst rst_drive 0 pwl(0 0 50n 0 51n {vdd})
vstep step_drive 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* -30 dBm tone from 50 ohm, on from 900 ns
vgate gate 0 pwl(0 0 900n 0 901n 1)
btone tone 0 v = tone_amplitude*v(gate)*sin(2*pi*5.2g*time)
rsource tone rfin 50
cpad_in rfin 0 50f
rload rfout 0 50
cpad_out rfout 0 50f

* tester on the test pin
ctester test_out 0 10p
rtester test_out 0 1meg

xdut rfin rfout test_out iref band1 band0 test step rst_n vdd 0 aster_bank

.tran 10p 1300n 0 10p
.control
save v(test_out) v(xdut.en_5g2)
run
meas tran band_v find v(xdut.en_5g2) at=850n
meas tran off_v avg v(test_out) from=850n to=900n
meas tran on_v avg v(test_out) from=1250n to=1300n
let rise_mv = 1000*(on_v - off_v)
print band_v rise_mv
.endc
.end
