.subckt lna_buffer LOAD_LO LOAD_HI VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI OUT_INT RFOUT VDD VSS
* 1 pF coupling, about six times the follower's gate load, passes 0.86 of the tank's swing to the gate.
* Halving it raised the input P1dB by 0.5 to 0.8 dB but cost 1 dB of S21, which the package work needs.
xcclo LOAD_LO glo cap_cmim w=26u l=26u
xcchi LOAD_HI ghi cap_cmim w=26u l=26u
* 10.4 kohm gate feeds, 4% of the tank's Q, settle the follower bias in about 15 ns
xrlo VB_SF_LO glo VSS rppd w=0.5u l=20u
xrhi VB_SF_HI ghi VSS rppd w=0.5u l=20u
* four cells of two 25 um fingers at 5.5 mA, their drains on fdrain
xmfloa fdrain glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmflob fdrain glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfloc fdrain glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmflod fdrain glo OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhia fdrain ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhib fdrain ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhic fdrain ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
xmfhid fdrain ghi OUT_INT VSS sg13_lv_nmos w=50u l=0.13u ng=2 rfmode=1
* 5.5 mA sinks in six 24 um fingers to keep the extracted netlist short
* A 24 um finger carries about 38% more current per um than the bias block's 5 um diode finger,
* so the width is cut from 40 times the diode's to 144 um, which keeps the sink near 5.5 mA.
xsklo OUT_INT sglo VSS VSS sg13_lv_nmos w=144u l=0.26u ng=6
xskhi OUT_INT sghi VSS VSS sg13_lv_nmos w=144u l=0.26u ng=6
* 25 ohm in series brings the 10 to 19 ohm of the followers to near 50 ohm at RFOUT
xrseries OUT_INT outr VSS rppd w=20u l=1.65u
* 10.1 pF output coupling in two halves, because the kit allows no single MIM over 5625 um2
xcouta outr RFOUT cap_cmim w=58u l=58u
xcoutb outr RFOUT cap_cmim w=58u l=58u
* 24 ohm in the follower drains. The drop across it falls as the follower current falls, and the 1.1 pF
* caps pass it to the sink gates, so the sink takes up the load current that the follower gives up.
* The follower no longer cuts off on the negative swing, and its output resistance falls by about a third.
xrdrain VDD fdrain VSS rppd w=20u l=1.6u
xcsklo sglo fdrain cap_cmim w=27u l=27u
xcskhi sghi fdrain cap_cmim w=27u l=27u
* 2.6 kohm gate feeds settle the sink bias in about 4 ns
xrsklo VB_SK_LO sglo VSS rppd w=0.5u l=5u
xrskhi VB_SK_HI sghi VSS rppd w=0.5u l=5u
.ends lna_buffer
