.subckt lna_gm LG_OUT CASC DEG VB_GM VSS
* dc block, 5.4 pF keeps its reactance under 6 ohm at 5.2 GHz
xcin LG_OUT gate cap_cmim w=60u l=60u
* 5.2 kohm bias feed, far above the 50 ohm match, recovers the gate in 30 ns after a band change
xrbias VB_GM gate VSS rppd w=0.5u l=10u
* eight cells of 32 fingers of 2 um, 6.3 uA/um puts gm/Id near 14 at 3.2 mA
* each cell carries its own 40 ohm gate offset resistance, so eight in parallel cut its noise to 5 ohm
xm0a CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0b CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0c CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0d CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0e CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0f CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0g CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
xm0h CASC gate DEG VSS sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
* gate and drain straps across the 64 fingers
xcgate gate VSS cparasitic c=15f
xcdrain CASC VSS cparasitic c=15f
.ends lna_gm
