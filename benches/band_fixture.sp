.include ../build/lna_sequencer.spice
.include pins.sp

xdut rfin rfout test_out iref band1 band0 gain1 gain0 test step rst_n vdd 0 vss_rf aster_bank
.include vss_rf_bondwire.sp
