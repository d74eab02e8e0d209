* output tank
.subckt output_tank out_p out_n vcc gnd

* centre-tap feed
XRf vcc tap gnd rppd w=20u l=0.65u         $ 12 ohm: 120 mV at 10 mA, keeps the quad's off-side VCE under 1.6 V
XCd tap gnd cap_cmim w=40u l=40u           $ 2.4 pF: 2.8 ohm at 24 GHz, decouples the tap

* coil model, outside the drawn core
Lp tap coil_p 0.4n                         $ coil model: 0.4 nH a half, 0.6 nH a side in differential mode
Ln coil_n tap 0.4n                         $ coil model: dots at opposite ends, so differential current aids
Kpn Lp Ln 0.5                              $ coil model: centre-tapped spiral, so common mode sees only 0.2 nH
Rsp coil_p out_p 9.05                      $ coil model: wL/Q at 24 GHz for Q = 10 on 0.6 nH
Rsn coil_n out_n 9.05                      $ coil model

* load resistor
XRl out_p out_n gnd rppd w=4u l=4.8u       $ 330 ohm differential: loaded Q under 2 and the collector swing inside 1.6 V of VCE
.ends output_tank
