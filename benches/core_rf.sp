core_rf bench: doubler core output at 24 GHz with its offset held by the bench
.param fin=12e9
.include $ROOT/spice/bias.spice
.include $ROOT/spice/output_tank.spice
.include $ROOT/spice/output_buffer.spice
.include $ROOT/spice/power_down.spice
.include $ROOT/benches/fixture.inc

* quad offset near the locked value at 0 dBm
.param vos_hold=0.17
Vhold vb_ref vos_n {vos_hold}

* powered up
Vpd pd 0 0
Xpd pd vos_n vb_ref iref wake_b hold_b vcc vcc_i vdd_dig 0 power_down

* bias
Xbias iref vb_ref vb_gm wake_b vcc_i 0 bias

* device under test with its tank and buffer
Xcore in_p in_n col_p col_n vos_n vb_ref vb_gm 0 doubler_core
Xtank col_p col_n vcc_i 0 output_tank
Xbuffer col_p col_n out_p out_n vcc_i 0 output_buffer

.control
set num_threads=1
save v(out_p) v(out_n)
tran 2p 6n 0 2p
wrdata core_rf.txt v(out_p) v(out_n)
echo "core_rf: transient written"
.endc
.end
