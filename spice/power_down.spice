* power-down control
.subckt power_down pd vos_n vb_ref vbn wake_b hold_b vcc vcc_i vdd_dig gnd

* invert PD in the logic domain
XMi1 pd_b pd vdd_dig vdd_dig sg13_hv_pmos w=4u l=0.45u ng=1    $ wide: only 0.2 V of overdrive at 1.08 V
XMi2 pd_b pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* shift PD to the VCC domain
XMl1 shift_b pd gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2         $ strong pull-down against the weak PMOS at 1.08 V of gate drive
XMl2 shift pd_b gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2
XMl3 shift_b shift vcc vcc sg13_hv_pmos w=1u l=1u ng=1          $ weak cross-coupled loads, no static current
XMl4 shift shift_b vcc vcc sg13_hv_pmos w=1u l=1u ng=1

* delay the header until IREF has charged vbn
* Every delay node sits at ground while the IP runs and is charged to VCC in power-down, so the
* operating point's gmin steps cannot tip the header off.
XMr1 asleep shift_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMr2 asleep shift_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMa rail_delay shift_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1    $ charges the delay at once when PD rises
XRa asleep rail_delay gnd rppd w=0.5u l=67u                     $ 35 kOhm
XCa rail_delay gnd cap_cmim w=26u l=26u                         $ 1 pF: 30 ns with XRa to the inverter threshold, when vbn is at 95%

* drive the header gate
* The rail must rise slowly enough for every bias line to follow it. Turned on in 3 ns, vcc_i
* lifted the collectors ahead of vb_ref and the replica reached 2.1 V of VCE at tt.
XMg1 rail_b rail_delay vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMg2 rail_b rail_delay gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XMg3 wake_b rail_b vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8       $ 10 times the stage before
XMg4 wake_b rail_b gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4
XRg wake_b sleep gnd rppd w=1u l=7.4u                           $ 2 kOhm: with the header's 20 pF, vcc_i rises over about 15 ns
XMg5 sleep rail_b vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8       $ turns the header off at once, so no leakage is left after 100 ns

* supply header
XMh vcc_i sleep vcc vcc sg13_hv_pmos w=10000u l=0.45u ng=1000    $ 10 mm: 0.96 Ohm at slow_hot, 34 mV at 36 mA
XMvc vcc_i wake_b gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2         $ holds vcc_i low until the header turns on

* hold the IREF gate line low once vcc_i has fallen, and release it with PD
* The sinks must outlast the rail when PD rises: with the gm pair off and the quad bases still
* up, its VCE reached 1.66 V at tt.
XMf1 rail_low vcc_i vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1      $ off while the rail is up, so no static current
XMf2 rail_low vcc_i gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMvb vbn shift vbn_off gnd sg13_hv_nmos w=20u l=0.5u ng=4       $ 0.3 kOhm with XMvs: 30 mV with IREF flowing
XMvs vbn_off rail_low gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4

* hold the offset at zero until the bias has settled
XMb hold_delay rail_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1     $ charges the delay while the header is off
XRb sleep hold_delay gnd rppd w=0.5u l=29u                      $ 15 kOhm
XCb hold_delay gnd cap_cmim w=26u l=26u                         $ 1 pF: about 40 ns after the header starts, with the gate ramp
XMd1 hold_b hold_delay vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
XMd2 hold_b hold_delay gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XMsp vos_n hold_b vb_ref vcc sg13_hv_pmos w=10u l=0.45u ng=2    $ carries the level near vb_ref; wider ones lost the operating point at slow_hot
* In power-down both nodes sit at ground, so the short needs no NMOS half, and one lost the
* operating point of lock_hi at slow_hot.
.ends power_down
