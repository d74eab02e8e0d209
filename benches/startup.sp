startup bench: duty-cycle loop start-up with vos_n released from a rail, drive on or off
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* input on or off
* The bench's drive parameter (1 or 0) scales the fixture's 0 dBm source. This later .param
* overrides the fixture's own line, so the source impedance and its load stay as in every bench.
.param vin_src={drive*sqrt(0.2*10**(pin_dbm/10))}
Vdrive drive_flag 0 {drive}
Rdrive drive_flag 0 1meg

* mode: test at the reference operating point, normal for the rail starts
* With test_level at 1 the operating point is the zero-offset start of the lock benches (the
* amplifier follows vb_ref through the mode switch), and TEST falls at t = 0.
.param test_level=1
Vtest test 0 pwl(0 {test_level*vdd_dig} 50p 0)

* rail hold on vos_n, fading out at the release
* The bench's rail parameter picks VCC (1) or ground (0). The hold is a 1 S conductance to that
* rail, on from the operating point, that fades to nothing over 50 ps, so after the release
* nothing is left on vos_n but the loop's own load.
.param hold_level=0 t_release=2n t_fade=50p
Vhold hold 0 pwl(0 {hold_level} {t_release} {hold_level} {t_release+t_fade} 0)
Bhold 0 vos_n i = v(hold) * ({rail*vdd} - v(vos_n))

* powered up
Vpd pd 0 0

* device under test
Xdp in_p in_n out_p out_n iref test pd vb_ref sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path

.control
set num_threads=1
save v(sense_a) v(sense_b) v(vos_n) v(vb_ref) v(drive_flag)

* reference: the zero-offset operating point in test mode
op
let sense_ref = v(vb_ref) - v(vos_n)
print sense_ref > startup_op.txt

* Cap the step at 3 ps with drive, as the doubler bench does, and at 10 ps without, where
* only the loop moves.
if v(drive_flag) > 0.5
  set step = 3p
else
  set step = 10p
end

* start from zero offset
save v(sense_a) v(sense_b) v(vos_n) v(vb_ref)
tran $step 80n 0 $step
wrdata startup_zero v(sense_a) v(sense_b) v(vos_n) v(vb_ref)
echo "startup: zero start done"

* start from the rail, normal mode throughout
* From the low rail the amplifier's first stage slews its 2 pF at about 17 mV/ns at tt, so the
* record runs 160 ns to leave room for the slow corners.
alterparam test_level = 0
alterparam hold_level = 1
reset
tran $step 160n 0 $step
wrdata startup_rail v(sense_a) v(sense_b) v(vos_n) v(vb_ref)
echo "startup: rail start done"
rusage time
.endc
.end
