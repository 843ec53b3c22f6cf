lna_bias block testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
.include ../../circuit/lna_bias.sp
.include ../../circuit/lna_detector.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4 rshunt=1e12

* supply ramps from zero in 1 us for the start-up check
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vbias vdd_bias vdd 0

* reference, stepped by 5 uA at 2.5 us
iref 0 iref dc 50u ac 1 pwl(0 50u 2.5u 50u 2.501u 55u 3.2u 55u 3.201u 50u)
rref iref 0 1meg

* enables through the kit's buffers, 1 kohm and 1 ns edges
vlo lo_in 0 dc {vdd} pwl(0 {vdd} 4u {vdd} 4.001u 0 4.3u 0 4.301u {vdd} 5.2u {vdd} 5.201u 0 6.1u 0 6.101u {vdd})
vhi hi_in 0 dc 0 pwl(0 0 4u 0 4.001u {vdd} 4.3u {vdd} 4.301u 0 4.6u 0 4.601u {vdd} 5.5u {vdd} 5.501u 0)
vdet det_in 0 dc {vdd} pwl(0 {vdd} 4.9u {vdd} 4.901u 0 5.8u 0 5.801u {vdd} 6.1u {vdd} 6.101u 0)
rlo lo_in lo_a 1k
rhi hi_in hi_a 1k
rdet det_in det_a 1k
xbuflo buf_lo_en lo_a vdd 0 sg13g2_buf_2
xbufhi buf_hi_en hi_a vdd 0 sg13g2_buf_2
xbufdet det_en det_a vdd 0 sg13g2_buf_2
xinvdet det_en_n det_a vdd 0 sg13g2_inv_2

xdut iref vb_gm vb_sf_lo vb_sf_hi vb_sk_lo vb_sk_hi ib_det buf_lo_en buf_hi_en det_en vdd_bias 0 lna_bias

* loads as in lna_gm, lna_cascode_bank and lna_buffer, coils as their series resistance
* every device here runs with rfmode=0, because the RF gate network stalls the time step in the cold start-up
* and while a follower has no sink, and the bias loop and the switching run far below the tank frequencies

* transconductor, eight cells of 32 fingers
xcin port gate cap_cmim w=60u l=60u
rport port 0 50
xrbias vb_gm gate 0 rppd w=0.5u l=10u
xm0a casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0b casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0c casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0d casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0e casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0f casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0g casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm0h casc gate deg 0 sg13_lv_nmos w=64u l=0.13u ng=32
xcgate gate 0 cparasitic c=15f
xcdrain casc 0 cparasitic c=35f
rls deg 0 0.7

* cascodes, the 1.9 GHz one on
xm4a load_lo g19 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm4b load_lo g19 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm3a load_lo g24 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm3b load_lo g24 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm2a load_hi g35 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm2b load_hi g35 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm2c load_hi g35 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm1a load_hi g52 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm1b load_hi g52 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm1c load_hi g52 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
xm1d load_hi g52 casc 0 sg13_lv_nmos w=30u l=0.13u ng=15
vg19 g19 0 dc {vdd} pwl(0 0 1u {vdd})
vg24 g24 0 0
vg35 g35 0 0
vg52 g52 0 0
vload_lo vdd_lo vdd 0
vload_hi vdd_hi vdd 0
rl_lo vdd_lo load_lo 2
rl_hi vdd_hi load_hi 2.6

* followers, sinks and the 50 ohm output
xcclo load_lo glo cap_cmim w=26u l=26u
xcchi load_hi ghi cap_cmim w=26u l=26u
xrlo vb_sf_lo glo 0 rppd w=0.5u l=20u
xrhi vb_sf_hi ghi 0 rppd w=0.5u l=20u
xmfloa vdd glo out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmflob vdd glo out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmfloc vdd glo out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmflod vdd glo out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmfhia vdd ghi out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmfhib vdd ghi out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmfhic vdd ghi out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xmfhid vdd ghi out_int 0 sg13_lv_nmos w=50u l=0.13u ng=25
xsklo out_int vb_sk_lo 0 0 sg13_lv_nmos w=200u l=0.26u ng=40
xskhi out_int vb_sk_hi 0 0 sg13_lv_nmos w=200u l=0.26u ng=40
xcout out_int rfout cap_cmim w=82u l=82u
xcwire out_int 0 cparasitic c=20f
rout rfout 0 50

