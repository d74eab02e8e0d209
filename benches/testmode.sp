testmode bench: SAR search of the null code from power-up against the closed-loop offset, TEST 0.1 ns after a clock edge
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/spice/sonde_doubler.spice
.include $ROOT/benches/fixture.inc

* logic inputs: 200 MHz clock with 50 ps edges, reset released at 2 ns
Vclk clk 0 pulse(0 {vdd_dig} 1n 50p 50p 2.45n 5n)
Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd_dig})

* VCC ramp at power-up, PD low
* VCC reaches 95% at 9.5 ns. The loop, the bias and the DAC's feed start from nothing.
Vramp vcc_ip vcc pwl(0 {-vdd} 10n 0)
Vpd pd 0 0

* TEST rises as early as the datasheet allows, 125 ns after VCC reaches 95%, 0.1 ns after the
* clock edge at 136.025 ns
Vtest test 0 pwl(0 0 136.125n 0 136.175n {vdd_dig})

* device under test
Xdut in_p in_n out_p out_n iref test rst_n clk pd code0 code1 code2 code3 code4 code5 done atest
+ vcc_ip vdd_dig 0 sonde_doubler

* SAR logic and its bridges; an unknown logic level reads as 0 V until reset acts
* Every bridge carries its delays explicitly: left out, the adc_bridge adds 1 ns to CLK, TEST, RST_N and CMP.
* 10 ps, not 1 ps: with 1 ps, CMP hovering at the threshold while VCC ramps sent events back and forth
* so fast that the transient stalled at 14 ps.
.model logic_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd_dig} out_undef=0 t_rise=50p t_fall=50p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_controller.vvp"] delay=1p

* delays of the routed logic: the models code_delay and strobe_delay
.include $ROOT/spice/sar_logic_delays.inc

.control
set num_threads=1
save v(test) v(done) v(atest) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.sense_a) v(xdut.sense_b) v(xdut.vos_n) v(xdut.vb_ref) v(xdut.vdac)

* Cap the step at 1.5 ps: the 12 GHz drive holds the accepted step near 1.4 ps anyway, and a
* 3 ps cap had a third of the steps rejected, which cost 15% more Newton iterations.
tran 1.5p 217n 0 1.5p
wrdata testmode.txt v(test) v(done) v(atest) v(xdut.sense_a) v(xdut.sense_b) v(xdut.vos_n) v(xdut.vb_ref)
+ v(xdut.vdac) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
echo "testmode: transient written"
rusage time
.endc
.end
