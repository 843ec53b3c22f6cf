band_5g2: S-parameters, noise and stability of aster_bank in the 5.2 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={vdd} band0_level={vdd}

.include band_fixture.sp

* a copy of the input switches in this state, probed for their capacitance at RFIN
xswitch_copy rfin_copy n1_copy n2_copy n3_copy g_on 0 0 0 lna_input_switch
vg_on g_on 0 {vdd}
iprobe 0 rfin_copy dc 0 ac 0
rhold_rfin rfin_copy 0 1g
rhold_n1 n1_copy 0 1g
rhold_n2 n2_copy 0 1g
rhold_n3 n3_copy 0 1g

.options sparse
.control
op
let en_1g9_v = v(xdut.en_1g9)
let en_2g4_v = v(xdut.en_2g4)
let en_3g5_v = v(xdut.en_3g5)
let en_5g2_v = v(xdut.en_5g2)
let cap_lo_en_v = v(xdut.xamplifier.cap_lo_en)
let cap_hi_en_v = v(xdut.xamplifier.cap_hi_en)
let buf_lo_en_v = v(xdut.buf_lo_en)
let buf_hi_en_v = v(xdut.buf_hi_en)
print en_1g9_v en_2g4_v en_3g5_v en_5g2_v cap_lo_en_v cap_hi_en_v buf_lo_en_v buf_hi_en_v
let m0_drain_ma = 1000*i(l.xdut.xamplifier.xls.l1)
let casc_v = v(xdut.xamplifier.casc)
let out_int_v = v(xdut.out_int)
let vb_gm_v = v(xdut.vb_gm)
print m0_drain_ma casc_v out_int_v vb_gm_v

* noise figure referred to 290 K, the port resistances are noiseless
noise v(rfout) vin lin 3 5199meg 5201meg 1
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
print nf_db
setplot noise2
print all

* stability over the whole range
sp dec 100 0.1g 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(rollett)
print k_min

* input and output match over the band
sp lin 11 5150meg 5250meg
let s11_db = vecmax(db(s_1_1))
let s22_db = vecmax(db(s_2_2))
print s11_db s22_db

* gain at the centre, and at the other band centre of the same load
* ngspice gives one point for lin 2, so a third point above both is swept and not read
sp lin 3 3500meg 6900meg
let s21_centres = db(s_2_1)
let s21_db = s21_centres[1]
let selectivity_db = s21_centres[1] - s21_centres[0]
print s21_db selectivity_db

* switch capacitance at RFIN, 5.2 GHz state
alter @iprobe[acmag]=1
ac lin 1 5200meg 5200meg
let rfin_switch_ff = 1e15*imag(1/v(rfin_copy))/(2*pi*5.2e9)
print rfin_switch_ff
* curves for the datasheet, after every figure so that no plot name moves
sp lin 261 0.5g 7g
let s21_curve = db(s_2_1)
let s11_curve = db(s_1_1)
let s22_curve = db(s_2_2)
wrdata band_5g2_sp.dat s21_curve s11_curve s22_curve
noise v(rfout) vin lin 41 4200meg 6200meg 1
setplot previous
let nf_curve = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata band_5g2_nf.dat nf_curve
.endc
.end
