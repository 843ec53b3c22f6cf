compression_1g9: one tone through aster_bank in the 1.9 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={0} band0_level={0} tone_hz=1.9g tone_dbm=-40

.include band_fixture.sp

* the tone follows the include, as the later .param replaces the fixture's silent port
.param tone_frequency={tone_hz} tone_amplitude={sqrt(0.4*10**(tone_dbm/10))}

.include compression_measure.sp
.end
