* doubler path
.subckt doubler_path in_p in_n out_p out_n iref test pd vdac sense_a sense_b vb_ref vos_n atest
+ wake_b vcc vcc_i vdd_dig gnd

* supply header and power-down control
Xpd pd vos_n vb_ref iref wake_b hold_b vcc vcc_i vdd_dig gnd power_down

* bias
Xbias iref vb_ref vb_gm wake_b vcc_i gnd bias

* signal path
Xcore in_p in_n col_p col_n vos_n vb_ref vb_gm gnd doubler_core
Xtank col_p col_n vcc_i gnd output_tank
Xbuffer col_p col_n out_p out_n vcc_i gnd output_buffer

* duty-cycle loop
Xreplica in_p in_n vos_rep vb_ref iref sense_a sense_b vcc_i gnd duty_replica
Xamp amp_inp amp_inn vos_n iref hold_b vcc_i gnd error_amp
Xmode test sense_a sense_b vdac vos_n amp_inp amp_inn vos_rep atest vcc_i vdd_dig gnd mode_switch

* estimated wire loads, removed once drawn
Cwvos vos_n gnd 50f                 $ wire load: vos_n to the quad's and the replica's chokes
Cwrail vcc_i gnd 200f               $ wire load: vcc_i strap from the header to every block, about 600 um
Cwpd pd gnd 20f                     $ wire load: PD to the level shifter
Cwwake wake_b gnd 30f               $ wire load: wake_b to the bias and DAC pull-downs
Cwhold hold_b gnd 20f               $ wire load: hold_b to the amplifier's clamp
.ends doubler_path
