gain_steps: attenuation, match, stability and noise of aster_bank in every band and gain state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level=0 band0_level=0
.csparam logic_high={vdd}

.include band_fixture.sp

* Every analysis finds its operating point again, and the direct attempt fails and falls back on gmin
* stepping each time, so noopiter starts with gmin stepping. It gives the same figures in half the time.
.options sparse noopiter
.control
set db = db
set curve_file = db.dat
foreach band1 0 1
  foreach band0 0 1
    let band1_v = $band1*logic_high
    let band0_v = $band0*logic_high
    alter vband1 dc = $&band1_v
    alter vband0 dc = $&band0_v
    * A word that begins with a digit reads as a number in the control language, so each name keeps its underscore.
    if $band1 = 0
      if $band0 = 0
        set state = _1g9
        set centre = 1.9e9
      else
        set state = _2g4
        set centre = 2.4e9
      end
    else
      if $band0 = 0
        set state = _3g5
        set centre = 3.5e9
      else
        set state = _5g2
        set centre = 5.2e9
      end
    end
    set k_worst = 1e9
    set s11_worst = -1e9

    * Gray gain codes 00 01 11 10, from full gain down in 6 dB steps
    foreach step 0 6 12 18
      set gain1 = 0
      set gain0 = 0
      if $step = 6
        set gain0 = 1
      end
      if $step = 12
        set gain1 = 1
        set gain0 = 1
      end
      if $step = 18
        set gain1 = 1
      end
      let gain1_v = $gain1*logic_high
      let gain0_v = $gain0*logic_high
      alter vgain1 dc = $&gain1_v
      alter vgain0 dc = $&gain0_v
      set suffix = _$step
      let low = $centre - 50e6
      let high = $centre + 50e6
      let noise_low = $centre - 1e6
      let noise_high = $centre + 1e6

      * stability over the whole range, at half the band testbenches' density, as K stays far above 1 in every step
      sp dec 50 0.1g 10g
      let delta = s_1_1*s_2_2 - s_1_2*s_2_1
      let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
      let k_min = vecmin(rollett)
      echo "k_min$state$suffix$db = $&k_min"
      if k_min < $k_worst
        set k_worst = $&k_min
      end

      * input match over the band
      sp lin 11 $&low $&high
      let s11 = vecmax(db(s_1_1))
      echo "s11$state$suffix$db = $&s11"
      if s11 > $s11_worst
        set s11_worst = $&s11
      end

      * gain at the centre
      * ngspice gives one point for lin 2, so a third point above the centre is swept and not read
      sp lin 3 $centre $&high
      let s21_all = db(s_2_1)
      let s21 = s21_all[0]
      echo "s21$state$suffix$db = $&s21"
      if $step = 0
        set s21_full = $&s21
      else
        let attenuation = $s21_full - s21
        echo "attenuation$state$suffix$db = $&attenuation"
      end

      * noise figure referred to 290 K, the port resistances are noiseless
      noise v(rfout) vin lin 3 $&noise_low $&noise_high 1
      setplot previous
      let nf = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
      echo "nf$state$suffix$db = $&nf"

      * S21 curves of the 5.2 GHz state for the datasheet, after every figure so that no plot name moves
      if $band1 = 1
        if $band0 = 1
          sp lin 131 0.5g 7g
          let s21_curve = db(s_2_1)
          wrdata gain_steps_5g2$suffix$curve_file s21_curve
        end
      end

      * Each analysis keeps every node of the extracted core, some 0.5 GB a step, so the step's plots go.
      destroy all
    end
    echo "k_min$state = $k_worst"
    echo "s11$state = $s11_worst"
  end
end
.endc
.end
