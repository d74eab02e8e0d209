* output tank
.subckt output_tank out_p out_n vcc gnd

* centre-tap feed
XRf vcc tap gnd rppd w=20u l=1u            $ 16.5 ohm: 165 mV at 10 mA keeps the quad's off-side VCE under 1.6 V with the coil's DC drop near zero
XCd tap gnd cap_cmim w=40u l=40u           $ 2.4 pF: 2.8 ohm at 24 GHz, decouples the tap

* coil model, outside the drawn core
* DC flows only through the winding's own resistance; the RF loss sits across the coil, where it
* carries no DC, so the collectors sit where they would over a real spiral.
Lp tap wind_p 0.21n                        $ coil model: 0.21 nH a half, 0.63 nH across the coil, centres the tank near 26 GHz with the wire loads, where the 28 GHz edge gains what the core and followers lose there
Ln wind_n tap 0.21n                        $ coil model: dots at opposite ends, so differential current aids
Kpn Lp Ln 0.5                              $ coil model: centre-tapped spiral, so common mode sees only 0.1 nH
Rdcp wind_p out_p 0.15 tc1=3.8e-3          $ coil model: 0.3 ohm of TopMetal2 end to end, 3800 ppm/K (SG13G2 process specification, 2.13)
Rdcn wind_n out_n 0.15 tc1=3.8e-3          $ coil model
Rloss out_p out_n 0.97k tc1=-3.8e-3 tc2=1.4e-5 $ coil model: Q = 10 at 24 GHz with the winding's 0.3 ohm; the loss follows the metal

* load resistor
XRl out_p out_n gnd rppd w=4u l=4.19u      $ 290 ohm differential: loaded Q at most 2.4 (slow_cold) and the collector swing inside 1.6 V of VCE

* estimated wire loads, removed once drawn
* The coil's own capacitance stays with the coil model; the route is the drawn level's.
Ccoilp out_p gnd 6f                        $ coil model: half of about 12 fF from a 0.6 nH TopMetal2 spiral to substrate
Ccoiln out_n gnd 6f                        $ coil model
Cwtp out_p gnd 5f                          $ wire load: 70 um of TopMetal1 at 0.065 fF/um, core to coil and on to the followers
Cwtn out_n gnd 5f                          $ wire load
.ends output_tank
