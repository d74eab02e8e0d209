offsets bench: error amplifier and comparator offsets in the loop, referred to the test-mode code
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* mode, DAC level and comparator input, moved by the control section
.param test_level=0 vdac_level=2 diff_level=0
Vtest test 0 {test_level*vdd_dig}
Vdac vdac 0 {vdac_level}

* source amplitude, read back after the operating point
Vamplitude amplitude 0 {vin_src}
Ramplitude amplitude 0 1meg

* powered up
Vpd pd 0 0

* doubler path with the amplifier in its loop
Xdp in_p in_n out_p out_n iref test pd vdac sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path

* comparator on sense nodes set by the bench, through the comparator bench's 300 ohm and 1 pF
Vcm vcc_i cm 0.35
Vdiff diff 0 {diff_level}
Ecmp_a cmp_a cm diff 0 0.5
Ecmp_b cmp_b cm diff 0 -0.5
Rcmp_a cmp_a cmp_inp 300
Ccmp_a cmp_inp 0 1p
Rcmp_b cmp_b cmp_inn 300
Ccmp_b cmp_inn 0 1p
Vstrobe strobe 0 pulse(0 {vdd_dig} 0.2n 50p 50p 2n 5n)
Xcmp cmp_inp cmp_inn strobe cmp iref vcc_i vdd_dig 0 test_comparator
Ccmp_load cmp 0 5f

.control
set num_threads=1
set lsb = 0.01

* amplifier offset: the loop holds the sense error at it
echo "offsets: closed-loop operating point"
op
let amp_offset = v(xdp.amp_inp) - v(xdp.amp_inn)
set amp_offset = $&amp_offset
let level = v(vb_ref)
set vb_ref_op = $&level
let level = v(amplitude)
set amplitude = $&level

* comparator: a first estimate of its offset where the preamp outputs cross
echo "offsets: preamp balance"
dc Vdiff -0.02 0.02 0.0005
let preamp = v(xcmp.preamp_n) - v(xcmp.preamp_p)
meas dc preamp_cross when preamp=0 cross=1
set diff_centre = $&preamp_cross
destroy all

* plant gain at the corner's drive: the replica in test mode at two offsets near lock
* The analytic lock offset is sqrt(2) times the quad drive, 0.54 of the open-circuit source
* amplitude. The two points lie 10 mV either side of it, and each is averaged over its last 2 ns.
echo "offsets: plant gain"
let level = sqrt(2) * 0.54 * $amplitude / 2
set vos_centre = $&level
alterparam test_level = 1
let level = $vb_ref_op - $vos_centre + 0.01
alterparam vdac_level = $&level
reset
tran 2p 4n 0 2p
let vos_now = v(vb_ref) - v(xdp.vos_rep)
let sense_now = v(sense_a) - v(sense_b)
meas tran vos_mean avg vos_now from=2n to=4n
meas tran sense_mean avg sense_now from=2n to=4n
set vos_low = $&vos_mean
set sense_low = $&sense_mean
destroy all

let level = $vb_ref_op - $vos_centre - 0.01
alterparam vdac_level = $&level
reset
tran 2p 4n 0 2p
let vos_now = v(vb_ref) - v(xdp.vos_rep)
let sense_now = v(sense_a) - v(sense_b)
meas tran vos_mean avg vos_now from=2n to=4n
meas tran sense_mean avg sense_now from=2n to=4n
set vos_high = $&vos_mean
set sense_high = $&sense_mean
destroy all

* comparator offset: bisect 4 mV either side of the preamp's balance
* Each step is one strobe from the operating point, after a reset: an operating point taken from the
* end of an earlier transient does not always converge here. The drive is taken down by 100 dB and
* the loop closed, so the doubler path sits at its DC point. The DAC level goes back to the first
* operating point's: left at the plant gain's last level, 4 of 30 samples at tt lost this operating
* point with the power-down block in the path.
echo "offsets: comparator bisection"
alterparam pin_dbm = -100
alterparam test_level = 0
alterparam vdac_level = 2
let level = $diff_centre - 0.004
set low = $&level
let level = $diff_centre + 0.004
set high = $&level
repeat 5
  let level = ($low + $high) / 2
  set middle = $&level
  alterparam diff_level = $middle
  reset
  tran 5p 1.6n
  meas tran decision find v(cmp) at=1.5n
  let threshold = v(vdd_dig)[0] / 2
  if decision > threshold
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let level = ($low + $high) / 2
set cmp_offset = $&level
let level = abs($cmp_offset - $diff_centre)
set distance = $&level

* refer both offsets to the code
* A bisection that ends in the outer 0.25 mV cell at either end of its range, or a plant gain too
* small for a replica near lock, prints no figure, so the rows that need them fail.
let plant_gain = ($sense_high - $sense_low) / ($vos_high - $vos_low)
let amp_offset_mv = 1e3 * $amp_offset
let cmp_offset_mv = 1e3 * $cmp_offset
let code_error_lsb = (cmp_offset_mv - amp_offset_mv) / (1e3 * plant_gain * $lsb)
if $distance > 0.0038
  echo "offsets: comparator offset outside the bisection range"
else
  if plant_gain < 0.5
    echo "offsets: plant gain too small for a replica near lock"
  else
    print amp_offset_mv cmp_offset_mv plant_gain code_error_lsb
  end
end
rusage time
.endc
.end
