stress: peak terminal voltages of the devices on CASC and the loads under a large tone
.include ../circuit/aster_bank.sp
.param vdd=1.2 tone_dbm=-10 high_band=0
.param band1_level={vdd*high_band} band0_level={vdd}

.include band_fixture.sp

* tone at the input port from the settled operating point, available power into 50 ohm
* These follow the include, as the later .param replaces the fixture's silent port.
.param tone_frequency={2.4g + 2.8g*high_band}
.param tone_amplitude={sqrt(0.4*10**(tone_dbm/10))}

* KLU breaks .noise, add no .noise to this deck
* Trapezoidal integration stopped the 5.2 GHz state at ss_cold with too small a time step, and gear
* integration read the 2.4 GHz state's peaks within 1 mV of it.
.options klu method=gear

* The gate feeds and the tone's rectification settle the rest levels within about 10 ns, so only the
* last 2 ns are kept. A 42 ns run read the same peak within 3 mV at ff_cold, and a 5 ps bound read every
* peak within 2 mV of this 10 ps one.
.tran 10p 12n 10n 10p
.control
set num_threads=1
save v(vdd) v(xdut.xamplifier.casc) v(xdut.xamplifier.deg) v(xdut.xamplifier.xgm.gate)
+ v(xdut.load_lo) v(xdut.load_hi)
+ v(xdut.xamplifier.xcascode.g1g9) v(xdut.xamplifier.xcascode.g1g9_1) v(xdut.xamplifier.xcascode.g1g9_2) v(xdut.xamplifier.xcascode.g1g9_4) v(xdut.xamplifier.xcascode.g2g4) v(xdut.xamplifier.xcascode.g2g4_1) v(xdut.xamplifier.xcascode.g2g4_2) v(xdut.xamplifier.xcascode.g2g4_4)
+ v(xdut.xamplifier.xcascode.g3g5) v(xdut.xamplifier.xcascode.g3g5_1) v(xdut.xamplifier.xcascode.g3g5_2) v(xdut.xamplifier.xcascode.g3g5_4) v(xdut.xamplifier.xcascode.g5g2) v(xdut.xamplifier.xcascode.g5g2_1) v(xdut.xamplifier.xcascode.g5g2_2) v(xdut.xamplifier.xcascode.g5g2_4)
+ v(xdut.xamplifier.xcascode.swlo) v(xdut.xamplifier.xcascode.swhi)
+ v(xdut.xamplifier.cap_lo_en) v(xdut.xamplifier.cap_hi_en)
+ v(xdut.xbuffer.glo) v(xdut.xbuffer.ghi) v(xdut.out_int) v(rfout)

set peak_value = 0
set substrate_value = 0
set peak_at = none
set peak_state = none
set substrate_at = none
set substrate_state = none

