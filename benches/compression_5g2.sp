compression_5g2: one tone through aster_bank in the 5.2 GHz state
.include ../circuit/aster_bank.sp
.param vdd=1.2 band1_level={vdd} band0_level={vdd} tone_hz=5.2g tone_dbm=-40

.include compression_fixture.sp
.end
