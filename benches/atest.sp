atest bench: ATEST in normal mode and in test mode at the two codes around the closed-loop offset
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* analytic start: sqrt(2) times the quad drive, 0.54 of the open-circuit source amplitude
.param quad_ratio=0.54
.param vos_start={sqrt(2)*quad_ratio*vin_src/2}
.param vos_init=2.2 stage_init=1.7

* mode and code lines, each through the 1 kOhm of a logic output
* Each code line steps at 1 ns from the start code to the code read, so the follower starts the
* wait that far from its final level.
.param test_level=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
.param start0=0 start1=0 start2=0 start3=0 start4=0 start5=0
Vtest test_drive 0 {test_level*vdd_dig}
Rtest test_drive test 1k
Vcode0 code0_drive 0 pwl(0 {start0*vdd_dig} 1n {start0*vdd_dig} 1.05n {bit0*vdd_dig})
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 pwl(0 {start1*vdd_dig} 1n {start1*vdd_dig} 1.05n {bit1*vdd_dig})
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 pwl(0 {start2*vdd_dig} 1n {start2*vdd_dig} 1.05n {bit2*vdd_dig})
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 pwl(0 {start3*vdd_dig} 1n {start3*vdd_dig} 1.05n {bit3*vdd_dig})
Rcode3 code3_drive code3 1k
Vcode4 code4_drive 0 pwl(0 {start4*vdd_dig} 1n {start4*vdd_dig} 1.05n {bit4*vdd_dig})
Rcode4 code4_drive code4 1k
Vcode5 code5_drive 0 pwl(0 {start5*vdd_dig} 1n {start5*vdd_dig} 1.05n {bit5*vdd_dig})
Rcode5 code5_drive code5 1k

* powered up
Vpd pd 0 0

* device under test with the DAC, and the comparator as the sense nodes' load, its strobe held low
Xdp in_p in_n out_p out_n iref test pd vdac sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path
Xdac vb_ref code0 code1 code2 code3 code4 code5 vdac iref wake_b vcc_i vdd_dig 0 test_dac
Xcmp sense_a sense_b strobe cmp iref vcc_i vdd_dig 0 test_comparator
Vstrobe strobe_drive 0 0
Rstrobe strobe_drive strobe 1k

* tester's meter on the pin
Rmeter atest 0 1meg

* analytic start offset, read back after the operating point
Vstart start 0 {vos_start}
Rstart start 0 1meg

* start near lock
.ic v(vos_n)={vos_init} v(xdp.xamp.stage1)={stage_init} v(xdp.xamp.zero)={stage_init}

.control
set num_threads=1

* the datasheet's wait from DONE to the test-mode reading
set wait_ns = 100
let read_at = 1n + $wait_ns * 1n

save v(start) v(vb_ref) v(xdp.xamp.stage1) v(sense_a) v(sense_b)

* operating point with no drive in normal mode
echo "atest: operating point in normal mode"
op
let sense_ref = v(sense_a) - v(sense_b)
set sense_start = $&sense_ref
let vos_init = v(vb_ref) - v(start)
let stage_init = v(xdp.xamp.stage1)
alterparam vos_init = $&vos_init
alterparam stage_init = $&stage_init
reset

* closed loop, read in normal mode at the same time after the drive starts as the test-mode
* readings, because vb_ref drifts by about 2 mV for tens of nanoseconds after the drive starts
echo "atest: closed loop"
save v(atest) v(vos_n) v(vb_ref) v(sense_a) v(sense_b)
tran 2p $&read_at 0 2p
wrdata atest_closed v(atest) v(vos_n) v(vb_ref) v(sense_a) v(sense_b)
let vos_diff = v(vb_ref) - v(vos_n)
let read_from = read_at - 2n
meas tran vos_closed avg vos_diff from=$&read_from to=$&read_at
let code_below = floor(vos_closed / 0.01)
let sense_ref = $sense_start
print sense_ref > atest_closed.txt
set code_start = $&code_below

* test mode at the codes on either side of the closed-loop offset, read the datasheet's wait later
* At DONE the follower still lags the DAC by what the search left of its steps (follower_lag_mv
* in the testmode bench). Each code here starts from the settled level of a code four steps
* away, 40 mV, and ATEST is read the wait after the code moves, as the datasheet tells a tester.
alterparam test_level = 1
foreach step 0 1
let code = $code_start + $step
let start = code + 4 - 8 * (code gt 59)
let b0 = code - 2 * floor(code / 2)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b4 = floor(code / 16) - 2 * floor(code / 32)
let b5 = floor(code / 32) - 2 * floor(code / 64)
let s0 = start - 2 * floor(start / 2)
let s1 = floor(start / 2) - 2 * floor(start / 4)
let s2 = floor(start / 4) - 2 * floor(start / 8)
let s3 = floor(start / 8) - 2 * floor(start / 16)
let s4 = floor(start / 16) - 2 * floor(start / 32)
let s5 = floor(start / 32) - 2 * floor(start / 64)
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
alterparam bit4 = $&b4
alterparam bit5 = $&b5
alterparam start0 = $&s0
alterparam start1 = $&s1
alterparam start2 = $&s2
alterparam start3 = $&s3
alterparam start4 = $&s4
alterparam start5 = $&s5
set code_now = $&code
reset
op
let vos_init = v(vos_n)
let stage_init = v(xdp.xamp.stage1)
alterparam vos_init = $&vos_init
alterparam stage_init = $&stage_init
reset
save v(atest) v(vos_n) v(vdac) v(vb_ref)
tran 2p $&read_at 0 2p
wrdata atest_wave_$step v(atest) v(vos_n) v(vdac) v(vb_ref)
let code = $code_now
print code > atest_code_$step
echo "atest: code $code_now done"
end
rusage time
.endc
.end
