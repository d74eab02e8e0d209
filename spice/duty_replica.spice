* duty-cycle replica
.subckt duty_replica in_p in_n vos_rep vb_ref vbn sense_a sense_b vcc gnd

* drive dividers, a quarter of the quad's
XCd1 in_p br1 cap_cmim w=6.85u l=6.85u      $ 70 fF series leg
XCd2 in_n br2 cap_cmim w=6.85u l=6.85u      $ 70 fF
XCs1 br1 gnd cap_cmim w=3.65u l=3.65u       $ 20 fF shunt leg, keeps the quad's 0.7 ratio with a quarter of the base
XCs2 br2 gnd cap_cmim w=3.65u l=3.65u       $ 20 fF

* offset chokes, four quad chokes in series
XRc1a vos_rep c1a gnd rppd w=2u l=3.58u     $ 4 x 500 ohm: same base-current drop as the quad at a quarter of its current
XRc1b c1a c1b gnd rppd w=2u l=3.58u
XRc1c c1b c1c gnd rppd w=2u l=3.58u
XRc1d c1c br1 gnd rppd w=2u l=3.58u
XRc2a vb_ref c2a gnd rppd w=2u l=3.58u      $ 4 x 500 ohm on the 75% side
XRc2b c2a c2b gnd rppd w=2u l=3.58u
XRc2c c2b c2c gnd rppd w=2u l=3.58u
XRc2d c2c br2 gnd rppd w=2u l=3.58u

* replica pair
XQr1 ca br1 er gnd npn13G2 Nx=2             $ one quad instance: 25% side
XQr2 cb br2 er gnd npn13G2 Nx=2             $ one quad instance: 75% side
XRt er tail gnd rppd w=4u l=2.8u            $ 200 ohm: hides the tail's drain capacitance from the 24 GHz emitter
XMt tail vbn gnd gnd sg13_hv_nmos w=125u l=1u ng=12    $ 1.25 mA, a quarter of I_DC

* sense resistors, 3:1
XRa1 vcc sa1 gnd rppd w=2u l=2.58u          $ 3 x 370 ohm on the 25% side
XRa2 sa1 sa2 gnd rppd w=2u l=2.58u
XRa3 sa2 ca gnd rppd w=2u l=2.58u
XRb vcc cb gnd rppd w=2u l=2.58u            $ 370 ohm: 0.35 V at 0.94 mA
XCa ca gnd cap_cmim w=8.2u l=8.2u           $ 100 fF: 1.4 GHz with 1.1 kOhm, first ripple pole
XCb cb gnd cap_cmim w=14.1u l=14.1u         $ 300 fF: 1.4 GHz with 370 ohm

* ripple filter
XRfa ca sense_a gnd rppd w=1u l=1.65u       $ 500 ohm
XRfb cb sense_b gnd rppd w=1u l=1.65u       $ 500 ohm
XCfa sense_a gnd cap_cmim w=11.5u l=11.5u   $ 200 fF: second pole at 1.6 GHz
XCfb sense_b gnd cap_cmim w=11.5u l=11.5u   $ 200 fF

* estimated wire loads, removed once drawn
Cwer er gnd 5f                              $ wire load: replica emitters
Cwsa sense_a gnd 10f                        $ wire load: sense_a to the mode switch and the comparator
Cwsb sense_b gnd 10f                        $ wire load: sense_b to the mode switch and the comparator
.ends duty_replica
