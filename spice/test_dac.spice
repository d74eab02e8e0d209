* test-mode offset DAC
.subckt test_dac vb_ref code0 code1 code2 code3 code4 code5 vdac vbn wake_b vcc vdd_dig gnd

* output and dump resistors from vb_ref
* Every bit's current flows in one of the two, so vb_ref carries a constant 630 uA at any code.
XRout vb_ref vdac gnd rppd w=4u l=15.21u                  $ 1 kOhm: 10 mV per 10 uA, IREF / 10, so the step is 1.2 V x R / 12 R
XRdump vb_ref dump gnd rppd w=4u l=15.21u                 $ matches XRout so the load on vb_ref holds
XCdump dump gnd cap_cmim w=12.9u l=12.9u                  $ 0.25 pF, the replica choke on vdac, so the load holds through a step too

* copy IREF at the drain voltage of its own diode
* The IREF diode sits at vbn, so XMfn's cascode is biased one cascode V_GS above a copy of
* that diode. Left at the feed node, XMfn ran 1.2% to 4.1% high over corners.
XMfn fn_drain vbn gnd gnd sg13_hv_nmos w=10u l=1u ng=2    $ 100 uA, the IREF diode's own fingers
XMfc feed vcn fn_drain gnd sg13_hv_nmos w=40u l=0.5u ng=4 $ wide so 0.25 V across it keeps it saturated at slow_cold
XMkp vcn feed vcc vcc sg13_hv_pmos w=40u l=2u ng=4        $ 25 uA, a quarter of the feed
XMk1 vcn vcn stack gnd sg13_hv_nmos w=10u l=0.5u ng=1     $ XMfc's current density
XMk2 stack stack gnd gnd sg13_hv_nmos w=2.5u l=1u ng=1    $ the IREF diode's density, so stack sits at vbn

* start the feed
* The feed and its cascode bias hold each other up, and with no current in either they stay off:
* after a VCC ramp the feed once came up 294 ns late (slow_cold), and then only slowly, because
* 100 uA must pull down the 6.7 pF of the feed's gate line. XMsu pulls the line down until the
* bit sources' gate line, which only the running feed sets up, turns XMsd on and ends the kick.
XMsp kick gnd vcc vcc sg13_hv_pmos w=1u l=10u ng=1        $ weak pull-up: a few uA, the only static cost
XMsd kick vbd gnd gnd sg13_hv_nmos w=10u l=1u ng=2       $ ends the kick once vbd is up: wide, so vbd's 0.7 V outruns the pull-up
XMsu feed kick gnd gnd sg13_hv_nmos w=2u l=1u ng=1        $ about 0.4 mA at full gate drive: the feed's line in about 15 ns

* feed the bit currents back into vb_ref
* vb_ref sits only 0.11 to 0.27 V below VCC, so the feed is a PMOS mirror in weak inversion.
XMfd feed feed vcc vcc sg13_hv_pmos w=160u l=2u ng=16     $ diode at 0.6 uA/um, weak inversion
XMfw feed wake_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1   $ wake: the feed's line held at ground until the header turns on, so the mirrors start on
XMfs vb_ref feed vcc vcc sg13_hv_pmos w=1058u l=2u ng=126 $ 660 uA: the six bit currents and the half LSB with a little over, which the diode takes

* place the codes half an LSB high
* With 5 uA into vdac, code k sets vb_ref - (k - 0.5) x 10 mV. The SAR keeps a trial bit while the
* offset is not too large, so it settles on the code nearest the null instead of the one below it.
XMh vdac feed vcc vcc sg13_hv_pmos w=8u l=2u ng=1         $ 5 uA, IREF / 20

* cascode bias for the bit currents
XMcp vcas feed vcc vcc sg13_hv_pmos w=160u l=2u ng=16     $ 100 uA, the feed's own: charges XCcas in about 15 ns at power-up
XMcd vcas vcas gnd gnd sg13_hv_nmos w=6u l=2u ng=4        $ holds the bit sources near 0.45 V: four of the 25 uA finger
XCcas vcas gnd cap_cmim w=26u l=26u                       $ 1 pF: the switching tails kick the cascode gates through their overlap

* local gate line with 1 um fingers, so every bit is made of the same finger as its reference
* The reference diode is cascoded like the bits, so its drain sits exactly where theirs do.
XMfr vbd feed vcc vcc sg13_hv_pmos w=160u l=2u ng=16      $ 100 uA copy of the feed diode
XMgc vbd vcas ref_drain gnd sg13_hv_nmos w=20u l=1u ng=10 $ 2 um a 10 uA finger, as in the bit cascodes
XMfg ref_drain vbd gnd gnd sg13_hv_nmos w=10u l=2u ng=10  $ 100 uA in ten 1 um fingers: 10 uA a finger
XCvbd vbd gnd cap_cmim w=26u l=26u                        $ 1 pF holds the gate line against the same kicks

