.subckt coil A B l=1n f_low=1.9g f_high=5.2g
.param x_low={6.283185307*f_low*l} x_high={6.283185307*f_high*l}
* series and shunt loss give Q 10 at f_low and at f_high, and more between
.param r_shunt={10*(x_low+x_high)} r_series={x_low*x_high/(10*(x_low+x_high))}
L1 A mid {l}
R1 mid B {r_series}
R2 A B {r_shunt}
.ends coil
