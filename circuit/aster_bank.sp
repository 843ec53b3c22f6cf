.include coil.sp
.include lna_input_switch.sp
.include lna_gm.sp
.include lna_cascode_bank.sp
.include lna_buffer.sp
.include lna_bias.sp
.include lna_detector.sp
* each testbench includes a view of lna_sequencer from build/

.subckt aster_amplifier RFIN LOAD_LO LOAD_HI VB_GM EN_1G9 EN_2G4 EN_3G5 EN_5G2
+ EN_1G9_N EN_2G4_N EN_3G5_N EN_5G2_N
+ EN_1G9_1_N EN_1G9_2_N EN_1G9_4_N EN_2G4_1_N EN_2G4_2_N EN_2G4_4_N EN_3G5_1_N EN_3G5_2_N EN_3G5_4_N EN_5G2_1_N EN_5G2_2_N EN_5G2_4_N
+ VDD VSS VSS_RF

* gate coil chain, each coil Q 10 at the lowest and highest band it carries
xlg_d RFIN N1 coil l=3.4n f_low=1.9g f_high=1.9g
xlg_c N1 N2 coil l=2.8n f_low=1.9g f_high=2.4g
xlg_b N2 N3 coil l=1.7n f_low=1.9g f_high=3.5g
xlg_a N3 LG_OUT coil l=2.0n f_low=1.9g f_high=5.2g
xswitch RFIN N1 N2 N3 EN_5G2 EN_3G5 EN_2G4 VSS_RF lna_input_switch

* transconductor and degeneration
xgm LG_OUT CASC DEG VB_GM VSS_RF lna_gm
* 0.5 nH in all with the 0.3 nH bondwire on VSS_RF, which the application circuit prescribes
xls DEG VSS_RF coil l=0.2n f_low=1.9g f_high=5.2g

* cascode bank and loads
xcascode CASC LOAD_LO LOAD_HI EN_1G9_N EN_2G4_N EN_3G5_N EN_5G2_N
+ EN_1G9_1_N EN_1G9_2_N EN_1G9_4_N EN_2G4_1_N EN_2G4_2_N EN_2G4_4_N EN_3G5_1_N EN_3G5_2_N EN_3G5_4_N EN_5G2_1_N EN_5G2_2_N EN_5G2_4_N
+ CAP_LO_EN CAP_HI_EN VDD VSS lna_cascode_bank
* The enable buffers are stiff, and an off tank switch whose gate sat at RF ground would load its tank
* through Cgd and detune it. A 10 kohm feed lets the gate follow, as the input switches do.
xrcap_lo EN_1G9 CAP_LO_EN VSS rppd w=0.5u l=20u
xrcap_hi EN_3G5 CAP_HI_EN VSS rppd w=0.5u l=20u
xl_lo TANK_LO LOAD_LO coil l=3n f_low=1.9g f_high=2.4g
xl_hi TANK_HI LOAD_HI coil l=2n f_low=3.5g f_high=5.2g
* Each tank is damped to bring S21 down to 15 to 17 dB at tt, because the followers' current into 50 ohm
* limits the output swing and a gain near 24 dB put IIP3 below -15 dBm. They carry no DC.
* The high band one is shorter, because the lossless VSS_RF bondwire and then the tanks' separate feeds
* gave the 5.2 GHz state more gain, which put IIP3 near -15 dBm at ss_cold.
xrq_lo TANK_LO LOAD_LO VSS rppd w=2u l=2.7u
xrq_hi TANK_HI LOAD_HI VSS rppd w=1u l=2u

* tank supplies
* 50 ohm from VDD rests each active tank about 0.2 V lower, and the tone's rectified current lowers it further.
* A load at VDD swung to nearly twice VDD under a -10 dBm tone, 1.7 V above an off cascode's gate.
* Each tank has its own feed and decoupling, because a lower gain step dumps current into the idle tank,
* and through a shared node its coil current reached the active tank and moved the step by up to 12 dB.
xrfeed_lo VDD TANK_LO VSS rsil w=4u l=28u
xrfeed_hi VDD TANK_HI VSS rsil w=4u l=28u
* 20 pF holds each tank's common end at RF ground, and the tank capacitors are tuned with its reactance
xcfeed_lo_a TANK_LO VSS cap_cmim w=58u l=58u
xcfeed_lo_b TANK_LO VSS cap_cmim w=58u l=58u
xcfeed_lo_c TANK_LO VSS cap_cmim w=58u l=58u
xcfeed_lo_d TANK_LO VSS cap_cmim w=58u l=58u
xcfeed_hi_a TANK_HI VSS cap_cmim w=58u l=58u
xcfeed_hi_b TANK_HI VSS cap_cmim w=58u l=58u
xcfeed_hi_c TANK_HI VSS cap_cmim w=58u l=58u
xcfeed_hi_d TANK_HI VSS cap_cmim w=58u l=58u