* detector on OUT_INT and the tester
vibdet ib_det ib_det_load 0
xdetector out_int ib_det_load det_en det_en_n test_out vdd 0 lna_detector
ctest test_out 0 10p
rtest test_out 0 1meg

.control
set num_threads=1

* operating point, low branch and detector on
op
let m0_1g9_ma = -i(vload_lo)*1e3
let vb_gm = v(vb_gm)
let casc_1g9 = v(casc)
let replica_drain = v(xdut.xcore.x)
let sink_lo_ma = @n.xsklo.nsg13_lv_nmos[ids]*1e3
let vb_sk_lo = v(vb_sk_lo)
let vb_sf_lo = v(vb_sf_lo)
let sf_ratio_lo = v(vb_sf_lo)/v(vdd)
let out_int_lo = v(out_int)
let ib_det_ua = -i(vibdet)*1e6
print m0_1g9_ma vb_gm casc_1g9 replica_drain sink_lo_ma vb_sk_lo vb_sf_lo sf_ratio_lo out_int_lo ib_det_ua
let vddv = v(vdd)
let op_iref = v(iref)
let op_pg = v(xdut.xcore.pg)
let op_nbias = v(xdut.xcore.nbias)
let op_ib_det = i(vibdet)
set op_vb_gm = "$&vb_gm"
set op_iref = "$&op_iref"
set op_pg = "$&op_pg"
set op_nbias = "$&op_nbias"
set op_vb_sk_lo = "$&vb_sk_lo"
set op_vb_sf_lo = "$&vb_sf_lo"
set op_ib_det = "$&op_ib_det"
set vddv = "$&vddv"

* M0 under each of the other cascodes
alter vg19 0
alter vg24 $vddv
op
let m0_2g4_ma = -i(vload_lo)*1e3
print m0_2g4_ma
alter vg24 0
alter vg35 $vddv
op
let m0_3g5_ma = -i(vload_hi)*1e3
print m0_3g5_ma
alter vg35 0
alter vg52 $vddv
op
let m0_5g2_ma = -i(vload_hi)*1e3
let casc_5g2 = v(casc)
print m0_5g2_ma casc_5g2

* high branch alone
alter vlo 0
alter vhi $vddv
op
let sink_hi_ma = @n.xskhi.nsg13_lv_nmos[ids]*1e3
let vb_sk_hi = v(vb_sk_hi)
let vb_sf_hi = v(vb_sf_hi)
let out_int_hi = v(out_int)
print sink_hi_ma vb_sk_hi vb_sf_hi out_int_hi
alter vg52 0
alter vg19 $vddv
alter vlo $vddv
alter vhi 0

* replica loop gain from the closed-loop response to a current at IREF
ac dec 40 1k 10g
let h = 0.999999*v(vb_gm)/v(vb_gm)[0]
let loop = h/(1-h)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
let crossover_mhz = crossover/1e6
let phase_margin_deg = 180 + phase_at_crossover
print crossover_mhz phase_margin_deg

* start-up, reference step and enable sequence in one run from zero
tran 0.1n 6.4u 0 0.5n uic

meas tran su_vb_gm find v(vb_gm) at=2.4u
meas tran su_iref find v(iref) at=2.4u
meas tran su_pg find v(xdut.xcore.pg) at=2.4u
meas tran su_nbias find v(xdut.xcore.nbias) at=2.4u
meas tran su_sk find v(vb_sk_lo) at=2.4u
meas tran su_sf find v(vb_sf_lo) at=2.4u
meas tran su_ibdet find i(vibdet) at=2.4u
let e1 = abs(su_vb_gm - $op_vb_gm)
let e2 = abs(su_iref - $op_iref)
let e3 = abs(su_pg - $op_pg)
let e4 = abs(su_nbias - $op_nbias)
let e5 = abs(su_sk - $op_vb_sk_lo)
let e6 = abs(su_sf - $op_vb_sf_lo)
let errors = vector(6)
let errors[0] = e1
let errors[1] = e2
let errors[2] = e3
let errors[3] = e4
let errors[4] = e5
let errors[5] = e6
let startup_error_mv = 1e3*vecmax(errors)
let startup_ibdet_error_ua = 1e6*abs(su_ibdet - $op_ib_det)
let band = 0.01*su_vb_gm
let dev_start = abs(v(vb_gm) - su_vb_gm)
meas tran t_startup when dev_start=$&band cross=last from=0 to=2.4u
let startup_ns = t_startup*1e9
print startup_error_mv startup_ibdet_error_ua startup_ns

