sar_phase bench: search time of the SAR logic with TEST near a clock edge
* The rising clock edge at 11.025 ns is the reference; test_phase_ns comes from the row.

* logic supply and clock, 200 MHz with 50 ps edges
Vdig vdd_dig 0 {vdd_dig}
Vclk clk 0 pulse(0 {vdd_dig} 1n 50p 50p 2.45n 5n)
Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd_dig})
Vtest test 0 pwl(0 0 {11.025n+test_phase_ns*1n} 0 {11.075n+test_phase_ns*1n} {vdd_dig})

* power-down held low
Vpd pd 0 0

* comparator stand-in: the null sits at 22.3 codes
Bcmp cmp 0 v = (v(c5)*32+v(c4)*16+v(c3)*8+v(c2)*4+v(c1)*2+v(c0))/{vdd_dig} > 22.3 ? {vdd_dig} : 0

* SAR logic and its bridges
* d_cosim takes the module's inputs, then its outputs, in the order of the port list, and a
* bus from its most significant bit.
Ain [clk rst_n test cmp pd] [clk_d rst_n_d test_d cmp_d pd_d] logic_in
Asar [clk_d rst_n_d test_d cmp_d pd_d] [c5_s c4_s c3_s c2_s c1_s c0_s strobe_s done_s] sar_logic
Ad5 c5_s c5_d code_delay
Ad4 c4_s c4_d code_delay
Ad3 c3_s c3_d code_delay
Ad2 c2_s c2_d code_delay
Ad1 c1_s c1_d code_delay
Ad0 c0_s c0_d code_delay
Ads strobe_s strobe_d strobe_delay
Add done_s done_d code_delay
Aout [c5_d c4_d c3_d c2_d c1_d c0_d strobe_d done_d] [c5 c4 c3 c2 c1 c0 strobe done] logic_out
.model logic_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd_dig} t_rise=50p t_fall=50p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_controller.vvp"] delay=1p

* delays of the routed logic: the models code_delay and strobe_delay
.include $ROOT/spice/sar_logic_delays.inc

.control
set num_threads=1
save v(vdd_dig) v(test) v(done) v(strobe) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 50p 100n
let half = v(vdd_dig)[0] / 2
let code = (v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / v(vdd_dig)
meas tran t_test when v(test)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran code_found find code at=99n
let search_ns = (t_done - t_test) * 1e9
let strobe_delay_ns = (t_strobe - t_test) * 1e9
print search_ns strobe_delay_ns code_found
rusage time
.endc
.end
