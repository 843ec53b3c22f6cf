.subckt lna_gm LG_OUT CASC DEG VB_GM VSS
* dc block, 5.4 pF keeps its reactance under 6 ohm at 5.2 GHz
xcin LG_OUT gate cap_cmim w=60u l=60u
* 2.6 kohm bias feed, far above the 50 ohm match, recovers the gate in 16 ns after a band change
xrbias VB_GM gate VSS rppd w=0.5u l=5u
* seven cells of six 10 um fingers at 5 mA, the current that brings the 5.2 GHz noise of M0 and the cascode down
* each cell carries its own 40 ohm gate offset resistance, so seven in parallel cut its noise to 6 ohm
* 10 um fingers keep the extracted transistor at 42 devices
xm0a CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xm0b CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xm0c CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xm0d CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xm0e CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xm0f CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
xm0g CASC gate DEG VSS sg13_lv_nmos w=60u l=0.13u ng=6 rfmode=1
.ends lna_gm
