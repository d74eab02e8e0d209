sonde-doubler datasheet
=======================

sonde-doubler doubles a 10 to 14 GHz differential LO into 20 to 28 GHz for a 100 ohm differential
load. It is built on IHP SG13G2 and runs from 2.375 to 2.625 V over -40 to 105 C with no trim.

The doubler is a Gilbert cell whose transconductor pair and switching quad are both driven by the
input. A DC offset on the quad (vos_n) cuts each pair's conduction to a quarter of the period,
where the second harmonic is largest. A quarter-scale replica of one quad pair, driven like the
quad, holds that duty cycle: an error amplifier drives vos_n until the replica's 3:1 sense
resistors carry equal voltages. Emitter followers drive the output through 1 pF. A test mode opens
the loop and finds the offset code of the 25% point with a 6-bit DAC, a latched comparator and a
successive-approximation controller, so that a tester supplying only the input tone can read it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - IN_P, IN_N
     - RF in
     - 10 to 14 GHz, terminated on chip in 100 ohm differential, DC at 0 V
   * - OUT_P, OUT_N
     - RF out
     - 20 to 28 GHz, AC coupled through 1 pF, for a 100 ohm differential load
   * - VCC
     - supply
     - 2.375 to 2.625 V, every analog block
   * - VDD_DIG
     - supply
     - 1.08 to 1.32 V, SAR logic and the kit's output buffers
   * - GND
     - ground
     - ground and substrate
   * - IREF
     - analog in
     - 100 uA at 27 C from the chip's V/R reference (1.2 V across a 12 kOhm rppd)
   * - TEST
     - logic in
     - high selects test mode; asynchronous, synchronised inside
   * - RST_N
     - logic in
     - SAR reset, active low, asynchronous; after power-up hold it low over two CLK edges
   * - CLK
     - logic in
     - 200 MHz test clock
   * - PD
     - logic in
     - power-down, active high, asynchronous, VDD_DIG domain
   * - CODE[5:0]
     - logic out
     - null code found in test mode, 0 in normal mode
   * - DONE
     - logic out
     - high once the search has ended
   * - ATEST
     - analog out
     - vos_n through 20 kOhm

IREF must come from a reference that follows the rppd sheet resistance, as the chip's V/R
reference does. Every I R product inside the IP (the quad's emitter voltage, the DAC step, the
collector swing) then holds over process and temperature. A fixed current would move the quad's
operating point by up to 0.15 V at the slow and fast corners.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 2.375
     - 2.5
     - 2.625
     - V
   * - VDD_DIG
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Input frequency
     - 10
     -
     - 14
     - GHz
   * - Input power, each rated figure at 0 dBm unless stated
     - -6
     - 0
     - 3
     - dBm
   * - Input balance: IN_N against anti-phase with IN_P
     -
     -
     - 5
     - degrees
   * - CLK frequency (test mode)
     -
     - 200
     -
     - MHz
   * - VCC rise time from 0 V, with VDD_DIG and IREF rising together with it
     - 300
     -
     -
     - ns

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Max
     - Unit
   * - Input power at IN_P, IN_N
     - +5
     - dBm

At +5 dBm the loop still locks and no HBT sees more than 1.6 V between collector and emitter with
fast transistors at 2.625 V and -40 C, where gain and swing are largest (rows abs_max_locked and
abs_max_vce of the table below). Above it the collector swing passes 1.6 V. The rated figures hold
from -6 to +3 dBm only.

The rejection figures assume a balanced input at equal amplitude. The transconductor pair has no
tail, so it passes common-mode current at the fundamental, which the quad's windows do not cancel.
With IN_N 5 degrees off anti-phase the rejection at the typical corner is given in the table
below (the rf_skew bench).

Electrical characteristics
--------------------------

The corners are those of the specification. tt is typical process at 2.5 V and 27 C. slow_cold
and slow_hot are slow process and slow passives at 2.375 V, at -40 C and 105 C. fast_cold is fast
process and passives at 2.625 V and -40 C. Unless a row says otherwise, the input is 12 GHz at
0 dBm into 100 ohm and the output drives 2 x 50 ohm with 20 fF a side. The flatness row and the
outputs at 20 and 28 GHz are read at every 1 GHz of output from 20 to 28 GHz, from transients with
a largest time step of 0.5 ps. The mismatch rows take the worst of the sign-off's fixed-seed
samples. The last column says where each figure comes from: the extracted core with the other
blocks as schematics, schematics only, or the model.

The table below comes from the whole run of commit db979f6 in a clean clone, whose circuits are
those of the present design. Its row pd_vce_wake is not met (see Power-down).

