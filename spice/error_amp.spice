* error amplifier
.subckt error_amp inp inn out vbn hold_b vcc gnd

* sense the error with a degenerated pair on one tail
* The pair shares one tail so that no tail mismatch reaches the input. Keep the pair small, because
* its source capacitance bypasses the degeneration and lifts the gain near the loop's crossover.
XM1 stage1 inp src_p gnd sg13_hv_nmos w=10u l=1u ng=1 $ 10 um2: 3 mV sigma pair offset, small source capacitance
XM2 mirror inn src_n gnd sg13_hv_nmos w=10u l=1u ng=1 $ matches XM1
XRa src_p tail gnd rppd w=1u l=9.8u $ 2.6 kOhm a side: the mirror's mismatch refers to the input as it did at 20 uA through 5.3 kOhm
XRb src_n tail gnd rppd w=1u l=9.8u $ matches XRa
* The tail current sets the pair's share of the gain where the loop crosses over at high drive. That
* share is largest at slow_hot, where the pair is weakest, so a larger tail speeds lock there more
* than it lifts the no-drive crossover at fast_cold.
XM5 tail vbn gnd gnd sg13_hv_nmos w=10u l=1u ng=2 $ 100 uA: a copy of the bias diode

* load the pair with a low-VSG mirror
* The mirror runs close to weak inversion so the pair's drains sit only 0.87 to 0.97 V below vcc.
* With the inputs 0.35 V below vcc this keeps V_GD of the pair under 0.65 V, while body effect lifts its threshold to about 0.85 V.
XM3 mirror mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 $ wide and short for a low VSG at 50 uA
XM4 stage1 mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 $ matches XM3
XMw stage1 hold_b mirror vcc sg13_hv_pmos w=2u l=0.45u ng=1 $ wake: stage1 held near the balanced level, so the output does not wind up; 10 um lost the operating point at slow_cold

* drive vos_n
XM6 out stage1 vcc vcc sg13_hv_pmos w=180u l=0.5u ng=36 $ 9 times XM3, which nulls the systematic offset against XM7's 400 uA
XM7 out vbn gnd gnd sg13_hv_nmos w=40u l=1u ng=8 $ 400 uA from vbn with 5 um fingers like the bias diode, lifting the output pole against vos_n's 0.85 pF

* compensate with a nulling resistor
* XRz puts a zero near 100 MHz, the crossover with no drive at fast_cold, for phase lead there.
* A larger value lifts the gain above the crossover faster than it adds phase.
XRz stage1 zero gnd rppd w=1u l=2.8u $ 0.8 kOhm: with XCc, less 1/gm of XM6, a zero near 100 MHz
XCc zero out cap_cmim w=45u l=45u $ 3 pF: 7.6 MHz GBW at tt with the degenerated pair
.ends error_amp