foreach high_band 0 1
  set state = 2.4
  if $high_band = 1
    set state = 5.2
    alterparam high_band=1
    reset
  end
  run

  * drain, gate and source of each device, every body on VSS
  let m0_d = v(xdut.xamplifier.casc)
  let m0_g = v(xdut.xamplifier.xgm.gate)
  let m0_s = v(xdut.xamplifier.deg)
  let m1g9_d = v(xdut.load_lo)
  let m1g9_g = v(xdut.xamplifier.xcascode.g1g9)
  let m1g9_s = v(xdut.xamplifier.casc)
  let m1g9_1_d = v(xdut.load_lo)
  let m1g9_1_g = v(xdut.xamplifier.xcascode.g1g9_1)
  let m1g9_1_s = v(xdut.xamplifier.casc)
  let m1g9_2_d = v(xdut.load_lo)
  let m1g9_2_g = v(xdut.xamplifier.xcascode.g1g9_2)
  let m1g9_2_s = v(xdut.xamplifier.casc)
  let m1g9_4_d = v(xdut.load_lo)
  let m1g9_4_g = v(xdut.xamplifier.xcascode.g1g9_4)
  let m1g9_4_s = v(xdut.xamplifier.casc)
  let m2g4_d = v(xdut.load_lo)
  let m2g4_g = v(xdut.xamplifier.xcascode.g2g4)
  let m2g4_s = v(xdut.xamplifier.casc)
  let m2g4_1_d = v(xdut.load_lo)
  let m2g4_1_g = v(xdut.xamplifier.xcascode.g2g4_1)
  let m2g4_1_s = v(xdut.xamplifier.casc)
  let m2g4_2_d = v(xdut.load_lo)
  let m2g4_2_g = v(xdut.xamplifier.xcascode.g2g4_2)
  let m2g4_2_s = v(xdut.xamplifier.casc)
  let m2g4_4_d = v(xdut.load_lo)
  let m2g4_4_g = v(xdut.xamplifier.xcascode.g2g4_4)
  let m2g4_4_s = v(xdut.xamplifier.casc)
  let m3g5_d = v(xdut.load_hi)
  let m3g5_g = v(xdut.xamplifier.xcascode.g3g5)
  let m3g5_s = v(xdut.xamplifier.casc)
  let m3g5_1_d = v(xdut.load_hi)
  let m3g5_1_g = v(xdut.xamplifier.xcascode.g3g5_1)
  let m3g5_1_s = v(xdut.xamplifier.casc)
  let m3g5_2_d = v(xdut.load_hi)
  let m3g5_2_g = v(xdut.xamplifier.xcascode.g3g5_2)
  let m3g5_2_s = v(xdut.xamplifier.casc)
  let m3g5_4_d = v(xdut.load_hi)
  let m3g5_4_g = v(xdut.xamplifier.xcascode.g3g5_4)
  let m3g5_4_s = v(xdut.xamplifier.casc)
  let m5g2_d = v(xdut.load_hi)
  let m5g2_g = v(xdut.xamplifier.xcascode.g5g2)
  let m5g2_s = v(xdut.xamplifier.casc)
  let m5g2_1_d = v(xdut.load_hi)
  let m5g2_1_g = v(xdut.xamplifier.xcascode.g5g2_1)
  let m5g2_1_s = v(xdut.xamplifier.casc)
  let m5g2_2_d = v(xdut.load_hi)
  let m5g2_2_g = v(xdut.xamplifier.xcascode.g5g2_2)
  let m5g2_2_s = v(xdut.xamplifier.casc)
  let m5g2_4_d = v(xdut.load_hi)
  let m5g2_4_g = v(xdut.xamplifier.xcascode.g5g2_4)
  let m5g2_4_s = v(xdut.xamplifier.casc)
  let swlo_d = v(xdut.xamplifier.xcascode.swlo)
  let swlo_g = v(xdut.xamplifier.cap_lo_en)
  let swlo_s = 0*time
  let swhi_d = v(xdut.xamplifier.xcascode.swhi)
  let swhi_g = v(xdut.xamplifier.cap_hi_en)
  let swhi_s = 0*time
  let mflo_d = v(vdd)
  let mflo_g = v(xdut.xbuffer.glo)
  let mflo_s = v(xdut.out_int)
  let mfhi_d = v(vdd)
  let mfhi_g = v(xdut.xbuffer.ghi)
  let mfhi_s = v(xdut.out_int)

  echo "$state GHz state, peak volts: device ds gs gd db sb gb"
  foreach device m0 m1g9 m1g9_1 m1g9_2 m1g9_4 m2g4 m2g4_1 m2g4_2 m2g4_4 m3g5 m3g5_1 m3g5_2 m3g5_4 m5g2 m5g2_1 m5g2_2 m5g2_4 swlo swhi mflo mfhi
    let ds = vecmax(abs({$device}_d - {$device}_s))
    let gs = vecmax(abs({$device}_g - {$device}_s))
    let gd = vecmax(abs({$device}_g - {$device}_d))
    let db = vecmax(abs({$device}_d))
    let sb = vecmax(abs({$device}_s))
    let gb = vecmax(abs({$device}_g))
    echo "$state GHz $device $&ds $&gs $&gd $&db $&sb $&gb"
    if ds > $peak_value
      set peak_value = $&ds
      set peak_at = "$device drain to source"
      set peak_state = $state
    end
    if gs > $peak_value
      set peak_value = $&gs
      set peak_at = "$device gate to source"
      set peak_state = $state
    end
    if gd > $peak_value
      set peak_value = $&gd
      set peak_at = "$device gate to drain"
      set peak_state = $state
    end
    if db > $substrate_value
      set substrate_value = $&db
      set substrate_at = "$device drain to bulk"
      set substrate_state = $state
    end
    if sb > $substrate_value
      set substrate_value = $&sb
      set substrate_at = "$device source to bulk"
      set substrate_state = $state
    end
    if gb > $substrate_value
      set substrate_value = $&gb
      set substrate_at = "$device gate to bulk"
      set substrate_state = $state
    end
  end
  let rfout_peak = vecmax(abs(v(rfout)))
  echo "$state GHz state, RFOUT peak $&rfout_peak V"
end

echo "largest channel or oxide peak: $peak_at, $peak_state GHz state"
echo "largest substrate peak: $substrate_at, $substrate_state GHz state"
let peak_v = $peak_value
let substrate_peak_v = $substrate_value
print peak_v substrate_peak_v
.endc
.end
