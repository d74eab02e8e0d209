amp_ac bench for the error amplifier

* amplifier supplies
Vcc vcc 0 {vdd}
Vcc_loop vcc_loop 0 {vdd}
Vcc_step vcc_step 0 {vdd}

* bias reference
Vref ref 0 1.2
Vsense ref ref_top 0
XRref ref_top 0 0 rppd w=1u l=46.4u
Fbias vcc vbn Vsense 1
XMbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* lock common mode
Vinp_loop inp_loop 0 {vdd-0.35}

* break the follower loop
Lbreak out_loop inn_loop 1e9
Cbreak drive inn_loop 1
Vdrive drive 0 0 ac 1
Xloop inp_loop inn_loop out_loop vbn vcc_loop vcc_loop 0 error_amp

* vos_n load
Cdirect_loop out_loop 0 0.5p
Rchoke_loop out_loop base_loop 2k
Cbase_loop base_loop 0 1p
Rtest_loop out_loop atest_loop 20k
Cpad_loop atest_loop 0 1p

* step the follower
Vinp_step inp_step 0 pulse({vdd-0.35} {vdd-0.65} 100n 1n 1n 400n 1u)
Xstep inp_step out_step out_step vbn vcc_step vcc_step 0 error_amp

* vos_n load
Cdirect_step out_step 0 0.5p
Rchoke_step out_step base_step 2k
Cbase_step base_step 0 1p
Rtest_step out_step atest_step 20k
Cpad_step atest_step 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
set noinit
save v(inp_loop) v(inn_loop) v(out_loop) v(out_step) vcc_loop#branch

* offset and supply current
echo "amp_ac: operating point"
op
let offset_mv = 1000*(v(out_loop)-v(inp_loop))
let i_supply_ua = -1e6*i(Vcc_loop)
print offset_mv i_supply_ua

* loop gain of the follower
* A measure that finds nothing voids the run, so no figure is printed from a stale value.
echo "amp_ac: loop gain"
ac dec 50 1 10g
let loop_gain = -v(out_loop)/v(inn_loop)
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac unity_hz when loop_db=0 cross=1
meas ac phase_unity find loop_phase at=unity_hz
meas ac phase_100mhz find loop_phase at=100e6
let dc_gain_db = loop_db[0]
let gbw_mhz = unity_hz/1e6
let pm_deg = 180+phase_unity
let excess_phase_100mhz_deg = -90-phase_100mhz
print dc_gain_db gbw_mhz pm_deg excess_phase_100mhz_deg

* slew of a 0.3 V follower step
echo "amp_ac: follower step"
tran 0.1n 1u
linearize v(out_step)
let slope_vus = deriv(v(out_step))/1e6
meas tran fall_vus min slope_vus from=100n to=500n
meas tran rise_vus max slope_vus from=500n to=1u
let slew_vus = -fall_vus
if rise_vus < slew_vus
  let slew_vus = rise_vus
end
print slew_vus
rusage time
.endc

.end
