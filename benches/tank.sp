tank bench: loaded Q of the output tank with the quad and the followers on it
.param fin=12e9
.include $ROOT/benches/fixture.inc

* powered up
Vpd pd 0 0
Xpd pd vos vb_ref iref wake_b hold_b vcc vcc_i vdd_dig 0 power_down

* bias and offset near lock
Xbias iref vb_ref vb_gm wake_b vcc_i 0 bias
Evos vos_n 0 vb_ref 0 1
Voffset vos_n vos 0.17

* tank with its loads
Xcore in_p in_n col_p col_n vos vb_ref vb_gm 0 doubler_core
Xtank col_p col_n vcc_i 0 output_tank
Xbuffer col_p col_n out_p out_n vcc_i 0 output_buffer

* differential test current
Itest_p 0 col_p dc 0 ac 0.5
Itest_n 0 col_n dc 0 ac -0.5

.control
set num_threads=1
save v(col_p) v(col_n)
ac lin 301 10e9 50e9
let zdiff = mag(v(col_p) - v(col_n))
let zpeak = vecmax(zdiff)
let zhalf = zpeak / sqrt(2)
let f_peak = vecmax(real(frequency) * (zdiff ge zpeak))
meas ac f_low when zdiff=zhalf rise=1
meas ac f_high when zdiff=zhalf fall=last
let q_loaded = f_peak / (f_high - f_low)
let f0_ghz = f_peak / 1e9
let zpeak_ohm = zpeak
print q_loaded f0_ghz zpeak_ohm
rusage time
.endc
.end