* IREF step of 5 uA
meas tran step_start find v(vb_gm) at=2.5u
meas tran step_peak max v(vb_gm) from=2.5u to=3.2u
meas tran step_final find v(vb_gm) at=3.19u
let step_mv = 1e3*(step_final - step_start)
let step_overshoot_pct = 100*(step_peak - step_final)/(step_final - step_start)
let step_band = 0.02*(step_final - step_start)
let dev_step = abs(v(vb_gm) - step_final)
meas tran t_step when dev_step=$&step_band cross=last from=2.5u to=3.19u
let step_settle_ns = (t_step - 2.501u)*1e9
meas tran m0_before avg i(vload_lo) from=2.4u to=2.5u
meas tran m0_after avg i(vload_lo) from=3.1u to=3.2u
let m0_step_ratio = (m0_before - m0_after)/5u
print step_mv step_overshoot_pct step_settle_ns m0_step_ratio

* bias current of the block in each enable state, ordered low, high, detector
meas tran idd_101 avg i(vbias) from=3.9u to=4u
meas tran idd_011 avg i(vbias) from=4.2u to=4.3u
meas tran idd_111 avg i(vbias) from=4.8u to=4.9u
meas tran idd_110 avg i(vbias) from=5.1u to=5.2u
meas tran idd_010 avg i(vbias) from=5.4u to=5.5u
meas tran idd_000 avg i(vbias) from=5.7u to=5.8u
meas tran idd_001 avg i(vbias) from=6u to=6.1u
meas tran idd_100 avg i(vbias) from=6.3u to=6.4u
let idd_101_ua = -1e6*idd_101
let idd_011_ua = -1e6*idd_011
let idd_111_ua = -1e6*idd_111
let idd_110_ua = -1e6*idd_110
let idd_010_ua = -1e6*idd_010
let idd_000_ua = -1e6*idd_000
let idd_100_ua = -1e6*idd_100
let idd_001_ua = -1e6*idd_001
let states = vector(8)
let states[0] = idd_000_ua
let states[1] = idd_001_ua
let states[2] = idd_010_ua
let states[3] = idd_011_ua
let states[4] = idd_100_ua
let states[5] = idd_101_ua
let states[6] = idd_110_ua
let states[7] = idd_111_ua
let idd_max_ua = vecmax(states)
print idd_000_ua idd_001_ua idd_010_ua idd_011_ua idd_100_ua idd_101_ua idd_110_ua idd_111_ua idd_max_ua

* settling of each switched bias to 1% of its on level, from the enable pin's midpoint
meas tran vdd_level find v(vdd) at=4u
let half = 0.5*vdd_level
meas tran t_hi_on when v(buf_hi_en)=$&half rise=1 from=3.99u
meas tran t_hi_off when v(buf_hi_en)=$&half fall=1 from=4.29u
meas tran t_lo_off when v(buf_lo_en)=$&half fall=1 from=3.99u
meas tran t_lo_on when v(buf_lo_en)=$&half rise=1 from=4.29u
meas tran t_det_off when v(det_en)=$&half fall=1 from=4.89u
meas tran t_det_on when v(det_en)=$&half rise=1 from=5.79u

meas tran sk_hi_level find v(vb_sk_hi) at=4.29u
let tol = 0.01*sk_hi_level
let dev = abs(v(vb_sk_hi) - sk_hi_level)
meas tran t1 when dev=$&tol cross=last from=t_hi_on to=4.29u
let sk_hi_rise_ns = (t1 - t_hi_on)*1e9
let dev = abs(v(vb_sk_hi))
meas tran t2 when dev=$&tol cross=last from=t_hi_off to=4.59u
let sk_hi_fall_ns = (t2 - t_hi_off)*1e9

