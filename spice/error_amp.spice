* error amplifier
.subckt error_amp inp inn out vbn hold_b vcc gnd

* sense the error with a degenerated pair on one tail
* The pair shares one tail so that no tail mismatch reaches the input. Keep the pair small, because
* its source capacitance bypasses the degeneration and lifts the gain near the loop's crossover.
XM1 stage1 inp src_p gnd sg13_hv_nmos w=10u l=1u ng=1 $ 10 um2: 3 mV sigma pair offset, small source capacitance
XM2 mirror inn src_n gnd sg13_hv_nmos w=10u l=1u ng=1 $ matches XM1
XRa src_p tail gnd rppd w=1u l=20u $ 5.3 kOhm a side: a third of the first cut's 31 kOhm, which refers less of the mirror's mismatch to the input
XRb src_n tail gnd rppd w=1u l=20u $ matches XRa
XM5 tail vbn gnd gnd sg13_hv_nmos w=4u l=1u ng=1 $ 40 uA from vbn

* load the pair with a low-VSG mirror
* The mirror runs close to weak inversion so the pair's drains sit only 0.8 to 0.9 V below vcc.
* With the inputs 0.35 V below vcc this keeps V_GD of the pair under 0.55 V, while body effect lifts its threshold to about 0.85 V.
XM3 mirror mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 $ wide and short for a low VSG at 20 uA
XM4 stage1 mirror vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 $ matches XM3
XMw stage1 hold_b mirror vcc sg13_hv_pmos w=2u l=0.45u ng=1 $ wake: stage1 held near the balanced level, so the output does not wind up; 10 um lost the operating point at slow_cold

* drive vos_n
XM6 out stage1 vcc vcc sg13_hv_pmos w=300u l=0.5u ng=60 $ 15 times XM3 for 300 uA at the mirror's VSG: twice the first cut's current lifts the output pole against vos_n's 0.85 pF
XM7 out vbn gnd gnd sg13_hv_nmos w=30u l=1u ng=6 $ 300 uA from vbn with 5 um fingers like the bias diode

* compensate with a nulling resistor
* XRz puts a zero near 100 MHz, the crossover with no drive at fast_cold, for phase lead there.
* A larger value lifts the gain above the crossover faster than it adds phase: at 1.4 kOhm the
* crossover moves to 140 MHz and the margin at fast_cold falls by 5 degrees.
XRz stage1 zero gnd rppd w=1u l=4u $ 1.1 kOhm: with XCc, less 1/gm of XM6, a zero near 100 MHz
XCc zero out cap_cmim w=36.5u l=36.5u $ 2 pF: 6.3 MHz GBW at tt with the degenerated pair, 20 V/us with the 40 uA tail
.ends error_amp
