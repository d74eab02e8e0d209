pd_entry bench: power-down entry of the doubler path, current and output in power-down
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* analytic start near lock, as in the rf bench
.param quad_ratio=0.54
.param vos_start={sqrt(2)*quad_ratio*vin_src/2}
.param vos_init=2.2 stage_init=1.7
Vstart start 0 {vos_start}
Rstart start 0 1meg

* power-down from t_pd, once the loop holds lock
.param t_pd=10n
Vpd pd 0 pwl(0 0 {t_pd} 0 {t_pd+50p} {vdd_dig})

* normal mode, SAR in reset
Vtest test 0 0
Vcode code 0 0
Vstrobe strobe 0 0

* device under test
Xdp in_p in_n out_p out_n iref test pd vdac sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0
+ doubler_path
Xdac vb_ref code code code code code code vdac iref wake_b vcc_i vdd_dig 0 test_dac
Xcmp sense_a sense_b strobe cmp iref vcc_i vdd_dig 0 test_comparator

* wire loads of the top level
Cwrail vcc_i 0 100f
Cwpd pd 0 30f

* start near lock
.ic v(vos_n)={vos_init} v(xdp.xamp.stage1)={stage_init} v(xdp.xamp.zero)={stage_init}

.control
set num_threads=1

* operating point with no drive, for the analytic start
save v(start) v(vb_ref) v(xdp.xamp.stage1)
op
let vos_init = v(vb_ref) - v(start)
let stage_init = v(xdp.xamp.stage1)
alterparam vos_init = $&vos_init
alterparam stage_init = $&stage_init
reset

* enter power-down and stay 102 ns
save v(pd) v(out_p) v(out_n) v(vos_n) v(vb_ref) v(vcc_i) i(Vcc)
+ v(xdp.col_p) v(xdp.col_n) v(xdp.vb_gm) v(xdp.xcore.ea) v(xdp.xcore.eb)
+ v(xdp.xcore.egp1) v(xdp.xcore.egp2) v(xdp.xcore.egp3) v(xdp.xcore.egp4) v(xdp.xcore.egn1) v(xdp.xcore.egn2) v(xdp.xcore.egn3) v(xdp.xcore.egn4)
+ v(xdp.xreplica.ca) v(xdp.xreplica.cb) v(xdp.xreplica.er)
+ v(xdp.xbuffer.ep) v(xdp.xbuffer.en) v(xdp.xbias.n1) v(xdp.xbias.eg) v(xdp.xbuffer.fc)
tran 2p 112.1n 0 2p
wrdata pd_entry.txt v(pd) v(out_p) v(out_n) v(vos_n) v(vb_ref) v(vcc_i) i(Vcc)
+ v(xdp.col_p) v(xdp.col_n) v(xdp.vb_gm) v(xdp.xcore.ea) v(xdp.xcore.eb)
+ v(xdp.xcore.egp1) v(xdp.xcore.egp2) v(xdp.xcore.egp3) v(xdp.xcore.egp4) v(xdp.xcore.egn1) v(xdp.xcore.egn2) v(xdp.xcore.egn3) v(xdp.xcore.egn4)
+ v(xdp.xreplica.ca) v(xdp.xreplica.cb) v(xdp.xreplica.er)
+ v(xdp.xbuffer.ep) v(xdp.xbuffer.en) v(xdp.xbias.n1) v(xdp.xbias.eg) v(xdp.xbuffer.fc)
echo "pd_entry: transient written"
rusage time
.endc
.end