meas tran sk_lo_level find v(vb_sk_lo) at=4.59u
let tol = 0.01*sk_lo_level
let dev = abs(v(vb_sk_lo) - sk_lo_level)
meas tran t3 when dev=$&tol cross=last from=t_lo_on to=4.59u
let sk_lo_rise_ns = (t3 - t_lo_on)*1e9
let dev = abs(v(vb_sk_lo))
meas tran t4 when dev=$&tol cross=last from=t_lo_off to=4.29u
let sk_lo_fall_ns = (t4 - t_lo_off)*1e9

meas tran sf_hi_level find v(vb_sf_hi) at=4.29u
let tol = 0.01*sf_hi_level
let dev = abs(v(vb_sf_hi) - sf_hi_level)
meas tran t5 when dev=$&tol cross=last from=t_hi_on to=4.29u
let sf_hi_rise_ns = (t5 - t_hi_on)*1e9
let dev = abs(v(vb_sf_hi))
meas tran t6 when dev=$&tol cross=last from=t_hi_off to=4.59u
let sf_hi_fall_ns = (t6 - t_hi_off)*1e9

meas tran sf_lo_level find v(vb_sf_lo) at=4.59u
let tol = 0.01*sf_lo_level
let dev = abs(v(vb_sf_lo) - sf_lo_level)
meas tran t7 when dev=$&tol cross=last from=t_lo_on to=4.59u
let sf_lo_rise_ns = (t7 - t_lo_on)*1e9
let dev = abs(v(vb_sf_lo))
meas tran t8 when dev=$&tol cross=last from=t_lo_off to=4.29u
let sf_lo_fall_ns = (t8 - t_lo_off)*1e9

meas tran ib_level find i(vibdet) at=4.89u
let tol = 0.01*abs(ib_level)
let dev = abs(i(vibdet))
meas tran t9 when dev=$&tol cross=last from=t_det_off to=5.19u
let ib_det_off_ns = (t9 - t_det_off)*1e9
let dev = abs(i(vibdet) - ib_level)
meas tran t10 when dev=$&tol cross=last from=t_det_on to=6.09u
let ib_det_on_ns = (t10 - t_det_on)*1e9
* make-before-break, time to the half level on each edge
let half_level = 0.5*sk_hi_level
meas tran h1 when v(vb_sk_hi)=$&half_level rise=1 from=t_hi_on to=4.29u
meas tran h2 when v(vb_sk_hi)=$&half_level fall=1 from=t_hi_off to=4.59u
let half_level = 0.5*sf_hi_level
meas tran h3 when v(vb_sf_hi)=$&half_level rise=1 from=t_hi_on to=4.29u
meas tran h4 when v(vb_sf_hi)=$&half_level fall=1 from=t_hi_off to=4.59u
let sk_rise_half_ns = (h1 - t_hi_on)*1e9
let sk_fall_half_ns = (h2 - t_hi_off)*1e9
let sf_rise_half_ns = (h3 - t_hi_on)*1e9
let sf_fall_half_ns = (h4 - t_hi_off)*1e9
print sk_rise_half_ns sk_fall_half_ns sf_rise_half_ns sf_fall_half_ns
print sk_hi_rise_ns sk_hi_fall_ns sk_lo_rise_ns sk_lo_fall_ns sf_hi_rise_ns sf_hi_fall_ns sf_lo_rise_ns sf_lo_fall_ns ib_det_on_ns ib_det_off_ns

* handover between the follower branches, low to high at 4 us and back at 4.3 us
let gate_max = 0.5*(v(glo) + v(ghi) + abs(v(glo) - v(ghi)))
meas tran gate_level find gate_max at=4.29u
meas tran gate_min_up min gate_max from=4u to=4.29u
meas tran gate_min_down min gate_max from=4.3u to=4.59u
meas tran out_level find v(out_int) at=4.29u
meas tran out_min_up min v(out_int) from=4u to=4.29u
meas tran out_min_down min v(out_int) from=4.3u to=4.59u
let gate_dip_mv = 1e3*(gate_level - 0.5*(gate_min_up + gate_min_down - abs(gate_min_up - gate_min_down)))
let out_int_dip_mv = 1e3*(out_level - 0.5*(out_min_up + out_min_down - abs(out_min_up - out_min_down)))
print gate_dip_mv out_int_dip_mv
.endc
.end
