bias_loop: loop gain of the lna_bias replica loop broken at VB_GM, and M0's current after a supply ramp
.include ../circuit/aster_bank.sp
.include ../build/lna_sequencer.spice
.param vdd=1.2

* the bias block with VB_DRIVE apart from VB_GM, loaded as in aster_bank in the 1.9 GHz state
.subckt replica_loop VB_DRIVE VB_GM VDD VSS
iref VSS iref 50u
rref iref VSS 1meg
xbias iref VB_DRIVE VB_GM vb_sf_lo vb_sf_hi vb_sk_lo vb_sk_hi ib_det buf_lo_en buf_hi_en det_en VDD VSS lna_bias_core

* enables as the sequencer drives them
ren_buf_lo VDD buf_lo_en 1k
ren_buf_hi buf_hi_en VSS 1k
ren_det det_en VSS 1k
ren_1g9 VDD en_1g9 1k
ren_2g4 en_2g4 VSS 1k
ren_3g5 en_3g5 VSS 1k
ren_5g2 en_5g2 VSS 1k
ren_1g9_n en_1g9_n VSS 1k
ren_1g9_1_n en_1g9_1_n VSS 1k
ren_1g9_2_n en_1g9_2_n VSS 1k
ren_1g9_4_n en_1g9_4_n VSS 1k
ren_2g4_n VDD en_2g4_n 1k
ren_2g4_1_n VDD en_2g4_1_n 1k
ren_2g4_2_n VDD en_2g4_2_n 1k
ren_2g4_4_n VDD en_2g4_4_n 1k
ren_3g5_n VDD en_3g5_n 1k
ren_3g5_1_n VDD en_3g5_1_n 1k
ren_3g5_2_n VDD en_3g5_2_n 1k
ren_3g5_4_n VDD en_3g5_4_n 1k
ren_5g2_n VDD en_5g2_n 1k
ren_5g2_1_n VDD en_5g2_1_n 1k
ren_5g2_2_n VDD en_5g2_2_n 1k
ren_5g2_4_n VDD en_5g2_4_n 1k

* the amplifier that VB_GM biases, with its source
xamplifier rfin load_lo load_hi VB_GM en_1g9 en_2g4 en_3g5 en_5g2
+ en_1g9_n en_2g4_n en_3g5_n en_5g2_n
+ en_1g9_1_n en_1g9_2_n en_1g9_4_n en_2g4_1_n en_2g4_2_n en_2g4_4_n en_3g5_1_n en_3g5_2_n en_3g5_4_n en_5g2_1_n en_5g2_2_n en_5g2_4_n
+ VDD VSS VSS aster_amplifier
rsource rfin VSS 50
cpad_in rfin VSS 50f
.ends replica_loop

* supply ramps from zero in 1 us, the operating point and the loop gain take its final level
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* voltage injection in series at the break
xvoltage drive_v gm_v vdd 0 replica_loop
vinject_v gm_v drive_v dc 0 ac 1

* current injection into the load side of a second copy
xcurrent drive_i gm_i vdd 0 replica_loop
vinject_i gm_i drive_i dc 0 ac 0
iinject_i 0 gm_i dc 0 ac 1

* whole circuit for the supply ramp, pins as in the 1.9 GHz band testbench
iref 0 iref 50u
rref iref 0 1meg
vband1 band1_drive 0 0
vband0 band0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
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
rsource rfin 0 50
cpad_in rfin 0 50f
rload rfout 0 50
cpad_out rfout 0 50f
ctester test_out 0 10p
rtester test_out 0 1meg
xdut rfin rfout test_out iref band1 band0 gain1 gain0 test step rst_n vdd 0 vss_rf aster_bank
.include vss_rf_bondwire.sp

* KLU breaks .noise, add no .noise to this deck
.options klu

.control
op
let vb_gm_v = v(gm_v)
let m0_op_ma = 1000*i(l.xdut.xamplifier.xls.l1)
print vb_gm_v m0_op_ma

* Middlebrook's double injection, combined as in Tian's method
ac dec 40 1k 10g
let tv = -v(drive_v)/v(gm_v)
let ti = i(vinject_i)/(1 - i(vinject_i))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
* Shift the phase by whole turns so that it starts below 90 degrees, because a loop
* that is positive feedback at DC must read as unstable and not as 360 degrees better.
let loop_phase = 180/pi*cph(loop)
let turns = floor((loop_phase[0] + 270)/360)
let loop_phase = loop_phase - 360*turns
let loop_dc_db = loop_db[0]
let loop_dc_phase = loop_phase[0]
meas ac unity_gain when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_gain
let unity_gain_mhz = unity_gain/1e6
let phase_margin_deg = 180 + phase_at_unity
print loop_dc_db loop_dc_phase unity_gain_mhz phase_margin_deg

* supply ramp with the reference present
save i(l.xdut.xamplifier.xls.l1) v(vdd)
tran 1n 3u
let m0 = 1000*i(l.xdut.xamplifier.xls.l1)
meas tran m0_drain_ma find m0 at=3u
let band = 0.01*m0_drain_ma
let deviation = abs(m0 - m0_drain_ma)
meas tran m0_arrival when deviation=$&band cross=last
let m0_settle_ns = 1e9*m0_arrival
print m0_drain_ma m0_settle_ns
.endc
.end
