* bare bondwires from the board to the die, with no damping across them
.param vdd_bondwire=1n vss_bondwire=0.3n
lbond_vdd vdd vdd_die {vdd_bondwire}
lbond_vss vss_die 0 {vss_bondwire}