* wiring between blocks
xwire_rfin RFIN VSS_RF cparasitic c=20f
xwire_lgout LG_OUT VSS_RF cparasitic c=10f
.ends aster_amplifier

.subckt aster_bank RFIN RFOUT TEST_OUT IREF BAND1 BAND0 GAIN1 GAIN0 TEST STEP RST_N VDD VSS VSS_RF

* gate chain, transconductor, cascode bank and loads
xamplifier RFIN LOAD_LO LOAD_HI VB_GM EN_1G9 EN_2G4 EN_3G5 EN_5G2
+ EN_1G9_N EN_2G4_N EN_3G5_N EN_5G2_N
+ EN_1G9_1_N EN_1G9_2_N EN_1G9_4_N EN_2G4_1_N EN_2G4_2_N EN_2G4_4_N EN_3G5_1_N EN_3G5_2_N EN_3G5_4_N EN_5G2_1_N EN_5G2_2_N EN_5G2_4_N
+ VDD VSS VSS_RF aster_amplifier

* output followers
xbuffer LOAD_LO LOAD_HI VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI OUT_INT RFOUT VDD VSS lna_buffer

* bias, detector and sequencer
xbias IREF VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS lna_bias
xdetector OUT_INT IB_DET DET_EN DET_EN_N TEST_OUT VDD VSS lna_detector
xsequencer BAND1 BAND0 GAIN1 GAIN0 TEST STEP RST_N EN_1G9 EN_2G4 EN_3G5 EN_5G2
+ EN_1G9_N EN_2G4_N EN_3G5_N EN_5G2_N
+ EN_1G9_1_N EN_1G9_2_N EN_1G9_4_N EN_2G4_1_N EN_2G4_2_N EN_2G4_4_N EN_3G5_1_N EN_3G5_2_N EN_3G5_4_N EN_5G2_1_N EN_5G2_2_N EN_5G2_4_N
+ BUF_LO_EN BUF_HI_EN DET_EN DET_EN_N VDD VSS lna_sequencer

* supply decoupling, 20 pF
* The supply and ground bondwires resonate with it near 1 GHz. 8 ohm in series, near the square root of
* their 1.3 nH over 20 pF, holds that resonance at a Q near 1.
xrdecap VDD DECAP VSS rsil w=20u l=22u
xdecap_a DECAP VSS cap_cmim w=58u l=58u
xdecap_b DECAP VSS cap_cmim w=58u l=58u
xdecap_c DECAP VSS cap_cmim w=58u l=58u
xdecap_d DECAP VSS cap_cmim w=58u l=58u

* wiring between blocks
xwire_outint OUT_INT VSS cparasitic c=15f
xwire_enables_a EN_5G2 VSS cparasitic c=10f
xwire_enables_b EN_3G5 VSS cparasitic c=10f
xwire_enables_c EN_2G4 VSS cparasitic c=10f
xwire_enables_d EN_1G9 VSS cparasitic c=10f
xwire_segment_1g9_0 EN_1G9_N VSS cparasitic c=5f
xwire_segment_2g4_0 EN_2G4_N VSS cparasitic c=5f
xwire_segment_3g5_0 EN_3G5_N VSS cparasitic c=5f
xwire_segment_5g2_0 EN_5G2_N VSS cparasitic c=5f
xwire_segment_1g9_1 EN_1G9_1_N VSS cparasitic c=5f
xwire_segment_1g9_2 EN_1G9_2_N VSS cparasitic c=5f
xwire_segment_1g9_4 EN_1G9_4_N VSS cparasitic c=5f
xwire_segment_2g4_1 EN_2G4_1_N VSS cparasitic c=5f
xwire_segment_2g4_2 EN_2G4_2_N VSS cparasitic c=5f
xwire_segment_2g4_4 EN_2G4_4_N VSS cparasitic c=5f
xwire_segment_3g5_1 EN_3G5_1_N VSS cparasitic c=5f
xwire_segment_3g5_2 EN_3G5_2_N VSS cparasitic c=5f
xwire_segment_3g5_4 EN_3G5_4_N VSS cparasitic c=5f
xwire_segment_5g2_1 EN_5G2_1_N VSS cparasitic c=5f
xwire_segment_5g2_2 EN_5G2_2_N VSS cparasitic c=5f
xwire_segment_5g2_4 EN_5G2_4_N VSS cparasitic c=5f
xwire_test_out TEST_OUT VSS cparasitic c=30f
.ends aster_bank
