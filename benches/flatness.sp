flatness bench: 2f output across the 20 to 28 GHz band at 0 dBm input
.param fin=12e9

* limit the time step
* A 2 ps step blurs the quad's switching edges and reads the ripple about 0.4 dB low. Halving
* 0.5 ps moves no band output by more than 0.05 dB at fast_cold or slow_hot.
.param tstep=0.5e-12
.csparam tstep={tstep}
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* analytic start: sqrt(2) times the quad drive, 0.54 of the open-circuit source amplitude (divider 0.66, input loading 0.82)
.param quad_ratio=0.54
.param vos_start={sqrt(2)*quad_ratio*vin_src/2}
.param vos_init=2.2 stage_init=1.7

* normal mode
Vtest test 0 0

* powered up
Vpd pd 0 0

* device under test
Xdp in_p in_n out_p out_n iref test pd vb_ref sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path

* analytic start offset, read back after the operating point
Vstart start 0 {vos_start}
Rstart start 0 1meg

* start near lock
.ic v(vos_n)={vos_init} v(xdp.xamp.stage1)={stage_init} v(xdp.xamp.zero)={stage_init}

.control
set num_threads=1
save v(start) v(vb_ref) v(xdp.xamp.stage1) v(sense_a) v(sense_b)

* operating point with no drive
op
let sense_ref = v(sense_a) - v(sense_b)
print sense_ref > flatness_op.txt
let vos_init = v(vb_ref) - v(start)
let stage_init = v(xdp.xamp.stage1)
alterparam vos_init = $&vos_init
alterparam stage_init = $&stage_init

* step the output across the band in 1 GHz steps, edges included
* The peak falls between 2 GHz points at fast_cold, so a coarser grid understates the ripple.
save v(out_p) v(out_n) v(sense_a) v(sense_b)
foreach f 10e9 10.5e9 11e9 11.5e9 12e9 12.5e9 13e9 13.5e9 14e9
alterparam fin = $f
reset
tran $&tstep 20n 0 $&tstep
wrdata flatness_$f v(out_p) v(out_n) v(sense_a) v(sense_b)
echo "flatness: $f done"
end
rusage time
.endc
.end
