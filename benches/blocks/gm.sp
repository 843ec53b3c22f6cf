lna_gm block testbench
.param vdd=1.2
vdd vdd 0 {vdd}

* fixed gate bias, 0.52 V for 5.4 mA at tt; 50 ohm source through the gate coils, Ls as its series resistance
vbias vb_gm 0 0.52
rsource lg_out 0 50
rls deg 0 0.7
* CASC held one VGS below VDD, where the on cascode puts it
vcasc vcasc_top 0 0.7
vsense vcasc_top casc 0
xdut lg_out casc deg vb_gm 0 lna_gm

.control
set num_threads=1
dc vbias 0.515 0.525 0.01
let id = i(vsense)
let m0_ma = 0.5e3*(id[0] + id[1])
let gm_ms = 1e3*(id[1] - id[0])/0.01
print m0_ma gm_ms
.endc
.end
