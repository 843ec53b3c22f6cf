.subckt lna_cascode_bank CASC LOAD_LO LOAD_HI EN_1G9_N EN_2G4_N EN_3G5_N EN_5G2_N
+ EN_1G9_1_N EN_1G9_2_N EN_1G9_4_N EN_2G4_1_N EN_2G4_2_N EN_2G4_4_N EN_3G5_1_N EN_3G5_2_N EN_3G5_4_N EN_5G2_1_N EN_5G2_2_N EN_5G2_4_N
+ CAP_LO_EN CAP_HI_EN VDD VSS
* Each band cascode is cut into segments of one, one, two and four eighths. A lower gain step moves
* segments of the active band onto the idle load, whose follower is off, through the idle bands'
* segments of the same width, so CASC, M0's drain and every DC current stay as at full gain.
* low-band and 3.5 GHz cascodes of 60 um keep CASC light, the 5.2 GHz one 120 um for its pole
* 7.5 um fingers, the 5.2 GHz half in two cells of four to share the gate offset resistance
* The first two segments are trimmed below an eighth, the second to 0.93 in every band and its dumps
* alike, the first to 0.92, 0.84 and 0.76. At the lower steps the dump takes the tank's impedance off
* CASC and M0 gives 0.5 to 1.5 dB more current, which the trim returns to the 6, 12 and 18 dB steps.
xm1g9_0 LOAD_LO g1g9 CASC VSS sg13_lv_nmos w=6.9u l=0.13u ng=1 rfmode=1
xm1g9_1 LOAD_LO g1g9_1 CASC VSS sg13_lv_nmos w=7u l=0.13u ng=1 rfmode=1
xm1g9_2 LOAD_LO g1g9_2 CASC VSS sg13_lv_nmos w=15u l=0.13u ng=2 rfmode=1
xm1g9_4 LOAD_LO g1g9_4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm2g4_0 LOAD_LO g2g4 CASC VSS sg13_lv_nmos w=6.9u l=0.13u ng=1 rfmode=1
xm2g4_1 LOAD_LO g2g4_1 CASC VSS sg13_lv_nmos w=7u l=0.13u ng=1 rfmode=1
xm2g4_2 LOAD_LO g2g4_2 CASC VSS sg13_lv_nmos w=15u l=0.13u ng=2 rfmode=1
xm2g4_4 LOAD_LO g2g4_4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm3g5_0 LOAD_HI g3g5 CASC VSS sg13_lv_nmos w=6.3u l=0.13u ng=1 rfmode=1
xm3g5_1 LOAD_HI g3g5_1 CASC VSS sg13_lv_nmos w=7u l=0.13u ng=1 rfmode=1
xm3g5_2 LOAD_HI g3g5_2 CASC VSS sg13_lv_nmos w=15u l=0.13u ng=2 rfmode=1
xm3g5_4 LOAD_HI g3g5_4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm5g2_0 LOAD_HI g5g2 CASC VSS sg13_lv_nmos w=11.4u l=0.13u ng=2 rfmode=1
xm5g2_1 LOAD_HI g5g2_1 CASC VSS sg13_lv_nmos w=14u l=0.13u ng=2 rfmode=1
xm5g2_2 LOAD_HI g5g2_2 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm5g2_4a LOAD_HI g5g2_4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm5g2_4b LOAD_HI g5g2_4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1

