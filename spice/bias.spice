* bias distribution
.subckt bias iref vb_ref vb_gm wake_b vcc gnd

* reference mirror
* IREF is the NMOS gate line (vbn) of every sink in the IP
XMr iref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2      $ IREF 100 uA, 0.35 V of overdrive
XMpn vbp iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2       $ 100 uA into the PMOS diode
XMpd vbp vbp vcc vcc sg13_hv_pmos w=40u l=1u ng=4       $ PMOS diode, low overdrive so the sources work near 0.25 V
XMpw vbp wake_b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2  $ wake: vbp rises from ground with the rail

* emitter level n1 = VCC - D
* The drop is 5 mA in 214 ohm rather than 100 uA in 12 kOhm because n1 also takes the diode's
* current: any load on vb_ref takes from the diode, and 20 uA of it then moves D by 4 mV, not 240 mV.
XRd vcc n1 gnd rppd w=20u l=16.2u                       $ 214 ohm: D = 50 x 1.2 V x 214 / 12k = 1.07 V
XMd n1 iref gnd gnd sg13_hv_nmos w=550u l=1u ng=55      $ 5.5 mA: 5 mA for D plus the diode's 0.5 mA

* reference diode, vb_ref = n1 + V_BE
* vb_ref sits only D - V_BE below VCC (0.14 V at slow_cold), so its source is a separate mirror
* kept in weak inversion, which stays saturated with 0.1 V across it.
XMpr vbr vbr vcc vcc sg13_hv_pmos w=160u l=1u ng=16     $ 100 uA at 0.6 uA/um, weak inversion
XMnr vbr iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2      $ 100 uA into the weak PMOS diode
XMrw vbr wake_b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2  $ wake: vbr rises from ground with the rail
XMps vb_ref vbr vcc vcc sg13_hv_pmos w=800u l=1u ng=80  $ 0.5 mA into the diode; the DAC feeds its own current
XQd vb_ref vb_ref n1 gnd npn13G2 Nx=1                   $ 0.4 mA in one finger, the quad's density near its peak
XCr vb_ref gnd cap_cmim w=25u l=25u                     $ 0.9 pF: holds vb_ref against the chokes' ripple

* gm base level, vb_gm = V_BE + I_DC R_E + choke drop
XMpg vb_gm vbp vcc vcc sg13_hv_pmos w=600u l=1u ng=60   $ 1.5 mA: one gm finger's current
XRgm vb_gm bgm gnd rppd w=1u l=30.5u                    $ 8 kOhm: a quarter of the gm base current, same choke drop
XQg vb_gm bgm eg gnd npn13G2 Nx=1                       $ 1.5 mA/finger, as in the gm pair
XReg1 eg eg2 gnd rppd w=4u l=2.55u                      $ 184 ohm: two in series make the gm unit's 367 ohm
XReg2 eg2 gnd gnd rppd w=4u l=2.55u                     $ 184 ohm: 367 ohm at 1.5 mA gives 0.55 V
XCg vb_gm gnd cap_cmim w=25u l=25u                      $ 0.9 pF decoupling

* estimated wire loads, removed once drawn
Cwref vb_ref gnd 30f                                    $ wire load: vb_ref to the core's, the replica's and the DAC's resistors
Cwgm vb_gm gnd 20f                                      $ wire load: vb_gm to the core's base chokes
Cwbn iref gnd 50f                                       $ wire load: the vbn gate line to every NMOS source
.ends bias
