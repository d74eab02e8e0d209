* output buffer
.subckt output_buffer in_p in_n rf_p rf_n vcc gnd

* collector feed
* The followers' collectors sit 0.17 V below VCC, because at 2.625 V and +3 dBm their emitter
* troughs would otherwise put 1.55 V across them. The shared node carries only common-mode current.
XRfc vcc fc gnd rppd w=30u l=0.7u          $ 8.4 ohm: 0.17 V at 20 mA
XCfc fc gnd cap_cmim w=40u l=40u           $ 2.4 pF: holds the collectors at AC ground

* emitter followers
XQfp fc in_p ep gnd npn13G2 Nx=6           $ 10 mA at 1.7 mA/finger, still under 3 mA/finger at the top of the swing
XQfn fc in_n en gnd npn13G2 Nx=6           $ 10 mA

* resistor sinks
* An rppd sink has almost no capacitance, where a 10 mA NMOS sink brought 0.5 pF that its
* isolation resistor could only partly hide. 10 mA covers the 24 GHz load and node current at the trough.
XRsp ep gnd gnd rppd w=10u l=5.1u          $ 140 ohm: 10 mA from the 1.4 V emitter
XRsn en gnd gnd rppd w=10u l=5.1u          $ 140 ohm

* output coupling
XCop ep rf_p cap_cmim w=26u l=26u          $ 1 pF: 6.6 ohm at 24 GHz in series with 50 ohm
XCon en rf_n cap_cmim w=26u l=26u          $ 1 pF

* estimated wire loads, removed once drawn
Cwep ep gnd 3f                             $ wire load: follower emitter to its sink and coupling plate
Cwen en gnd 3f                             $ wire load
Cwop rf_p gnd 10f                          $ wire load: 100 um of TopMetal2 from the coupling plate to the pad
Cwon rf_n gnd 10f                          $ wire load
.ends output_buffer
