.subckt lna_detector DET_IN IB_DET DET_EN DET_EN_N TEST_OUT VDD VSS

* current references from IB_DET
* 10 uA into a pmos diode of four 2 um fingers
xmpref IB_DET IB_DET VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
* follower source, 12 times the reference
xmpfol follower IB_DET VDD VDD sg13_lv_pmos w=96u l=0.5u ng=48
* half the reference into the nmos diode that sets the rectifier current
xmpdiode sinkref IB_DET VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
xmndiode sinkref sinkref VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xmnsink filter sinkref VSS VSS sg13_lv_nmos w=4u l=1u ng=2
* twice the reference into the preamplifier's replica, 1/50 of it
xmpamp ampref IB_DET VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8
xmnamp ampref ampref VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* preamplifier
* 0.2 pF coupling and the 20 kohm bias feed load OUT_INT with about 50 fF
xcin DET_IN amp_gate cap_cmim w=11u l=12u
xrbias ampref amp_gate VSS rppd w=0.5u l=40u
* 1 mA in 20 um and 520 ohm give a gain near 6, and 3 at 5.2 GHz
xmamp amp_out amp_gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
xrload VDD amp_out VSS rppd w=2u l=4u

* rectifier
* 0.2 pF tap, ten times the anode's own capacitance
xctap amp_out anode cap_cmim w=11u l=12u
* anode held near VDD/2 from a 10 kohm divider through 21 kohm, switched off outside test mode
xmpdiv divider_top DET_EN_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xrdivtop divider_top anode_bias VSS rppd w=0.5u l=40u
xrdivbottom anode_bias VSS VSS rppd w=0.5u l=40u
xranode anode_bias anode VSS rppd w=0.5u l=40u
xdrect anode filter VSS schottky_nbl1 l=1u w=0.3u
* 0.25 pF holds the RF ripple down, and with the diode's 5 kohm at 5 uA its time constant is only 1.3 ns
xcfilter filter VSS cap_cmim w=13u l=13u

* follower onto the test pin
* pmos follower at 120 uA, bulk to source so it tracks the filter with no body effect
xmfol VSS filter follower follower sg13_lv_pmos w=20u l=0.13u ng=10
xmtgn follower DET_EN TEST_OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmtgp follower DET_EN_N TEST_OUT VDD sg13_lv_pmos w=16u l=0.13u ng=4
.ends lna_detector