.. characteristics: generated by doc/datasheet_table.py, do not edit by hand

Worst value at each corner from `signoff run signoff/doubler.toml` at commit db979f6 (run folder build/signoff/doubler). A dash marks a row that the specification judges at fewer corners.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - From
   * - Whole circuit, 24 GHz output at 0 dBm input
     - >= -3
     - dBm
     - 1.192
     - 1.801
     - -0.9934
     - 2.874
     - extracted core, other blocks schematic
   * - Output power at 24 GHz, 0 dBm input
     - >= -3
     - dBm
     - 1.136
     - 1.733
     - -1.109
     - 2.851
     - extracted core, other blocks schematic
   * - Output below its peak anywhere from 20 to 28 GHz, 0 dBm input
     - <= 3
     - dB
     - 2.588
     - 2.747
     - 2.05
     - 2.908
     - extracted core, other blocks schematic
   * - Output at 20 GHz (10 GHz input), 0 dBm input
     - >= -3
     - dBm
     - -1.109
     - -0.7211
     - -2.909
     - 0.4709
     - extracted core, other blocks schematic
   * - Output at 28 GHz (14 GHz input), 0 dBm input
     - >= -3
     - dBm
     - 1.065
     - 1.314
     - -1.839
     - 3.294
     - extracted core, other blocks schematic
   * - Fundamental rejection at 0 dBm input, every corner
     - >= 30
     - dB
     - 63.16
     - 66.01
     - 66.34
     - 57.96
     - extracted core, other blocks schematic
   * - Fundamental rejection at 0 dBm input, worst mismatch sample, no trim
     - >= 30
     - dB
     - 40.34
     - -
     - -
     - -
     - extracted core, other blocks schematic
   * - Fundamental rejection at 0 dBm input with in_n 5 degrees off anti-phase
     - >= 30
     - dB
     - 46.73
     - -
     - -
     - -
     - extracted core, other blocks schematic
   * - DC power, typical
     - <= 120
     - mW
     - 104.5
     - -
     - -
     - -
     - extracted core, other blocks schematic
   * - Lock from zero offset to within 10 mV (schematic)
     - <= 60
     - ns
     - 25.78
     - 33.28
     - 35.63
     - 19.66
     - extracted core, other blocks schematic
   * - Doubler path lock from zero offset at +3 dBm input (schematic)
     - <= 60
     - ns
     - 36.54
     - 46.31
     - 49.55
     - 28
     - extracted core, other blocks schematic
   * - Largest collector-emitter voltage of any HBT at the high supply, +3 dBm input
     - <= 1.6
     - V
     - 1.412
     - 1.443
     - 1.395
     - 1.453
     - extracted core, other blocks schematic
   * - Largest collector-emitter voltage of any HBT at the absolute maximum input of +5 dBm and the high supply
     - <= 1.6
     - V
     - -
     - -
     - -
     - 1.516
     - extracted core, other blocks schematic
   * - Largest collector-emitter voltage of any HBT while VCC, VDD_DIG and IREF rise together from zero over 300 ns with no input, at the high supply
     - <= 1.6
     - V
     - 1.265
     - 1.427
     - 1.28
     - 1.22
     - extracted core, other blocks schematic
   * - Loaded Q of the output tank
     - <= 2.5
     - 
     - 2.08
     - 2.401
     - 2.084
     - 1.992
     - extracted core, other blocks schematic
   * - Closed-loop conversion gain below the best of an open-loop offset sweep (schematic)
     - <= 1
     - dB
     - 0.02095
     - 0.01873
     - 0.118
     - 0.08489
     - extracted core, other blocks schematic
   * - Duty-cycle loop phase margin, worst drive (model)
     - >= 55
     - deg
     - 77.74
     - 82.11
     - 83.64
     - 69.09
     - model, fitted to block runs on the extracted core, other blocks schematic
   * - Duty-cycle loop phase margin with no drive, from the transistor loop-gain bench (Tian probe at the amplifier output)
     - >= 55
     - deg
     - 76.62
     - 79.16
     - 81.72
     - 67.65
     - extracted core, other blocks schematic
   * - Model against transistors, 24 GHz output power
     - <= 1
     - dB
     - 0.2271
     - 0.3007
     - 0.1879
     - 0.1739
     - model, fitted to block runs on the extracted core, other blocks schematic
   * - Test-mode null code against the closed-loop offset (schematic, with the logic)
     - <= 2
     - LSB
     - 0.01343
     - 0.4609
     - 0.9317
     - 0.0768
     - extracted core, other blocks schematic
   * - Test-mode search time from TEST rising (schematic, with the logic)
     - <= 80
     - ns
     - 75.63
     - 76.05
     - 76.05
     - 75.39
     - extracted core, other blocks schematic
   * - Closed-loop offset still to come as TEST rises, from the last steps of its settling: the code is judged against a settled offset
     - <= 0.2
     - LSB
     - 0.03792
     - 0.05529
     - 0.01359
     - 0.0003679
     - extracted core, other blocks schematic
   * - Follower's lag behind the DAC at DONE in the testmode bench; the atest bench reads its test-mode ATEST a wait after a 40 mV step
     - <= 40
     - mV
     - 18.3
     - 17.93
     - 6.326
     - 16.67
     - extracted core, other blocks schematic
   * - Closed-loop offset as a tester infers it from ATEST in both modes and the code, against the simulated one, worst of the two codes around it; the limit is the test-mode code's
     - <= 2
     - LSB
     - 0.1436
     - 0.112
     - 0.2551
     - 0.1349
     - extracted core, other blocks schematic
   * - Test-mode code error from the error amplifier's and the comparator's offsets, at the plant gain of 0 dBm drive, 3 sigma about the mean
     - >= -1, <= 1
     - LSB
     - 0.5544
     - -
     - -
     - -
     - extracted core, other blocks schematic
   * - VCC current in power-down, 100 ns after PD rises, IREF flowing and the 0 dBm input on
     - <= 10
     - uA
     - 0.0495
     - 0.04156
     - 0.1996
     - 0.02231
     - extracted core, other blocks schematic
   * - 24 GHz output in power-down, 0 dBm input
     - <= -40
     - dBm
     - -85.26
     - -82.61
     - -75.47
     - -93.43
     - extracted core, other blocks schematic
   * - From PD falling after a settled power-down to lock within 10 mV
     - <= 200
     - ns
     - 108.4
     - 149.5
     - 158.5
     - 104.5
     - extracted core, other blocks schematic
   * - Largest collector-emitter voltage of any HBT from PD rising through power-down, at the high supply and +3 dBm input
     - <= 1.6
     - V
     - 1.427
     - 1.474
     - 1.402
     - 1.513
     - extracted core, other blocks schematic
   * - Largest collector-emitter voltage of any HBT in a settled power-down and through the wake, at the high supply and +3 dBm input
     - <= 1.6
     - V
     - 2.156
     - 2.291
     - 2.118
     - 2.19
     - extracted core, other blocks schematic