* bit currents, binary in 1 um fingers under 2 um cascode fingers
XMs0 source0 vbd gnd gnd sg13_hv_nmos w=1u l=2u ng=1      $ 10 uA, the LSB
XMs1 source1 vbd gnd gnd sg13_hv_nmos w=2u l=2u ng=2
XMs2 source2 vbd gnd gnd sg13_hv_nmos w=4u l=2u ng=4
XMs3 source3 vbd gnd gnd sg13_hv_nmos w=8u l=2u ng=8
XMs4 source4 vbd gnd gnd sg13_hv_nmos w=16u l=2u ng=16
XMs5 source5 vbd gnd gnd sg13_hv_nmos w=32u l=2u ng=32    $ 320 uA, the MSB
XMc0 tail0 vcas source0 gnd sg13_hv_nmos w=2u l=1u ng=1
XMc1 tail1 vcas source1 gnd sg13_hv_nmos w=4u l=1u ng=2
XMc2 tail2 vcas source2 gnd sg13_hv_nmos w=8u l=1u ng=4
XMc3 tail3 vcas source3 gnd sg13_hv_nmos w=16u l=1u ng=8
XMc4 tail4 vcas source4 gnd sg13_hv_nmos w=32u l=1u ng=16
XMc5 tail5 vcas source5 gnd sg13_hv_nmos w=64u l=1u ng=32

* output gate 0.5 V below VCC
XRog vcc out_gate gnd rppd w=2u l=38.3u                   $ 5 kOhm: 0.5 V at 100 uA, an I R product like the step
XMog out_gate vbn gnd gnd sg13_hv_nmos w=10u l=1u ng=2    $ 100 uA, the IREF diode's own fingers
XCog vcc out_gate cap_cmim w=26u l=26u                    $ 1 pF holds the gate against the switching tails

* steering pairs: bit high sends its current to vdac
* The output switches sit on the fixed gate and only the dump switches are driven, between
* ground and VCC. A rising dump gate takes the current over smoothly, a falling one hands it back
* at once, so both switches are never off together and the bit sources are never kicked. The
* fingers are wide for a low overdrive: with the dump gate at VCC, the output switch's 0.5 V less
* of gate drive leaves under 0.03% of the bit current in vdac at 105 C.
XMo0 vdac out_gate tail0 gnd sg13_hv_nmos w=2u l=0.5u ng=1   $ one 2 um finger per 10 uA, so every tail sits at the same voltage
XMd0 dump dump_gate0 tail0 gnd sg13_hv_nmos w=2u l=0.5u ng=1
XMo1 vdac out_gate tail1 gnd sg13_hv_nmos w=4u l=0.5u ng=2
XMd1 dump dump_gate1 tail1 gnd sg13_hv_nmos w=4u l=0.5u ng=2
XMo2 vdac out_gate tail2 gnd sg13_hv_nmos w=8u l=0.5u ng=4
XMd2 dump dump_gate2 tail2 gnd sg13_hv_nmos w=8u l=0.5u ng=4
XMo3 vdac out_gate tail3 gnd sg13_hv_nmos w=16u l=0.5u ng=8
XMd3 dump dump_gate3 tail3 gnd sg13_hv_nmos w=16u l=0.5u ng=8
XMo4 vdac out_gate tail4 gnd sg13_hv_nmos w=32u l=0.5u ng=16
XMd4 dump dump_gate4 tail4 gnd sg13_hv_nmos w=32u l=0.5u ng=16
XMo5 vdac out_gate tail5 gnd sg13_hv_nmos w=64u l=0.5u ng=32
XMd5 dump dump_gate5 tail5 gnd sg13_hv_nmos w=64u l=0.5u ng=32

* dump gate drivers, VDD_DIG in and VCC out
* A code line high pulls its dump gate to ground, a low one leaves it to rise through its
* resistor. The pull-down is sized for 0.3 V at most with 1.08 V of gate drive.
XRu0 vcc dump_gate0 gnd rppd w=0.5u l=153.6u              $ 80 kOhm, 30 uA while the bit is on
XMu0 dump_gate0 code0 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XRu1 vcc dump_gate1 gnd rppd w=0.5u l=153.6u              $ 80 kOhm
XMu1 dump_gate1 code1 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XRu2 vcc dump_gate2 gnd rppd w=0.5u l=153.6u              $ 80 kOhm
XMu2 dump_gate2 code2 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
XRu3 vcc dump_gate3 gnd rppd w=0.5u l=76.7u               $ 40 kOhm, scaled to its switch gate
XMu3 dump_gate3 code3 gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1
XRu4 vcc dump_gate4 gnd rppd w=1u l=76.7u                 $ 20 kOhm
XMu4 dump_gate4 code4 gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2
XRu5 vcc dump_gate5 gnd rppd w=1u l=38.2u                 $ 10 kOhm, 250 uA while the MSB is on
XMu5 dump_gate5 code5 gnd gnd sg13_hv_nmos w=16u l=0.5u ng=4

* estimated wire loads, removed once drawn
Cwdac vdac gnd 20f                                        $ wire load: switch drains to the output
.ends test_dac
