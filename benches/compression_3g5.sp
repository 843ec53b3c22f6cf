compression_3g5: one tone through aster_bank in the 3.5 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={vdd} band0_level={0} tone_hz=3.5g tone_dbm=-40

.include compression_fixture.sp
.end
