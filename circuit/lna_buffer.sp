.subckt lna_buffer LOAD_LO LOAD_HI VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI OUT_INT RFOUT VDD VSS
* 0.5 pF coupling, three times the follower's gate load, passes 0.75 of the tank's swing to the gate.
* The 1 pF used before passed 0.86 and compressed the follower at -21 dBm in, with the same load on the tank.
xcclo LOAD_LO glo cap_cmim w=18u l=18u
xcchi LOAD_HI ghi cap_cmim w=18u l=18u
* 10.4 kohm gate feeds, 4% of the tank's Q, settle the follower bias in about 10 ns
xrlo VB_SF_LO glo VSS rppd w=0.5u l=20u
xrhi VB_SF_HI ghi VSS rppd w=0.5u l=20u
* four cells of two 25 um fingers at 5 mA drive 50 ohm with about 20 ohm of output resistance
xmfloa VDD glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmflob VDD glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfloc VDD glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmflod VDD glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhia VDD ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhib VDD ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhic VDD ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhid VDD ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
* 5 mA sinks in six 24 um fingers to keep the extracted netlist short
* A 24 um finger carries about 38% more current per um than the bias block's 5 um diode finger,
* so the width is cut from 40 times the diode's to 144 um, which keeps the sink near 5.5 mA.
xsklo OUT_INT VB_SK_LO VSS VSS sg13_lv_nmos w=144u l=0.26u ng=6
xskhi OUT_INT VB_SK_HI VSS VSS sg13_lv_nmos w=144u l=0.26u ng=6
* 25 ohm in series brings the 13 to 25 ohm of the followers to near 50 ohm at RFOUT
xrseries OUT_INT outr VSS rppd w=20u l=1.65u
* 10.1 pF output coupling in two halves, because the kit allows no single MIM over 5625 um2
xcouta outr RFOUT cap_cmim w=58u l=58u
xcoutb outr RFOUT cap_cmim w=58u l=58u
.ends lna_buffer
