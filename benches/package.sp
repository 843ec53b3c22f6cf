package: stability and match of aster_bank through the package's bondwires in every band state
.include ../circuit/aster_bank.sp
.include ../build/lna_sequencer.spice
.param vdd=1.2 band1_level=0 band0_level=0
.csparam logic_high={vdd}
.include pins.sp

xdut rfin rfout test_out iref band1 band0 gain1 gain0 test step rst_n vdd_die vss_die vss_rf aster_bank
.include vss_rf_bondwire.sp
.include package_model.sp

.options sparse
.control
* A word that begins with a digit reads as a number in the control language, so each name keeps its underscore.
set states = ( _1g9 _2g4 _3g5 _5g2 )
set centres = ( 1.9e9 2.4e9 3.5e9 5.2e9 )
set band1_levels = ( 0 0 1 1 )
set band0_levels = ( 0 1 0 1 )
let index = 0
foreach state $states
  let index = index + 1
  let band1_v = $band1_levels[$&index]*logic_high
  let band0_v = $band0_levels[$&index]*logic_high
  alter vband1 dc = $&band1_v
  alter vband0 dc = $&band0_v
  let centre = $centres[$&index]
  let low = centre - 50e6
  let high = centre + 50e6

  * stability over the whole range
  sp dec 100 0.1g 10g
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_min = vecmin(rollett)
  let at_min = (real(rollett) le k_min)*real(frequency)
  let k_min_ghz = vecmax(at_min)/1e9
  echo "k_min$state = $&k_min"
  echo "k_min_ghz$state = $&k_min_ghz"

  * input match over the band
  sp lin 11 $&low $&high
  let s11 = vecmax(db(s_1_1))
  echo "s11$state = $&s11"

  * gain at the centre
  * ngspice gives one point for lin 2, so a third point above the centre is swept and not read
  sp lin 3 $&centre $&high
  let s21 = db(s_2_1)
  let s21_centre = s21[0]
  echo "s21$state = $&s21_centre"
end
.endc
.end
