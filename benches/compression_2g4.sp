compression_2g4: one tone through aster_bank in the 2.4 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={0} band0_level={vdd} tone_hz=2.4g tone_dbm=-40

.include compression_fixture.sp
.end
