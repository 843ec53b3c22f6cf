.subckt lna_bias IREF VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS
xcore IREF VB_GM VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS lna_bias_core
.ends lna_bias

* VB_DRIVE is the level shift output, joined to VB_GM in lna_bias and kept apart in the bias_loop testbench to break the replica loop
.subckt lna_bias_core IREF VB_DRIVE VB_GM VB_SF_LO VB_SF_HI VB_SK_LO VB_SK_HI IB_DET BUF_LO_EN BUF_HI_EN DET_EN VDD VSS

* reference input
* IREF sinks into a long-channel diode, whose mirrors feed the replica and the pmos reference,
* so that no current in the block depends on the matching of a single short-channel finger
xmin IREF IREF VSS VSS sg13_lv_nmos w=20u l=2u ng=4
xmpgsink pg IREF VSS VSS sg13_lv_nmos w=20u l=2u ng=4
* ten 4 um fingers at 5 uA each
xmpref pg pg VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10
xcpg pg VDD cap_cmim w=20u l=20u

* replica of M0
* four repeated 5 um fingers share 180 uA from the pmos reference, so that four draws of
* mismatch average out, where one finger spread M0's current by 7.7% a sigma
* M0's 10 um fingers carry about 20% more current per um than these fingers at the same gate voltage,
* which sets M0 near 4.4 mA in the low band and 4.7 mA in the high band at tt
xmfeed feed pg VDD VDD sg13_lv_pmos w=144u l=0.5u ng=36
xmrepa x VB_GM srep VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmrepb x VB_GM srep VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmrepc x VB_GM srep VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmrepd x VB_GM srep VSS sg13_lv_nmos w=5u l=0.13u ng=1
* 21 times the 0.44 ohm of the degeneration coil
xrrep srep VSS VSS rppd w=20u l=0.44u
* cascode gate at VDD puts x where CASC sits under the on cascode
xmrcas feed VDD x VSS sg13_lv_nmos w=4u l=0.13u ng=1
* 0.2 V level shift keeps the cascode above its saturation voltage and the feed pmos out of triode at ss_cold
xrshift feed VB_DRIVE VSS rppd w=0.5u l=19u
xmshsink VB_DRIVE nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=8
* dominant pole of the replica loop
xccomp feed VSS cap_cmim w=50u l=50u
* bypass, second pole well above crossover
xcbyp VB_GM VSS cap_cmim w=26u l=26u

* nmos reference for the level shift sink and IB_DET
xmpnb nbias pg VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3
xmnb nbias nbias VSS VSS sg13_lv_nmos w=6u l=2u ng=6
* IB_DET, 4 of the 6 diode fingers
xmibdet ibd nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xmibsw IB_DET DET_EN ibd VSS sg13_lv_nmos w=2u l=0.13u ng=1

* low band sink and follower bias
xenlo BUF_LO_EN offsklo offsflo VDD VSS lna_bias_enable
* 25 fingers against the reference's 10, 125 uA
xmpsklo sklo pg VDD VDD sg13_lv_pmos w=100u l=0.5u ng=25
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
xmpskhi skhi pg VDD VDD sg13_lv_pmos w=100u l=0.5u ng=25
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
xcfeed feed VSS cparasitic c=10f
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
