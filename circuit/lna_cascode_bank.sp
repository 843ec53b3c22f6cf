.subckt lna_cascode_bank CASC LOAD_LO LOAD_HI EN_1G9 EN_2G4 EN_3G5 EN_5G2 CAP_LO_EN CAP_HI_EN VDD VSS
* low-band cascodes small to keep CASC light, the 5.2 GHz one wide for its pole
* cells of four 7.5 um fingers, repeated to share the gate offset resistance
xm4a LOAD_LO g4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm4b LOAD_LO g4 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm3a LOAD_LO g3 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm3b LOAD_LO g3 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm2a LOAD_HI g2 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm2b LOAD_HI g2 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm2c LOAD_HI g2 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm1a LOAD_HI g1 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm1b LOAD_HI g1 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm1c LOAD_HI g1 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1
xm1d LOAD_HI g1 CASC VSS sg13_lv_nmos w=30u l=0.13u ng=4 rfmode=1

* gate drive
* the diode lifts a gate to 0.6 V in about 6 ns, and 7.3 kohm lets it fall
xr4 EN_1G9 g4 VSS rppd w=0.5u l=14u
xr3 EN_2G4 g3 VSS rppd w=0.5u l=14u
xr2 EN_3G5 g2 VSS rppd w=0.5u l=14u
xr1 EN_5G2 g1 VSS rppd w=0.5u l=14u
xd4 EN_1G9 EN_1G9 g4 VSS sg13_lv_nmos w=4u l=0.13u
xd3 EN_2G4 EN_2G4 g3 VSS sg13_lv_nmos w=4u l=0.13u
xd2 EN_3G5 EN_3G5 g2 VSS sg13_lv_nmos w=4u l=0.13u
xd1 EN_5G2 EN_5G2 g1 VSS sg13_lv_nmos w=4u l=0.13u
* 8.3 kohm to VDD rests an off gate near 0.55 V, about level with CASC
* An off cascode on the active tank sees the tank's peak less this level across its gate, which a gate
* near 0.2 V put beyond 1.5 V under a large tone. An accumulated gate also halves the kit's
* nonquasistatic time step at the cold corners.
xru4 VDD g4 VSS rppd w=0.5u l=16u
xru3 VDD g3 VSS rppd w=0.5u l=16u
xru2 VDD g2 VSS rppd w=0.5u l=16u
xru1 VDD g1 VSS rppd w=0.5u l=16u
* 1.5 pF bypass holds each gate under 26 ohm from 4 GHz up, more slows the handover of CASC
xcb4 g4 VSS cap_cmim w=32u l=32u
xcb3 g3 VSS cap_cmim w=32u l=32u
xcb2 g2 VSS cap_cmim w=32u l=32u
xcb1 g1 VSS cap_cmim w=32u l=32u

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
