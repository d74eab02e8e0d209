powerup bench: largest collector-emitter voltage of any HBT while VCC, VDD_DIG and IREF rise together from zero, no input
.include $ROOT/spice/doubler_path.spice
.include $ROOT/spice/sonde_doubler.spice

* ramp time and record
* The record runs 125 ns past the ramp, the start-up wait that the datasheet gives before a search.
.param rise_ns=300 settle_ns=125
.csparam t_stop={(rise_ns+settle_ns)*1e-9}

* supplies and V/R reference, all from zero
Vcc vcc 0 pwl(0 0 {rise_ns*1e-9} {vdd})
Vdig vdd_dig 0 pwl(0 0 {rise_ns*1e-9} {vdd_dig})
Vref_bg ref_bg 0 pwl(0 0 {rise_ns*1e-9} 1.2)
Vref_sense ref_bg ref_r 0
XRref ref_r 0 0 rppd w=1u l=46.4u
Firef vcc iref Vref_sense 1

* no input: the ports see the source's 50 ohm a side
Rsrc_p in_p 0 50
Rsrc_n in_n 0 50

* next stage: 50 ohm and 20 fF a side
Rload_p out_p 0 50
Rload_n out_n 0 50
Cload_p out_p 0 20f
Cload_n out_n 0 20f

* logic inputs: normal mode, reset held through power-up, clock stopped
Vclk clk 0 0
Vrst rst_n 0 0
Vtest test 0 0
Vpd pd 0 0

* device under test
Xdut in_p in_n out_p out_n iref test rst_n clk pd code0 code1 code2 code3 code4 code5 done atest
+ vcc vdd_dig 0 sonde_doubler

* SAR logic and its bridges, as in the testmode bench
.model logic_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd_dig} out_undef=0 t_rise=50p t_fall=50p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_controller.vvp"] delay=1p
.include $ROOT/spice/sar_logic_delays.inc

.control
set num_threads=1
save v(vcc) v(xdut.vb_ref) v(xdut.vos_n) v(xdut.vcc_i) v(iref)
+ v(xdut.xpath.col_p) v(xdut.xpath.col_n) v(xdut.xpath.vb_gm) v(xdut.xpath.xcore.ea) v(xdut.xpath.xcore.eb)
+ v(xdut.xpath.xcore.egp1) v(xdut.xpath.xcore.egp2) v(xdut.xpath.xcore.egp3) v(xdut.xpath.xcore.egp4)
+ v(xdut.xpath.xcore.egn1) v(xdut.xpath.xcore.egn2) v(xdut.xpath.xcore.egn3) v(xdut.xpath.xcore.egn4)
+ v(xdut.xpath.xreplica.ca) v(xdut.xpath.xreplica.cb) v(xdut.xpath.xreplica.er)
+ v(xdut.xpath.xbuffer.ep) v(xdut.xpath.xbuffer.en) v(xdut.xpath.xbias.n1) v(xdut.xpath.xbias.eg)
+ v(xdut.xpath.xbuffer.fc)

* nothing switches at RF, so the truncation error sets the step
tran 100p $&t_stop 0
wrdata powerup.txt v(vcc) v(xdut.vb_ref) v(xdut.vos_n) v(xdut.vcc_i) v(iref)
+ v(xdut.xpath.col_p) v(xdut.xpath.col_n) v(xdut.xpath.vb_gm) v(xdut.xpath.xcore.ea) v(xdut.xpath.xcore.eb)
+ v(xdut.xpath.xcore.egp1) v(xdut.xpath.xcore.egp2) v(xdut.xpath.xcore.egp3) v(xdut.xpath.xcore.egp4)
+ v(xdut.xpath.xcore.egn1) v(xdut.xpath.xcore.egn2) v(xdut.xpath.xcore.egn3) v(xdut.xpath.xcore.egn4)
+ v(xdut.xpath.xreplica.ca) v(xdut.xpath.xreplica.cb) v(xdut.xpath.xreplica.er)
+ v(xdut.xpath.xbuffer.ep) v(xdut.xpath.xbuffer.en) v(xdut.xpath.xbias.n1) v(xdut.xpath.xbias.eg)
+ v(xdut.xpath.xbuffer.fc)
echo "powerup: transient written"
rusage time
.endc
.end
