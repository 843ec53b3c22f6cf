* The tone's frequency and open-circuit amplitude as levels, so that the control block can read them.
* The amplitude is the input port's, behind its own 50 ohm.
vtone_ghz tone_ghz 0 {tone_frequency/1e9}
vtone_emf tone_emf 0 dc 0 sin(0 {tone_amplitude} {tone_frequency})

.options klu
.control
save v(tone_emf) v(rfout) v(tone_ghz)
op
let hz = v(tone_ghz)*1e9
let step = 1/(40*hz)
* The gate feeds and coupling caps settle in about 15 ns. The fundamental is then read over
* 20 whole periods, because ngspice's fourier reads only the last one.
let start = 15n
let stop = start + 20/hz
tran $&step $&stop 0 $&step
let hz = v(tone_ghz)[0]*1e9
let start = 15n
let stop = start + 20/hz
let emf_cos = v(tone_emf)*cos(2*pi*hz*time)
let emf_sin = v(tone_emf)*sin(2*pi*hz*time)
let out_cos = v(rfout)*cos(2*pi*hz*time)
let out_sin = v(rfout)*sin(2*pi*hz*time)
meas tran emf_c integ emf_cos from=$&start to=$&stop
meas tran emf_s integ emf_sin from=$&start to=$&stop
meas tran out_c integ out_cos from=$&start to=$&stop
meas tran out_s integ out_sin from=$&start to=$&stop
meas tran out_peak_v max v(rfout) from=$&start to=$&stop
meas tran out_trough_v min v(rfout) from=$&start to=$&stop
let window = stop - start
let emf_v = 2*sqrt(emf_c^2 + emf_s^2)/window
let out_v = 2*sqrt(out_c^2 + out_s^2)/window
let gain_db = 20*log10(2*out_v/emf_v)
let source_dbm = 10*log10(emf_v^2/(8*50)/1e-3)
let out_dbm = 10*log10(out_v^2/(2*50)/1e-3)
print source_dbm out_dbm gain_db out_v out_peak_v out_trough_v
.endc