.. characteristics: end

Start-up
--------

At power-up the HBT collectors follow VCC through their loads at once, while vb_ref, which sets
the quad and replica bases, rises only once IREF and the bias mirrors have started. With the
rise time of the operating conditions every HBT stays within 1.6 V at 2.625 V (row powerup_vce),
but a faster ramp (tens of nanoseconds) puts more than 1.6 V across the replica and quad HBTs.

From power-up the loop starts wherever the amplifier's output lands, so the start-up time is given
from the worst places: vos_n held at VCC or at ground, then released, with the 0 dBm input on and
with no input. The hold is a source in the bench that fades out within 50 ps of its release, so
the loop then sees only its own load. Every start settles to the same offset as a start from zero
offset (within 0.3 mV), so there is no false lock at either rail. A railed start is limited by the
error amplifier's slew rate, about 17 mV/ns at the typical corner (its first stage charging the
2 pF Miller capacitor), so it takes longer than the lock from zero offset, which the
specification bounds at 60 ns. The table gives both. The start-up run was made on commit
325aa4f with edits to documents, CI scripts and the testmode bench not yet committed, none of
which the start-up bench reads.

.. startup: generated by doc/datasheet_table.py, do not edit by hand

Time from the release until the loop holds lock, from `make startup` at commit 325aa4f-dirty (run folder build/startup, extracted core with the other blocks as schematics). The first column is the same run's start from zero offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - From zero offset (ns)
     - From VCC (ns)
     - From ground (ns)
   * - tt
     - 0 dBm
     - 30.7
     - 53.5
     - 89.7
   * - tt
     - none
     - 9.8
     - 49.2
     - 86.4
   * - slow_cold
     - 0 dBm
     - 38.4
     - 74.7
     - 110.3
   * - slow_cold
     - none
     - 11.6
     - 70.0
     - 106.8
   * - slow_hot
     - 0 dBm
     - 42.8
     - 66.1
     - 109.1
   * - slow_hot
     - none
     - 17.6
     - 59.4
     - 103.5
   * - fast_cold
     - 0 dBm
     - 23.1
     - 42.5
     - 73.4
   * - fast_cold
     - none
     - 7.0
     - 40.3
     - 71.8

