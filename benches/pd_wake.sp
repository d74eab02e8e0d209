pd_wake bench: wake of the doubler path from a settled power-down to lock
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* power-down released at t_wake
* The operating point is taken with pd_level at 1, so the transient starts from a settled
* power-down with the input switching on at t = 0.
.param pd_level=0 t_wake=2n
Vpd pd 0 pwl(0 {pd_level*vdd_dig} {t_wake} {pd_level*vdd_dig} {t_wake+50p} 0)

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

.control
set num_threads=1

* reference: the settled no-drive operating point, powered up
save v(sense_a) v(sense_b)
op
let sense_ref = v(sense_a) - v(sense_b)
print sense_ref > pd_wake_op.txt

* wake from a settled power-down
alterparam pd_level = 1
reset
save v(pd) v(sense_a) v(sense_b) v(vos_n) v(vb_ref) v(vcc_i) v(iref) v(xdp.hold_b)
+ v(xdp.xbias.vbp) v(xdp.xbias.vbr) v(xdp.xamp.stage1) v(xdac.feed) v(xdac.vbd) i(Vcc)
+ v(xdp.col_p) v(xdp.col_n) v(xdp.vb_gm) v(xdp.xcore.ea) v(xdp.xcore.eb)
+ v(xdp.xcore.egp1) v(xdp.xcore.egp2) v(xdp.xcore.egp3) v(xdp.xcore.egp4) v(xdp.xcore.egn1) v(xdp.xcore.egn2) v(xdp.xcore.egn3) v(xdp.xcore.egn4)
+ v(xdp.xreplica.ca) v(xdp.xreplica.cb) v(xdp.xreplica.er)
+ v(xdp.xbuffer.ep) v(xdp.xbuffer.en) v(xdp.xbias.n1) v(xdp.xbias.eg) v(xdp.xbuffer.fc)
tran 2p 200n 0 2p
wrdata pd_wake.txt v(pd) v(sense_a) v(sense_b) v(vos_n) v(vb_ref) v(vcc_i) v(iref) v(xdp.hold_b)
+ v(xdp.xbias.vbp) v(xdp.xbias.vbr) v(xdp.xamp.stage1) v(xdac.feed) v(xdac.vbd) i(Vcc)
+ v(xdp.col_p) v(xdp.col_n) v(xdp.vb_gm) v(xdp.xcore.ea) v(xdp.xcore.eb)
+ v(xdp.xcore.egp1) v(xdp.xcore.egp2) v(xdp.xcore.egp3) v(xdp.xcore.egp4) v(xdp.xcore.egn1) v(xdp.xcore.egn2) v(xdp.xcore.egn3) v(xdp.xcore.egn4)
+ v(xdp.xreplica.ca) v(xdp.xreplica.cb) v(xdp.xreplica.er)
+ v(xdp.xbuffer.ep) v(xdp.xbuffer.en) v(xdp.xbias.n1) v(xdp.xbias.eg) v(xdp.xbuffer.fc)
echo "pd_wake: transient written"
rusage time
.endc
.end
