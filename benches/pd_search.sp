pd_search bench: PD pulsed during a test-mode search, then the counted wake and a search against the closed-loop offset
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/spice/sonde_doubler.spice
.include $ROOT/benches/fixture.inc

* logic inputs: 200 MHz clock with 50 ps edges, reset released at 2 ns
Vclk clk 0 pulse(0 {vdd_dig} 1n 50p 50p 2.45n 5n)
Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd_dig})

* TEST rises 0.1 ns after the clock edge at 26.025 ns and stays high
Vtest test 0 pwl(0 0 26.125n 0 26.175n {vdd_dig})

* PD pulsed for 30 ns in the middle of the search
Vpd pd 0 pwl(0 0 55n 0 55.05n {vdd_dig} 85n {vdd_dig} 85.05n 0)

* start near lock: sqrt(2) times the quad drive below the simulated vb_ref, and the amplifier's
* second stage at the V_SG that carries its 150 uA
* vos_n is held only through the initial operating point, by a source that fades out within the
* first picosecond. A .ic could only place it against an analytic vb_ref, which misses the diode's
* temperature coefficient by up to 70 mV at the cold and hot corners, and the co-simulated SAR
* cannot take an operating point and a reset before its one transient.
.param quad_ratio=0.54
.param vos_start={sqrt(2)*quad_ratio*vin_src/2}
Vhold hold 0 pwl(0 1 1p 0)
Bstart 0 xdut.vos_n i = 0.01 * v(hold) * (v(xdut.vb_ref) - {vos_start} - v(xdut.vos_n))
.ic v(xdut.xpath.xamp.stage1)={vdd-0.78} v(xdut.xpath.xamp.zero)={vdd-0.78}

* device under test
Xdut in_p in_n out_p out_n iref test rst_n clk pd code0 code1 code2 code3 code4 code5 done atest
+ vcc vdd_dig 0 sonde_doubler

* SAR logic and its bridges; an unknown logic level reads as 0 V until reset acts
.model logic_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd_dig} out_undef=0 t_rise=50p t_fall=50p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_controller.vvp"] delay=1p

* delays of the routed logic: the models code_delay and strobe_delay
.include $ROOT/spice/sar_logic_delays.inc

.control
set num_threads=1
save v(test) v(done) v(atest) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.sense_a) v(xdut.sense_b) v(xdut.vos_n) v(xdut.vb_ref) v(xdut.vdac)

* The counted wake ends about 210 ns after PD falls and the search then takes 75 ns.
tran 1.5p 380n 0 1.5p
wrdata testmode.txt v(test) v(done) v(atest) v(xdut.sense_a) v(xdut.sense_b) v(xdut.vos_n) v(xdut.vb_ref)
+ v(xdut.vdac) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
echo "pd_search: transient written"
rusage time
.endc
.end
