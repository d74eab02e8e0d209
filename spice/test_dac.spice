* test-mode offset DAC
.subckt test_dac vb_ref code0 code1 code2 code3 code4 code5 vdac vbn vcc vdd_dig gnd

* output and dump resistors from vb_ref
* Every bit's current flows in one of the two, so vb_ref carries a constant 650 uA at any code.
XRout vb_ref vdac gnd rppd w=4u l=14.7u                   $ 973 ohm: 10 mV per 10.3 uA, the bit unit with its mirrors' drain-voltage gain
XRdump vb_ref dump gnd rppd w=4u l=14.7u                  $ 973 ohm: matches XRout so the load on vb_ref holds

* feed the bit currents back into vb_ref
* vb_ref sits only 0.11 to 0.27 V below VCC, so the feed is a PMOS mirror in weak inversion.
XMfn feed vbn gnd gnd sg13_hv_nmos w=10u l=1u ng=2        $ 100 uA, the IREF unit
XMfd feed feed vcc vcc sg13_hv_pmos w=160u l=2u ng=16     $ diode at 0.6 uA/um, weak inversion
XMfs vb_ref feed vcc vcc sg13_hv_pmos w=1058u l=2u ng=126 $ 660 uA: the six bit currents (63 x 10.3 uA) with a little over, which the diode takes

* local gate line with 1 um fingers, so every bit is made of the same finger as its reference
* The mirrors here are 2 um long to halve their drain-voltage gain, which moves the step with corner.
XMfr vbd feed vcc vcc sg13_hv_pmos w=160u l=2u ng=16      $ 100 uA copy of the feed diode
XMfg vbd vbd gnd gnd sg13_hv_nmos w=10u l=2u ng=10        $ 100 uA in ten 1 um fingers: 10 uA a finger

* bit currents, binary in 1 um fingers
XMs0 tail0 vbd gnd gnd sg13_hv_nmos w=1u l=2u ng=1        $ 10 uA, the LSB
XMs1 tail1 vbd gnd gnd sg13_hv_nmos w=2u l=2u ng=2        $ 20 uA
XMs2 tail2 vbd gnd gnd sg13_hv_nmos w=4u l=2u ng=4        $ 40 uA
XMs3 tail3 vbd gnd gnd sg13_hv_nmos w=8u l=2u ng=8        $ 80 uA
XMs4 tail4 vbd gnd gnd sg13_hv_nmos w=16u l=2u ng=16      $ 160 uA
XMs5 tail5 vbd gnd gnd sg13_hv_nmos w=32u l=2u ng=32      $ 320 uA, the MSB

* steering pairs: bit high sends its current to vdac
* Switches keep one 0.5 um finger per 10 uA, so every tail sits at the same voltage.
XMo0 vdac on0 tail0 gnd sg13_hv_nmos w=0.5u l=0.5u ng=1
XMd0 dump off0 tail0 gnd sg13_hv_nmos w=0.5u l=0.5u ng=1
XMo1 vdac on1 tail1 gnd sg13_hv_nmos w=1u l=0.5u ng=2
XMd1 dump off1 tail1 gnd sg13_hv_nmos w=1u l=0.5u ng=2
XMo2 vdac on2 tail2 gnd sg13_hv_nmos w=2u l=0.5u ng=4
XMd2 dump off2 tail2 gnd sg13_hv_nmos w=2u l=0.5u ng=4
XMo3 vdac on3 tail3 gnd sg13_hv_nmos w=4u l=0.5u ng=8
XMd3 dump off3 tail3 gnd sg13_hv_nmos w=4u l=0.5u ng=8
XMo4 vdac on4 tail4 gnd sg13_hv_nmos w=8u l=0.5u ng=16
XMd4 dump off4 tail4 gnd sg13_hv_nmos w=8u l=0.5u ng=16
XMo5 vdac on5 tail5 gnd sg13_hv_nmos w=16u l=0.5u ng=32
XMd5 dump off5 tail5 gnd sg13_hv_nmos w=16u l=0.5u ng=32

* level shifters
Xls0 code0 on0 off0 vcc vdd_dig gnd dac_level_shifter
Xls1 code1 on1 off1 vcc vdd_dig gnd dac_level_shifter
Xls2 code2 on2 off2 vcc vdd_dig gnd dac_level_shifter
Xls3 code3 on3 off3 vcc vdd_dig gnd dac_level_shifter
Xls4 code4 on4 off4 vcc vdd_dig gnd dac_level_shifter
Xls5 code5 on5 off5 vcc vdd_dig gnd dac_level_shifter

* estimated wire loads, removed once drawn
Cwdac vdac gnd 20f                                        $ wire load: switch drains to the output
.ends test_dac

* one bit, VDD_DIG to VCC with both polarities buffered
.subckt dac_level_shifter in on off vcc vdd_dig gnd
XMi1 in_b in vdd_dig vdd_dig sg13_hv_pmos w=4u l=0.5u ng=1  $ wide: only 0.2 V of overdrive at 1.08 V
XMi2 in_b in gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1
XMl1 shift_b in gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2       $ strong pull-down against the weak PMOS at 1.08 V of gate drive
XMl2 shift in_b gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2
XMl3 shift_b shift vcc vcc sg13_hv_pmos w=1u l=1u ng=1      $ weak cross-coupled loads, no static current
XMl4 shift shift_b vcc vcc sg13_hv_pmos w=1u l=1u ng=1
XMb1 off shift vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1        $ drives the switch gates in under 0.5 ns
XMb2 off shift gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XMb3 on off vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1
XMb4 on off gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
.ends dac_level_shifter
