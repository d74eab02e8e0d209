* output buffer
.subckt output_buffer in_p in_n rf_p rf_n vbn vcc gnd

* emitter followers
XQfp vcc in_p ep gnd npn13G2 Nx=4          $ 6 mA at 1.5 mA/finger, near peak fT
XQfn vcc in_n en gnd npn13G2 Nx=4          $ 6 mA

* sinks behind isolation
XRip ep sp gnd rppd w=4u l=1.27u           $ 100 ohm: hides the sink's drain capacitance from the output
XRin en sn gnd rppd w=4u l=1.27u           $ 100 ohm
XMsp sp vbn gnd gnd sg13_hv_nmos w=600u l=1u ng=30   $ 6 mA: 60 copies of the 100 uA unit
XMsn sn vbn gnd gnd sg13_hv_nmos w=600u l=1u ng=30   $ 6 mA

* output coupling
XCop ep rf_p cap_cmim w=26u l=26u          $ 1 pF: 6.6 ohm at 24 GHz in series with 50 ohm
XCon en rf_n cap_cmim w=26u l=26u          $ 1 pF
.ends output_buffer
