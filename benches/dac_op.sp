dac_op bench: test_dac transfer, output resistance and settling

* supplies
Vvcc vcc 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* V/R reference current into the IREF pin
Vref_bg ref_bg 0 1.2
Vref_sense ref_bg ref_r 0
XRref ref_r 0 0 rppd w=1u l=46.4u
Vcc_ref vcc_ref 0 {vdd}
Firef vcc_ref iref Vref_sense 1

* vb_ref and the IREF diode from the bias block
Xbias iref vb_ref vb_gm 0 vcc 0 bias

* derive code bits
Vcode code_value 0 0
Vmsb msb_step 0 dc 0 pulse(0 {vdd_dig} 1n 50p 50p 30n 80n)
Bc0 code0 0 V = {vdd_dig}*(floor(v(code_value)+0.5) - 2*floor(v(code_value)/2+0.25))
Bc1 code1 0 V = {vdd_dig}*(floor(v(code_value)/2+0.25) - 2*floor(v(code_value)/4+0.125))
Bc2 code2 0 V = {vdd_dig}*(floor(v(code_value)/4+0.125) - 2*floor(v(code_value)/8+0.0625))
Bc3 code3 0 V = {vdd_dig}*(floor(v(code_value)/8+0.0625) - 2*floor(v(code_value)/16+0.03125))
Bc4 code4 0 V = {vdd_dig}*(floor(v(code_value)/16+0.03125) - 2*floor(v(code_value)/32+0.015625))
Bc5 code5 0 V = {vdd_dig}*(floor(v(code_value)/32+0.015625) - 2*floor(v(code_value)/64+0.0078125)) + v(msb_step)

* place the dac
XDAC vb_ref code0 code1 code2 code3 code4 code5 vdac iref 0 vcc vdd_dig 0 test_dac

* load with the choke
Cload vdac 0 0.25p
Itest vdac 0 dc 0

* tight tolerance for a sweep read to a hundredth of an LSB, Newton cut short and gmin
* stepped coarsely at each code
.options method=gear reltol=1e-4 itl2=20 gminfactor=1000

.control
set num_threads=1

* sweep all codes
echo "dac_op: dc sweep of 64 codes"
dc Vcode 0 63 1
let vout = v(vdac)
let offset = v(vb_ref) - v(vdac)
let step = (offset[63] - offset[0])/63
let index = vector(64)
let inl = (offset - offset[0])/step - index
let upper = offset[1,63]
let lower = offset[0,62]
let dnl = (upper - lower)/step - 1
let step_mean_mv = step*1e3
let step_err_pct = (step/0.01 - 1)*100
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let step_min_lsb = vecmin(dnl) + 1
let code0_offset_lsb = offset[0]/step
let code31 = vout[31]
let code63 = vout[63]
let picked = vector(4)
let picked[0] = vout[0]
let picked[1] = vout[21]
let picked[2] = vout[42]
let picked[3] = vout[63]
set v31 = $&code31
set v63 = $&code63
set vpick = ( $&picked )
echo "step_mean_mv = $&step_mean_mv"
echo "step_err_pct = $&step_err_pct"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "code0_offset_lsb = $&code0_offset_lsb"

* draw 2 uA at four codes
echo "dac_op: output resistance at codes 0, 21, 42, 63"
alter Itest dc = 2u
dc Vcode 0 63 21
let base = vector(4)
let base[0] = $vpick[1]
let base[1] = $vpick[2]
let base[2] = $vpick[3]
let base[3] = $vpick[4]
let rout = (base - v(vdac))/2e-6
let rout_kohm = vecmax(rout)/1e3
echo "rout_kohm = $&rout_kohm"
alter Itest dc = 0

* step code 31 to 63 at 1 ns and back at 31 ns
echo "dac_op: msb step transient"
alter Vcode dc = 31
save v(vdac)
tran 20p 61n
let low_final = $v63
let high_final = $v31
let outside_low = abs(v(vdac) - low_final) gt 0.005
let outside_high = abs(v(vdac) - high_final) gt 0.005
let fall_window = (time gt 1n) and (time lt 31n)
let rise_window = time gt 31n
let settle_fall = vecmax(time*outside_low*fall_window) - 1.025n
let settle_rise = vecmax(time*outside_high*rise_window) - 31.075n
let settle_ns = settle_fall*1e9
if settle_rise gt settle_fall
  let settle_ns = settle_rise*1e9
end
echo "settle_fall_ns = $&settle_fall"
echo "settle_rise_ns = $&settle_rise"
echo "settle_ns = $&settle_ns"
echo "dac_op: done"
rusage time
.endc
.end
