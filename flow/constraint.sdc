current_design lna_sequencer

set step_period 200.0
set tester_skew 5.0
set enable_settle 20.0

set band_enables [get_ports {en_1g9 en_2g4 en_3g5 en_5g2}]
set segment_lines [get_ports {en_1g9_n en_1g9_1_n en_1g9_2_n en_1g9_4_n
                              en_2g4_n en_2g4_1_n en_2g4_2_n en_2g4_4_n
                              en_3g5_n en_3g5_1_n en_3g5_2_n en_3g5_4_n
                              en_5g2_n en_5g2_1_n en_5g2_2_n en_5g2_4_n}]
set other_enables [get_ports {buf_lo_en buf_hi_en det_en det_en_n}]

# clock
create_clock -name step -period $step_period [get_ports step]

# Input delays count from STEP at the pin, where the tester places every edge, and not from
# the clock's arrival at the counter.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock step -max $tester_skew [get_ports {band[1] band[0] gain[1] gain[0] test}]
set_input_delay -clock step -min 0.0 [get_ports {band[1] band[0] gain[1] gain[0] test}]

# The tester moves RST_N on the falling edge of STEP, so that its release is half a period
# from the edge that clocks the counter and recovery and removal both have that margin.
set_input_delay -clock step -clock_fall -max $tester_skew [get_ports rst_n]
set_input_delay -clock step -clock_fall -min 0.0 [get_ports rst_n]

# analog gate networks
set_load 2.0 $band_enables
# A segment line drives only the gate of one pull-up PMOS and its wire, far less than the input and
# tank switch gates on a band enable.
set_load 0.1 $segment_lines
set_load 0.2 $other_enables

# The transition limit is meant for the band enables but is set on the whole design, because
# repair_design upsizes a driver only for a violation at its own output and not at the port.
set_max_transition 1.0 [current_design]

# There is no minimum output delay, because the analog networks capture nothing.
set_output_delay -clock step -max [expr {$step_period - $enable_settle}] [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
