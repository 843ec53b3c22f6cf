compression_1g9: one tone through aster_bank in the 1.9 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={0} band0_level={0} tone_hz=1.9g tone_dbm=-40

.include compression_fixture.sp
.end
