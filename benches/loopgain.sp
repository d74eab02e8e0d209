loopgain bench: duty-cycle loop and test-mode follower gain with no drive, Tian probe at the error amplifier's output
.param fin=12e9
.include $ROOT/benches/fixture.inc

* normal mode, then test mode with the DAC 20 codes below vb_ref
* The DAC is its Thevenin equivalent: the code's drop below vb_ref behind its 1 kOhm.
.param test_level=0
Vtest test 0 {test_level*vdd_dig}
Vcode vb_ref dac_open 0.2
XRdac dac_open vdac 0 rppd w=1u l=3.58u

* powered up
Vpd pd 0 0

* doubler path wired as in doubler_path, the amplifier output apart
Xpd pd vos_n vb_ref iref wake_b hold_b vcc vcc_i vdd_dig 0 power_down
Xbias iref vb_ref vb_gm wake_b vcc_i 0 bias
Xcore in_p in_n col_p col_n vos_n vb_ref vb_gm 0 doubler_core
Xtank col_p col_n vcc_i 0 output_tank
Xbuffer col_p col_n out_p out_n vcc_i 0 output_buffer
Xreplica in_p in_n vos_rep vb_ref iref sense_a sense_b vcc_i 0 duty_replica
Xamp amp_inp amp_inn amp_out iref hold_b vcc_i 0 error_amp
Xmode test sense_a sense_b vdac vos_n amp_inp amp_inn vos_rep atest vcc_i vdd_dig 0 mode_switch
Cwvos vos_n 0 50f

* Tian probe between the amplifier and vos_n
* Every feedback path passes this one wire, including the weak one through the quad's base current
* and vb_ref in normal mode and the follower's own in test mode, so a series voltage and a shunt
* current injection give the whole return ratio with both sides loaded exactly and the closed-loop
* operating point untouched.
Vprobe vos_n amp_out dc 0 ac 1
Iprobe 0 amp_out dc 0 ac 0

.control
set num_threads=1
save v(amp_out) v(vos_n) i(Vprobe)

foreach level 0 1
  alterparam test_level = $level
  reset

  * inject a voltage
  echo "loopgain: voltage injection, TEST at $level"
  ac dec 40 10 20e9
  let tv = -v(amp_out) / v(vos_n)
  set tv_plot = $curplot

  * inject a current
  echo "loopgain: current injection, TEST at $level"
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 10 20e9

  * combine the two injections (Middlebrook, Measurement of loop gain in feedback systems)
  * i(Vprobe) flows from the load side into the amplifier side, so the amplifier takes
  * 1 + i(Vprobe) of the injected current and the load takes the rest.
  let ti = -(1 + i(Vprobe)) / i(Vprobe)
  let tv = {$tv_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let loop_db = db(loop_mag)
  meas ac loop_10hz_db find loop_db at=10
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  if $level = 0
    let pm_deg = 180 + phase_cross
    let f_cross_mhz = f_cross / 1e6
    print pm_deg f_cross_mhz
  else
    let follower_pm_deg = 180 + phase_cross
    let follower_cross_mhz = f_cross / 1e6
    print follower_pm_deg follower_cross_mhz
  end
  destroy all
end
rusage time
.endc
.end
