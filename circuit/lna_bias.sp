.subckt lna_bias IREF VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS
xcore IREF VB_GM VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS lna_bias_core
.ends lna_bias

* VB_DRIVE is the level shift output, joined to VB_GM in lna_bias and kept apart in the bias_loop testbench to break the replica loop
.subckt lna_bias_core IREF VB_DRIVE VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS

* replica of M0
* one 5 um finger, 1/84 of M0's width
* M0's 10 um fingers carry about 20% more current per um than this finger at the same gate voltage,
* which sets M0 near 5 mA, 5.0 to 5.4 mA over the corners and band states
xmrep x VB_GM srep VSS sg13_lv_nmos w=5u l=0.13u ng=1
* 84 times the 0.44 ohm of the degeneration coil
xrrep srep VSS VSS rppd w=5u l=0.44u
* cascode gate at VDD puts x where CASC sits under the on cascode
xmrcas IREF VDD x VSS sg13_lv_nmos w=1u l=0.13u ng=1
* level shift keeps IREF above x at ff_cold
xmshift VDD IREF VB_DRIVE VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmshsink VB_DRIVE nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=8
* clamps IREF one junction above VDD while the supply ramps, the reference may come first
xmclamp IREF VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* dominant pole of the replica loop
xccomp IREF VSS cap_cmim w=50u l=50u
* bypass, second pole well above crossover
xcbyp VB_GM VSS cap_cmim w=26u l=26u

* copy of the replica into the pmos reference
xmcopy xc VB_GM scopy VSS sg13_lv_nmos w=5u l=0.13u ng=1
xrcopy scopy VSS VSS rppd w=5u l=0.44u
xmccas pg VDD xc VSS sg13_lv_nmos w=1u l=0.13u ng=1
* ten 4 um fingers at 5 uA each, low VSG leaves the copy cascode headroom
xmpref pg pg VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10
xcpg pg VDD cap_cmim w=20u l=20u

* nmos reference for the level shift sink and IB_DET
xmpnb nbias pg VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3
xmnb nbias nbias VSS VSS sg13_lv_nmos w=6u l=2u ng=6
* IB_DET, 4 of the 6 diode fingers
xmibdet ibd nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xmibsw IB_DET DET_EN ibd VSS sg13_lv_nmos w=2u l=0.13u ng=1

* low band sink and follower bias
xenlo BUF_LO_EN offsklo offsflo VDD VSS lna_bias_enable
* 27 fingers against the reference's 10, 130 uA
xmpsklo sklo pg VDD VDD sg13_lv_pmos w=108u l=0.5u ng=27
xmswsklo VB_SK_LO offsklo sklo VDD sg13_lv_pmos w=12u l=0.13u ng=2
* follower replica at 1/40 holds the diode's VDS at OUT_INT
xmdsklo dsklo VB_SK_LO VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1
xmrsflo VB_SK_LO sfrlo dsklo VSS sg13_lv_nmos w=5u l=0.13u ng=2
xmpdsklo VB_SK_LO offsklo VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmswsflo sflo offsflo VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xrtoplo sflo VB_SF_LO VSS rppd w=0.5u l=8.4u
xrbotlo VB_SF_LO VSS VSS rppd w=0.5u l=42.5u
* 84 kohm from VDD rests an off follower gate near 0.25 V instead of ground, out of accumulation,
* where the kit's nonquasistatic RF model needs short time steps at the cold corners.
* The top resistor is 5% longer to keep the on level with it in parallel.
xruplo VDD VB_SF_LO VSS rppd w=0.5u l=160u
* unloaded copy of the divider for the follower replica, so VB_SK does not wait for the follower gate
xrrtoplo sflo sfrlo VSS rppd w=0.5u l=65u
xrrbotlo sfrlo VSS VSS rppd w=0.5u l=320u

* high band sink and follower bias
xenhi BUF_HI_EN offskhi offsfhi VDD VSS lna_bias_enable
xmpskhi skhi pg VDD VDD sg13_lv_pmos w=108u l=0.5u ng=27
xmswskhi VB_SK_HI offskhi skhi VDD sg13_lv_pmos w=12u l=0.13u ng=2
xmdskhi dskhi VB_SK_HI VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1
xmrsfhi VB_SK_HI sfrhi dskhi VSS sg13_lv_nmos w=5u l=0.13u ng=2
xmpdskhi VB_SK_HI offskhi VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmswsfhi sfhi offsfhi VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xrtophi sfhi VB_SF_HI VSS rppd w=0.5u l=8.4u
xrbothi VB_SF_HI VSS VSS rppd w=0.5u l=42.5u
xruphi VDD VB_SF_HI VSS rppd w=0.5u l=160u
* unloaded copy of the divider for the follower replica, so VB_SK does not wait for the follower gate
xrrtophi sfhi sfrhi VSS rppd w=0.5u l=65u
xrrbothi sfrhi VSS VSS rppd w=0.5u l=320u

* wiring
xciref IREF VSS cparasitic c=10f
xcvbgm VB_GM VSS cparasitic c=10f
xcpgw pg VSS cparasitic c=10f
.ends lna_bias_core

.subckt lna_bias_enable EN OFF_SINK OFF_FOLLOWER VDD VSS
* slow rise on n1 delays the off edge by about 2 ns, the on edge passes at once
xmpa n1p EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrdelaya n1p n1 VSS rppd w=0.5u l=10u
xmna n1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcdelaya n1 VSS cap_cmim w=15u l=15u
xmpb n2 n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnb n2 n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpc OFF_SINK n2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmnc OFF_SINK n2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* slow fall on n3 holds the follower bias a further 20 ns
xmpd n3 OFF_SINK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmnd n3 OFF_SINK n3n VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrdelayb n3n VSS VSS rppd w=0.5u l=78u
xcdelayb n3 VSS cap_cmim w=21u l=21u
xmpe OFF_FOLLOWER n3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmne OFF_FOLLOWER n3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends lna_bias_enable
