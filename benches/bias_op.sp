bias_op bench: bias levels and every HBT's VCE at the no-drive operating point
.param fin=12e9
.include $ROOT/spice/doubler_path.spice
.include $ROOT/benches/fixture.inc

* normal mode
Vtest test 0 0

* powered up
Vpd pd 0 0

* device under test
Xdp in_p in_n out_p out_n iref test pd vb_ref sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig 0 doubler_path

.control
set num_threads=1
op

* levels
let vcc_minus_vb_ref_v = v(vcc) - v(vb_ref)
let d_v = v(vcc) - v(xdp.xcore.ea)
let ve0_v = v(xdp.xcore.ea)
let vgm_emitter_v = v(xdp.xcore.egp1)
let iref_ua = i(Vref_sense) * 1e6
let icc_ma = -i(Vcc) * 1e3
let i_bias_diode_ma = @q.xdp.xbias.xqd.qnpn13g2[ic] * 1e3
let header_drop_mv = (v(vcc) - v(vcc_i)) * 1e3
print vcc_minus_vb_ref_v d_v ve0_v vgm_emitter_v iref_ua icc_ma i_bias_diode_ma header_drop_mv

* VCE of every HBT
let vce_quad_25 = v(xdp.col_p) - v(xdp.xcore.ea)
let vce_quad_75 = v(xdp.col_n) - v(xdp.xcore.ea)
let vce_gm = v(xdp.xcore.ea) - v(xdp.xcore.egp1)
let vce_replica_25 = v(xdp.xreplica.ca) - v(xdp.xreplica.er)
let vce_replica_75 = v(xdp.xreplica.cb) - v(xdp.xreplica.er)
let vce_follower = v(xdp.xbuffer.fc) - v(xdp.xbuffer.ep)
let vce_bias_diode = v(vb_ref) - v(xdp.xbias.n1)
let vce_bias_gm = v(xdp.vb_gm) - v(xdp.xbias.eg)
print vce_quad_25 vce_quad_75 vce_gm vce_replica_25 vce_replica_75 vce_follower vce_bias_diode vce_bias_gm
rusage time
.endc
.end
