* mode switches
.subckt mode_switch test sense_a sense_b vdac vos_n amp_inp amp_inn vos_rep atest vcc vdd_dig gnd

* invert TEST in the logic domain
XMi1 test_b test vdd_dig vdd_dig sg13_hv_pmos w=4u l=0.5u ng=1    $ wide: only 0.2 V of overdrive at 1.08 V
XMi2 test_b test gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1

* shift TEST to the VCC domain
XMl1 shift_b test gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2          $ strong pull-down against the weak PMOS at 1.08 V of gate drive
XMl2 shift test_b gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2
XMl3 shift_b shift vcc vcc sg13_hv_pmos w=1u l=1u ng=1            $ weak cross-coupled loads, no static current
XMl4 shift shift_b vcc vcc sg13_hv_pmos w=1u l=1u ng=1

* buffer the switch controls
XMb1 mode_lo shift vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1          $ mode_lo is high in normal mode
XMb2 mode_lo shift gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XMb3 mode_hi mode_lo vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1        $ mode_hi is high in test mode
XMb4 mode_hi mode_lo gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1

* amplifier inputs: sense nodes in normal mode, follower on vdac in test mode
* The PMOS carries these levels, which sit within 0.9 V of VCC; the NMOS only helps near 1.6 V.
XMa1 sense_a mode_hi amp_inp vcc sg13_hv_pmos w=4u l=0.5u ng=1    $ 1 kOhm against a gate: no DC error
XMa2 sense_a mode_lo amp_inp gnd sg13_hv_nmos w=1u l=0.5u ng=1
XMa3 vdac mode_lo amp_inp vcc sg13_hv_pmos w=4u l=0.5u ng=1
XMa4 vdac mode_hi amp_inp gnd sg13_hv_nmos w=1u l=0.5u ng=1
XMb5 sense_b mode_hi amp_inn vcc sg13_hv_pmos w=4u l=0.5u ng=1
XMb6 sense_b mode_lo amp_inn gnd sg13_hv_nmos w=1u l=0.5u ng=1
XMb7 vos_n mode_lo amp_inn vcc sg13_hv_pmos w=4u l=0.5u ng=1
XMb8 vos_n mode_hi amp_inn gnd sg13_hv_nmos w=1u l=0.5u ng=1

* replica's 25% side: vos_n in normal mode, vdac in test mode
XMr1 vos_n mode_hi vos_rep vcc sg13_hv_pmos w=8u l=0.5u ng=2      $ 0.5 kOhm in series with the 2 kOhm choke, inside the loop
XMr2 vos_n mode_lo vos_rep gnd sg13_hv_nmos w=2u l=0.5u ng=1
XMr3 vdac mode_lo vos_rep vcc sg13_hv_pmos w=8u l=0.5u ng=2
XMr4 vdac mode_hi vos_rep gnd sg13_hv_nmos w=2u l=0.5u ng=1

* analog test pin
XRt vos_n atest gnd rppd w=1u l=76.7u                           $ 20 kOhm: keeps the pin's load off the loop
.ends mode_switch
