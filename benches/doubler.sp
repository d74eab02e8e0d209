doubler bench: whole circuit with the SAR logic, lock from zero offset, 24 GHz output and DC power
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/spice/sonde_doubler.spice
.include $ROOT/benches/fixture.inc

* logic inputs: 200 MHz clock with 50 ps edges, reset released at 2 ns
Vclk clk 0 pulse(0 {vdd_dig} 1n 50p 50p 2.45n 5n)
Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd_dig})

* powered up
Vpd pd 0 0

* zero offset at the start
* The operating point is taken in test mode with CODE at 0, where the amplifier follows tap 0 of
* the DAC (vb_ref), so vos_n starts at zero offset with the amplifier settled. TEST falls at t = 0.
Vtest test 0 pwl(0 {vdd_dig} 50p 0)

* device under test
Xdut in_p in_n out_p out_n iref test rst_n clk pd code0 code1 code2 code3 code4 code5 done atest
+ vcc vdd_dig 0 sonde_doubler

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
save v(out_p) v(out_n) v(xdut.sense_a) v(xdut.sense_b) v(xdut.vos_n) v(xdut.vdac) v(xdut.vb_ref)
+ v(vcc) v(vdd_dig) i(Vcc) i(Vdig)
* The record runs 4 ns past the 60 ns lock limit, which is enough to judge it and keeps the run
* near 10 CPU minutes.
tran 3p 64n 0 3p

* DC power over the last 10 ns
meas tran icc avg i(Vcc) from=54n to=64n
meas tran idig avg i(Vdig) from=54n to=64n
let power_mw = -(icc * v(vcc)[0] + idig * v(vdd_dig)[0]) * 1e3
let sense_ref = v(xdut.vdac)[0] - v(xdut.vos_n)[0]
print power_mw sense_ref
print sense_ref > doubler_op.txt
wrdata doubler.txt v(out_p) v(out_n) v(xdut.sense_a) v(xdut.sense_b) v(xdut.vos_n) v(xdut.vb_ref)
echo "doubler: transient written"
rusage time
.endc
.end