.. startup: end

Power-down
----------

PD high turns off a 10 mm PMOS header that feeds every VCC branch of the IP, so that every
branch falls to ground with every HBT node. IREF keeps flowing, into a gate line that is pulled to
ground once the rail has fallen. The header drops 22 to 34 mV at full current, which the figures
above include. The SAR controller is held in reset while PD is high.

PD falling first releases the IREF gate line. About 30 ns later, once IREF has charged it, the
header turns on over about 15 ns, and vos_n is held at vb_ref with the error amplifier balanced for
about 40 ns more, so the loop starts from zero offset. The SAR controller leaves reset two CLK
edges after PD falls and then counts a wake of 40 CLK cycles (200 ns at 200 MHz) before a search
can start, so TEST may already be high when PD falls.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
   * - VCC current in power-down
     - 100 ns after PD rises, IREF flowing, 0 dBm input
     - at most 10 uA
   * - 24 GHz output in power-down
     - 0 dBm input
     - at most -40 dBm
   * - Wake, PD falling to lock within 10 mV
     - from a settled power-down, 0 and +3 dBm
     - at most 200 ns
   * - Largest HBT VCE in power-down and both transitions
     - 2.625 V, +3 dBm
     - at most 1.6 V

The characteristics table gives these figures at every corner. The wake still puts more than
2 V across the quad and replica HBTs for a few nanoseconds while the rail rises ahead of vb_ref,
which is over the 1.6 V row (pd_vce_wake, open).

Test mode
---------

The test mode lets a tester that supplies only the input tone read the duty-cycle loop's offset.
Run it with the input at the level of use, because the null code moves with drive.

1. Apply the input tone with TEST low and RST_N high. After power-up, wait at least 125 ns from
   VCC reaching 95% of its value, which covers the start of the bias and the DAC's feed and the
   loop's lock. Otherwise wait for lock (60 ns at most).
2. Read ATEST with a meter of at least 1 MOhm, or a pin of at most 100 pF, and call it V_normal.
   It is the closed-loop offset, vos_n. ATEST settles with 20 kOhm times the capacitance on the
   pin, so read it no earlier than 6 x 20 kOhm x that capacitance after the wait of step 1
   (0.24 us at 2 pF, 12 us at 100 pF).
3. With CLK running at 200 MHz, raise TEST. DONE rises within 80 ns, and CODE[5:0] then holds the
   null code.
4. With TEST still high, wait 100 ns after DONE rises, and then 6 x 20 kOhm x the pin's
   capacitance more, as in step 2. Read ATEST again and call it V_test. The error amplifier now
   holds vos_n at the DAC's level for that code. It works as a follower with a time constant of
   about 25 ns, and at DONE it still lags the last steps of the search (follower_lag_at_done), so
   a reading taken at once can be 2 LSB off.
5. The closed-loop offset in LSB (10 mV) is code - 0.5 + (V_test - V_normal) / 10 mV.
6. Lower TEST to return to normal mode. CODE and DONE clear on the third rising clock edge,
   once the synchroniser has passed the fall.

The code is within 2 LSB of the closed-loop offset (test_code). The reading of step 5 is within
2 LSB of it as well (atest_agreement), shown with a 1 MOhm meter and no capacitance on the pin. Of that budget, the error amplifier's and the comparator's
offsets take at most 1 LSB at 3 sigma (offsets_code_error), and the DAC step is within 2% of
10 mV over its 63 steps. In step 4 the amplifier works as a follower, so its own offset enters the
reading at unity gain. The table gives the figures at each corner.

Plots
-----

The plots come from runs of earlier designs, named in their captions, which predate the present
error amplifier, tank, wire loads and power-down mode. Their curves are not those of the present
design, whose figures are in the characteristics table. The model's curve in the
output-against-drive plot comes from `make model` at tt, run on commit e49dc81 with a refactor of
the model's deck writer not yet committed, which gave the same figures as the model bench of the
sign-off run.

.. include:: datasheet_plots.rst

Layout
------

The doubler core (transconductor, quad, degeneration and offset injection) is drawn and measures
141.2 x 73.6 um. The quad is common-centroid, the transconductor pair is mirrored about the
output axis, and the outputs leave on TopMetal1 up the middle. The coil, the tank's load, the
output buffer and the loop blocks are outside the drawn core.

.. image:: layout.png
   :width: 600
