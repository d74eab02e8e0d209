lock_hi bench: lock of the doubler path from zero offset, for the +3 dBm row
* input at the low end of the band
* Lock at +3 dBm is slowest at 10 GHz, where the input is loaded least and the plant gain is lowest.
.param fin=10e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* zero offset at the start
* The operating point is taken in test mode with vdac tied to vb_ref (the DAC at CODE 0), where the
* amplifier follows vb_ref, so vos_n starts at zero offset with the amplifier settled. TEST falls at t = 0.
Vtest test 0 pwl(0 {vdd_dig} 50p 0)

* powered up
Vpd pd 0 0

* device under test
Xdp in_p in_n out_p out_n iref test pd vb_ref sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path

.control
set num_threads=1
save v(out_p) v(out_n) v(sense_a) v(sense_b) v(vos_n) v(vb_ref)
tran 2p 66n 0 2p
let sense_ref = v(vb_ref)[0] - v(vos_n)[0]
print sense_ref > lock_hi_op.txt
wrdata lock_hi.txt v(out_p) v(out_n) v(sense_a) v(sense_b) v(vos_n) v(vb_ref)
echo "lock_hi: transient written"
rusage time
.endc
.end
