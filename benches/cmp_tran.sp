cmp_tran bench: comparator offset, decision time and kickback on filtered sense nodes

* set supplies
Vvcc vcc 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* make vbn from a V/R reference
Vref ref 0 1.2
Vsense ref ref_r 0
XRref ref_r 0 0 rppd w=1u l=46.4u
Fbias 0 vbn Vsense 1
XMbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* set input common mode and difference
* The difference holds +2, -2 and +2 mV for the first three strobes, then ramps at 0.1 mV/ns
* so each later strobe sees 0.5 mV more than the one before.
Vcm cm 0 {vdd-0.35}
Vdiff diff 0 PWL(0 2m 5.3n 2m 5.31n -2m 10.3n -2m 10.31n 2m 15.3n 2m 15.31n -5.2m 120.3n 5.3m)
Ea sense_a cm diff 0 0.5
Eb sense_b cm diff 0 -0.5

* filter inputs like the replica
Ra sense_a inp 300
Ca inp 0 1p
Rb sense_b inn 300
Cb inn 0 1p

* strobe at 200 MHz
Vstrobe strobe 0 PULSE(0 {vdd_dig} 2.5n 50p 50p 2.45n 5n)

* place the comparator and its load
X1 inp inn strobe cmp vbn vcc vdd_dig 0 test_comparator
Cload cmp 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(cmp) v(vdd_dig) i(Vvcc) i(Vdig)
echo "running 120 ns transient with 24 strobes"
tran 2p 120n

let half = v(vdd_dig)[0]/2
let period = 5n
let edge = 25p

* measure decision time at 2 mV
echo "measuring decision time"
meas tran t_fall when v(cmp)=$&half fall=1 from=7.5n to=10n
meas tran t_rise when v(cmp)=$&half rise=1 from=12.5n to=15n
let decide_fall = t_fall - 7.5n - edge
let decide_rise = t_rise - 12.5n - edge
let decide_ns = 1e9*max(decide_fall, decide_rise)

* find offset from the ramp
echo "measuring offset"
* A measure that finds nothing voids the run, so no figure is printed from a stale value.
meas tran t_low when v(cmp)=$&half fall=1 from=17.5n to=20n
meas tran t_flip when v(cmp)=$&half rise=1 from=17.5n to=120n
let index = floor((t_flip - 2.5n)/period)
let t_strobe = index*period + 2.5n + edge
let t_before = t_strobe - period
let difference = v(inp) - v(inn)
meas tran v_flip find difference at=$&t_strobe
meas tran v_before find difference at=$&t_before
let offset_mv = 1e3*(v_flip + v_before)/2
let offset_abs_mv = abs(offset_mv)

* measure kickback on the filtered inputs
echo "measuring kickback"
let kickback = 0
foreach start 7.5n 12.5n
  let t_base = $start - 0.1n
  let t_end = $start + 2n
  foreach node inp inn
    meas tran v_base find v($node) at=$&t_base
    meas tran v_max max v($node) from=$start to=$&t_end
    meas tran v_min min v($node) from=$start to=$&t_end
    let kickback = max(kickback, max(v_max - v_base, v_base - v_min))
  end
end
let kickback_mv = 1e3*kickback

* average supply current while strobing
meas tran i_vcc avg i(Vvcc) from=15n to=120n
meas tran i_dig avg i(Vdig) from=15n to=120n
let i_supply_ua = -1e6*(i_vcc + i_dig)

* report figures
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "decide_ns = $&decide_ns"
echo "kickback_mv = $&kickback_mv"
echo "i_supply_ua = $&i_supply_ua"
rusage time
.endc

.end
