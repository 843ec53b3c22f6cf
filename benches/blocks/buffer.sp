lna_buffer block testbench
.param vdd=1.2
vdd vdd 0 {vdd}

* high branch on at fixed biases, 0.95 V on the follower gates and 0.545 V on the sink for 5.1 mA at tt
* the loads sit at VDD as the coils hold them, the low branch is off
vload load 0 {vdd}
vsf vb_sf_hi 0 0.95
vsk vb_sk_hi 0 0.545
voff off 0 0
* 1 A AC probe into OUT_INT, RFOUT open
iprobe 0 out_int dc 0 ac 1
rrfout rfout 0 1meg
xdut load load off vb_sf_hi off vb_sk_hi out_int rfout vdd 0 lna_buffer

.control
set num_threads=1
op
let follower_ma = -i(vdd)*1e3
let out_int_v = v(out_int)
print follower_ma out_int_v
ac lin 1 5.2g 5.2g
* the parallel form, so that capacitance at OUT_INT does not pass for lower resistance
let r_out_ohm = 1/real(1/v(out_int))
print r_out_ohm
.endc
.end
