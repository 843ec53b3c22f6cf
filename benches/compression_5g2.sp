compression_5g2: one tone through aster_bank in the 5.2 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={vdd} band0_level={vdd} tone_hz=5.2g tone_dbm=-40

.include band_fixture.sp

* the tone follows the include, as the later .param replaces the fixture's silent port
.param tone_frequency={tone_hz} tone_amplitude={sqrt(0.4*10**(tone_dbm/10))}

.include compression_measure.sp
.end
