lna_detector block testbench, tone off and on, then a DC step at DET_IN
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../circuit/lna_detector.sp
.param vdd=1.2 amplitude=37m
.temp 27

vdd vdd 0 {vdd}
ven det_en 0 {vdd}
venn det_en_n 0 0
* the bias block sinks 10 uA from IB_DET in test mode
iibdet ib_det 0 10u

* OUT_INT seen as 25 ohm at 0.35 V, with the 5.2 GHz tone from 400 to 800 ns and a 50 mV step at 1 us
vgate gate 0 pwl(0 0 400n 0 401n 1 800n 1 801n 0)
vlevel level 0 pwl(0 0.35 1000n 0.35 1001n 0.40)
bsource source 0 v = v(level) + amplitude*v(gate)*sin(2*pi*5.2g*time)
rsource source det_in 25

xdetector det_in ib_det det_en det_en_n test_out vdd 0 lna_detector
ctester test_out 0 10p
rtester test_out 0 1meg

.control
set num_threads=1
tran 10p 1400n 0 10p
meas tran off_v avg v(test_out) from=350n to=400n
meas tran on_v avg v(test_out) from=750n to=800n
meas tran stepped_v avg v(test_out) from=1350n to=1400n
let rise_mv = 1000*(on_v - off_v)
let step_shift_mv = 1000*(stepped_v - off_v)
print rise_mv step_shift_mv
.endc
.end
