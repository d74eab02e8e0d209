cg bench: closed-loop conversion against an open-loop offset sweep around the closed-loop code
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* analytic start: sqrt(2) times the quad drive, 0.54 of the open-circuit source amplitude
.param quad_ratio=0.54
.param vos_start={sqrt(2)*quad_ratio*vin_src/2}
.param vos_init=2.2 stage_init=1.7

* mode and code from the bench
.param test_level=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
Vtest test 0 {test_level*vdd_dig}
Vcode0 code0 0 {bit0*vdd_dig}
Vcode1 code1 0 {bit1*vdd_dig}
Vcode2 code2 0 {bit2*vdd_dig}
Vcode3 code3 0 {bit3*vdd_dig}
Vcode4 code4 0 {bit4*vdd_dig}
Vcode5 code5 0 {bit5*vdd_dig}

* powered up
Vpd pd 0 0

* device under test with the DAC
Xdp in_p in_n out_p out_n iref test pd vdac sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path
Xdac vb_ref code0 code1 code2 code3 code4 code5 vdac iref wake_b vcc_i vdd_dig 0 test_dac

* analytic start offset, read back after the operating point
Vstart start 0 {vos_start}
Rstart start 0 1meg

* start near lock
* With hold_level at 1, sources that fade out within the first picosecond hold vos_n and the
* amplifier's second stage at vos_init and stage_init through the transient's operating point, as
* a .ic would. A .ic cannot be lifted for the open-loop runs, and there the operating point with
* it failed with a singular matrix at one code (tt, +3 dBm); they set hold_level to 0 and start from
* the plain operating point in test mode, where the follower has settled.
* The holds conduct 10 mS: at 1 S the closed-loop operating point failed at every corner once the
* power-down block was in the path, and 10 mS still places vos_n within about 5 mV.
.param hold_level=0
Vhold hold 0 pwl(0 {hold_level} 1p 0)
Bstart 0 vos_n i = 0.01 * v(hold) * ({vos_init} - v(vos_n))
Bstage 0 xdp.xamp.stage1 i = 0.01 * v(hold) * ({stage_init} - v(xdp.xamp.stage1))

.control
set num_threads=1
save v(start) v(vb_ref) v(xdp.xamp.stage1) v(sense_a) v(sense_b)

* operating point with no drive in normal mode
op
let sense_ref = v(sense_a) - v(sense_b)
set sense_start = $&sense_ref
let vos_init = v(vb_ref) - v(start)
let stage_init = v(xdp.xamp.stage1)
alterparam vos_init = $&vos_init
alterparam stage_init = $&stage_init
alterparam hold_level = 1
reset

* closed loop
save v(out_p) v(out_n) v(sense_a) v(sense_b) v(vos_n) v(vb_ref) v(xdp.xamp.stage1)
tran 2p 20n 0 2p
wrdata cg_closed v(out_p) v(out_n) v(sense_a) v(sense_b) v(vos_n) v(vb_ref)
let vos_diff = v(vb_ref) - v(vos_n)
meas tran vos_closed avg vos_diff from=18n to=20n
let code_closed = floor(vos_closed / 0.01 + 0.5)
let sense_ref = $sense_start
print sense_ref code_closed > cg_closed.txt
print code_closed
set code_start = $&code_closed

* open loop: five codes two LSB apart, each from the DC point in test mode
alterparam test_level = 1
alterparam hold_level = 0
foreach step -4 -2 0 2 4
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
tran 2p 10n 0 2p
wrdata cg_open_$step v(out_p) v(out_n) v(vos_n) v(vb_ref)
let code = $code_now
print code > cg_code_$step
echo "cg: open-loop step $step done"
end
rusage time
.endc
.end
