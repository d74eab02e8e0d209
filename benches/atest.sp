atest bench: ATEST in normal mode and in test mode at the two codes around the closed-loop offset
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* analytic start: sqrt(2) times the quad drive, 0.54 of the open-circuit source amplitude
.param quad_ratio=0.54
.param vos_start={sqrt(2)*quad_ratio*vin_src/2}
.param vos_init=2.2 stage_init=1.7

* mode and code lines, each through the 1 kOhm of a logic output
.param test_level=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
Vtest test_drive 0 {test_level*vdd_dig}
Rtest test_drive test 1k
Vcode0 code0_drive 0 {bit0*vdd_dig}
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 {bit1*vdd_dig}
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 {bit2*vdd_dig}
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 {bit3*vdd_dig}
Rcode3 code3_drive code3 1k
Vcode4 code4_drive 0 {bit4*vdd_dig}
Rcode4 code4_drive code4 1k
Vcode5 code5_drive 0 {bit5*vdd_dig}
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

* closed loop, read in normal mode
* The loop takes about 25 ns to settle from the start at slow_cold.
echo "atest: closed loop"
save v(atest) v(vos_n) v(vb_ref) v(sense_a) v(sense_b)
tran 2p 30n 0 2p
wrdata atest_closed v(atest) v(vos_n) v(vb_ref) v(sense_a) v(sense_b)
let vos_diff = v(vb_ref) - v(vos_n)
meas tran vos_closed avg vos_diff from=28n to=30n
let code_below = floor(vos_closed / 0.01)
let sense_ref = $sense_start
print sense_ref > atest_closed.txt
set code_start = $&code_below

* test mode at the codes on either side of the closed-loop offset
* Each code starts from its own operating point in test mode, so the follower, which needs about
* 150 ns after a code step, begins settled and the run only adds the drive. Each code runs as long
* as the closed loop because vb_ref drifts by about 2 mV for tens of nanoseconds after the drive
* starts, and both readings must see it at the same point.
alterparam test_level = 1
foreach step 0 1
let code = $code_start + $step
let b0 = code - 2 * floor(code / 2)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b4 = floor(code / 16) - 2 * floor(code / 32)
let b5 = floor(code / 32) - 2 * floor(code / 64)
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
alterparam bit4 = $&b4
alterparam bit5 = $&b5
set code_now = $&code
reset
op
let vos_init = v(vos_n)
let stage_init = v(xdp.xamp.stage1)
alterparam vos_init = $&vos_init
alterparam stage_init = $&stage_init
reset
save v(atest) v(vos_n) v(vdac) v(vb_ref)
tran 2p 30n 0 2p
wrdata atest_wave_$step v(atest) v(vos_n) v(vdac) v(vb_ref)
let code = $code_now
print code > atest_code_$step
echo "atest: code $code_now done"
end
rusage time
.endc
.end