* gate drive
* Each segment's gate is pulled up to VDD by a PMOS from its active-low line in about 1 ns, and falls
* through its divider in about 22 ns, so a segment and the dump that replaces it overlap on a gain change
* and CASC never loses width. Equal diodes from the lines lifted and dropped the gates alike, which
* dipped CASC by 70 mV at each step.
* The divider rests an off gate near 0.55 V, about level with CASC
* An off cascode on the active tank sees the tank's peak less this level across its gate, which a gate
* near 0.2 V put beyond 1.5 V under a large tone. An accumulated gate also halves the kit's
* nonquasistatic time step at the cold corners.
* Every band's networks add up to 1.5 pF, 14.6 kohm down and 16.6 kohm up in rhigh, scaled by the
* segment's share. An on segment draws 82 uA a band through its lower leg and an off one 38 uA.
* The PMOS is wide enough to hold an on gate within about 15 mV of VDD against that leg.
* resistors in two stripes, l for one stripe
* 1.9 GHz
xp1g9 g1g9 EN_1G9_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd1g9 g1g9 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru1g9 VDD g1g9 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb1g9 g1g9 VSS cap_cmim w=11.3u l=11.3u
xp1g9_1 g1g9_1 EN_1G9_1_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd1g9_1 g1g9_1 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru1g9_1 VDD g1g9_1 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb1g9_1 g1g9_1 VSS cap_cmim w=11.3u l=11.3u
xp1g9_2 g1g9_2 EN_1G9_2_N VDD VDD sg13_lv_pmos w=8u l=0.13u
xrd1g9_2 g1g9_2 VSS VSS rhigh w=0.5u l=8.4u b=1 ps=0.7u
xru1g9_2 VDD g1g9_2 VSS rhigh w=0.5u l=9.65u b=1 ps=0.7u
xcb1g9_2 g1g9_2 VSS cap_cmim w=16u l=16u
xp1g9_4 g1g9_4 EN_1G9_4_N VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
xrd1g9_4 g1g9_4 VSS VSS rhigh w=0.5u l=3.9u b=1 ps=0.7u
xru1g9_4 VDD g1g9_4 VSS rhigh w=0.5u l=4.525u b=1 ps=0.7u
xcb1g9_4 g1g9_4 VSS cap_cmim w=22.6u l=22.6u
* 2.4 GHz
xp2g4 g2g4 EN_2G4_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd2g4 g2g4 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru2g4 VDD g2g4 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb2g4 g2g4 VSS cap_cmim w=11.3u l=11.3u
xp2g4_1 g2g4_1 EN_2G4_1_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd2g4_1 g2g4_1 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru2g4_1 VDD g2g4_1 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb2g4_1 g2g4_1 VSS cap_cmim w=11.3u l=11.3u
xp2g4_2 g2g4_2 EN_2G4_2_N VDD VDD sg13_lv_pmos w=8u l=0.13u
xrd2g4_2 g2g4_2 VSS VSS rhigh w=0.5u l=8.4u b=1 ps=0.7u
xru2g4_2 VDD g2g4_2 VSS rhigh w=0.5u l=9.65u b=1 ps=0.7u
xcb2g4_2 g2g4_2 VSS cap_cmim w=16u l=16u
xp2g4_4 g2g4_4 EN_2G4_4_N VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
xrd2g4_4 g2g4_4 VSS VSS rhigh w=0.5u l=3.9u b=1 ps=0.7u
xru2g4_4 VDD g2g4_4 VSS rhigh w=0.5u l=4.525u b=1 ps=0.7u
xcb2g4_4 g2g4_4 VSS cap_cmim w=22.6u l=22.6u
* 3.5 GHz
xp3g5 g3g5 EN_3G5_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd3g5 g3g5 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru3g5 VDD g3g5 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb3g5 g3g5 VSS cap_cmim w=11.3u l=11.3u
xp3g5_1 g3g5_1 EN_3G5_1_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd3g5_1 g3g5_1 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru3g5_1 VDD g3g5_1 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb3g5_1 g3g5_1 VSS cap_cmim w=11.3u l=11.3u
xp3g5_2 g3g5_2 EN_3G5_2_N VDD VDD sg13_lv_pmos w=8u l=0.13u
xrd3g5_2 g3g5_2 VSS VSS rhigh w=0.5u l=8.4u b=1 ps=0.7u
xru3g5_2 VDD g3g5_2 VSS rhigh w=0.5u l=9.65u b=1 ps=0.7u
xcb3g5_2 g3g5_2 VSS cap_cmim w=16u l=16u
xp3g5_4 g3g5_4 EN_3G5_4_N VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
xrd3g5_4 g3g5_4 VSS VSS rhigh w=0.5u l=3.9u b=1 ps=0.7u
xru3g5_4 VDD g3g5_4 VSS rhigh w=0.5u l=4.525u b=1 ps=0.7u
xcb3g5_4 g3g5_4 VSS cap_cmim w=22.6u l=22.6u
* 5.2 GHz
xp5g2 g5g2 EN_5G2_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd5g2 g5g2 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru5g2 VDD g5g2 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb5g2 g5g2 VSS cap_cmim w=11.3u l=11.3u
xp5g2_1 g5g2_1 EN_5G2_1_N VDD VDD sg13_lv_pmos w=4u l=0.13u
xrd5g2_1 g5g2_1 VSS VSS rhigh w=0.5u l=17.4u b=1 ps=0.7u
xru5g2_1 VDD g5g2_1 VSS rhigh w=0.5u l=19.9u b=1 ps=0.7u
xcb5g2_1 g5g2_1 VSS cap_cmim w=11.3u l=11.3u
xp5g2_2 g5g2_2 EN_5G2_2_N VDD VDD sg13_lv_pmos w=8u l=0.13u
xrd5g2_2 g5g2_2 VSS VSS rhigh w=0.5u l=8.4u b=1 ps=0.7u
xru5g2_2 VDD g5g2_2 VSS rhigh w=0.5u l=9.65u b=1 ps=0.7u
xcb5g2_2 g5g2_2 VSS cap_cmim w=16u l=16u
xp5g2_4 g5g2_4 EN_5G2_4_N VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
xrd5g2_4 g5g2_4 VSS VSS rhigh w=0.5u l=3.9u b=1 ps=0.7u
xru5g2_4 VDD g5g2_4 VSS rhigh w=0.5u l=4.525u b=1 ps=0.7u
xcb5g2_4 g5g2_4 VSS cap_cmim w=22.6u l=22.6u

* tank switches
* 30 um fingers, as a switch gate carries no signal, in an even count so that every drain strip lies between sources
* fixed tank capacitance with the 3 nH load: 2.4 GHz
xcflo LOAD_LO VSS cap_cmim w=28.2u l=26.8u
* 1.15 pF moves LOAD_LO from 2.4 to 1.9 GHz, 240 um keeps the branch Q above 30
xclo LOAD_LO swlo cap_cmim w=29.5u l=26u
xswlo swlo CAP_LO_EN VSS VSS sg13_lv_nmos w=240u l=0.13u ng=8
* fixed tank capacitance with the 2 nH load
xcfhi LOAD_HI VSS cap_cmim w=6.5u l=6.5u
* 0.71 pF moves LOAD_HI from 5.2 to 3.5 GHz, 300 um keeps the branch Q above 30
xchi LOAD_HI swhi cap_cmim w=22.3u l=21u
xswhi swhi CAP_HI_EN VSS VSS sg13_lv_nmos w=300u l=0.13u ng=10
* 20 kohm rests an open switch's drain at VSS, where the switch already holds it while closed
* A drain resting at VDD rode at VDD plus the coupled tank swing, beyond the 1.5 V allowed across the switch.
* At VSS a large swing pumps the drain up through the switch's own reverse conduction, and the open drain
* has nothing to recharge after a band change, so the tank does not drift.
xrlo swlo VSS VSS rppd w=0.5u l=38u
xrhi swhi VSS VSS rppd w=0.5u l=38u

.ends lna_cascode_bank
