* error amplifier
.subckt error_amp inp inn out vbn vcc gnd

* sense the error with a degenerated pair
XM1 stage1 inp tail_p gnd sg13_hv_nmos w=10u l=1u ng=1 $ wide so 1/gm (5 kOhm) stays small beside half of XRd
XM2 mirror inn tail_n gnd sg13_hv_nmos w=10u l=1u ng=1 $ matches XM1
XRd tail_p tail_n gnd rppd w=0.5u l=60u $ 31 kOhm sets gm near 40 uS for 6 MHz with XCc and a linear range near 1 V
XM5a tail_p vbn gnd gnd sg13_hv_nmos w=2u l=1u ng=1 $ 20 uA from vbn
XM5b tail_n vbn gnd gnd sg13_hv_nmos w=2u l=1u ng=1 $ 20 uA from vbn

* load the pair with a low-VSG mirror
* The mirror runs close to weak inversion so the pair's drains sit only 0.8 to 0.9 V below vcc.
* With the inputs 0.35 V below vcc this keeps V_GD of the pair under 0.55 V, while body effect lifts its threshold to about 0.85 V.
XM3 mirror mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 $ wide and short for a low VSG at 20 uA
XM4 stage1 mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 $ matches XM3

* drive vos_n
XM6 out stage1 vcc vcc sg13_hv_pmos w=150u l=0.5u ng=30 $ 7.5 times XM3 for 150 uA at the mirror's VSG, VDSAT 0.17 V for headroom at vcc - 0.3 V
XM7 out vbn gnd gnd sg13_hv_nmos w=15u l=1u ng=3 $ 150 uA from vbn with 5 um fingers like the bias diode

* compensate with a nulling resistor
* Keep XRz near 2 kOhm because a larger value lifts the gain around 100 MHz and costs phase in the duty-cycle loop.
XRz stage1 zero gnd rppd w=1u l=8u $ 2.1 kOhm places the zero near 100 MHz against the output pole with the base load
XCc zero out cap_cmim w=25.8u l=25.8u $ 1 pF sets GBW with XRd and slew with the 40 uA tail
.ends error_amp
