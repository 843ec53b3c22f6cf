lna_cascode_bank block testbench
.param vdd=1.2
vdd vdd 0 {vdd}

* 5.2 GHz state at full gain, loads at VDD through the coils' series resistance
ven52 en52_n 0 0
voff off_n 0 {vdd}
rlo vdd load_lo 2
rhi vdd load_hi 2.6
* M0 as a 5 mA sink with a 1 A AC probe at CASC
isink casc 0 dc 5m ac 1
xdut casc load_lo load_hi off_n off_n off_n en52_n
+ off_n off_n off_n off_n off_n off_n off_n off_n off_n en52_n en52_n en52_n
+ 0 vdd vdd 0 lna_cascode_bank

.control
set num_threads=1
ac lin 1 5.2g 5.2g
* the sink draws its AC current out of CASC
let y = -1/v(casc)
let c_casc_ff = 1e15*imag(y)/(2*pi*5.2e9)
let r_casc_ohm = 1/real(y)
print c_casc_ff r_casc_ohm
.endc
.end
