power: supply current of aster_bank in every band and gain state
.include ../circuit/aster_bank.sp
.include ../build/lna_sequencer.spice
.param vdd=1.2 iref_a=50u
.csparam logic_high={vdd}

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref {iref_a}
rref iref 0 1meg

* normal mode, sequencer held in reset
vband1 band1_drive 0 0
vband0 band0_drive 0 0
vgain1 gain1_drive 0 0
vgain0 gain0_drive 0 0
vtest test_drive 0 0
vstep step_drive 0 0
vrst rst_drive 0 0
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rtest test_drive test 1k
rstep step_drive step 1k
rrst rst_drive rst_n 1k

* 50 ohm ports with pad capacitance
rsource rfin 0 50
cpad_in rfin 0 50f
rload rfout 0 50
cpad_out rfout 0 50f

* tester on the test pin
ctester test_out 0 10p
rtester test_out 0 1meg

xdut rfin rfout test_out iref band1 band0 gain1 gain0 test step rst_n vdd 0 vss_rf aster_bank
.include vss_rf_bondwire.sp

.options klu
.control
set worst_mw = 0
set iref_low_v = 10
set iref_high_v = -10
foreach band1 0 1
  foreach band0 0 1
    let band1_v = $band1*logic_high
    let band0_v = $band0*logic_high
    alter vband1 dc = $&band1_v
    alter vband0 dc = $&band0_v
    foreach gain1 0 1
      foreach gain0 0 1
        let gain1_v = $gain1*logic_high
        let gain0_v = $gain0*logic_high
        alter vgain1 dc = $&gain1_v
        alter vgain0 dc = $&gain0_v
        op
        * the IREF source is counted at its full value, the 1 Mohm leak included
        let power_mw = 1000*(-i(vdd) + @iref[dc])*v(vdd)
        let iref_v = v(iref)
        echo "BAND $band1$band0 GAIN $gain1$gain0: $&power_mw mW"
        if power_mw > $worst_mw
          set worst_mw = $&power_mw
        end
        if iref_v < $iref_low_v
          set iref_low_v = $&iref_v
        end
        if iref_v > $iref_high_v
          set iref_high_v = $&iref_v
        end
      end
    end
  end
end
echo "worst_mw = $worst_mw"
echo "iref_low_v = $iref_low_v"
echo "iref_high_v = $iref_high_v"
.endc
.end
