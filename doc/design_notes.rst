Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that
went into the circuit, bench or logic. Figures are from schematic runs with ngspice at the corner
named.

Signal path
-----------

Tank resonant at 32 GHz
   The first tank used 0.35 nH a side and resonated at 32 GHz (tt). The quad collectors, the
   follower bases and the wiring add about 70 fF a side, half the estimate. The coil was raised to
   0.6 nH a side in differential mode, which centres the tank at 24 GHz on the existing
   capacitance and raises its impedance, so the output went from -3.9 dBm to about +1 dBm.

Coil coupling with the wrong sign
   The centre-tapped coil was first modelled as two coupled halves with both dots at the tap. The
   differential current then sees L - M, and the output fell to -7.2 dBm. The dots now sit at
   opposite ends, so differential current sees L + M (0.6 nH) and common mode L - M (0.2 nH).

Quad off-side VCE of 1.83 V
   At 2.625 V and +3 dBm (tt) the off-side quad device reached 1.83 V, against 1.6 V, once the tank
   impedance was raised: the collectors swung about 0.6 V a side. D was lowered from 1.21 V to
   1.05 V, the centre-tap feed raised from 5 to 12 ohm and the load resistor lowered from 440 to
   330 ohm differential. The rf bench then read 1.569 V at tt and 1.557 V at fast_cold, with the
   gm devices at 1.57 V, so D cannot move further up or down without one of them failing.

vb_ref source out of saturation
   With D at 1.05 V the PMOS that feeds the reference diode has only D - V_BE across it, 0.14 V at
   slow_cold. The source now comes from its own mirror in weak inversion (800 um), which stays
   saturated near 0.1 V. bias_op prints the diode current at every corner.

Bias sinks off in the first run
   The bias block first exported a vbn port that nothing drove, so every sink was off. The IREF
   pin is now the gate line of every NMOS sink in the IP.

Duty-cycle loop
---------------

Loop slammed past lock from a forced start
   The first lock runs forced vos_n by .ic and left the error amplifier's first stage at a rail.
   On release the output fell 0.7 V past the lock point and slewed back, and lock took 57 ns at
   tt. The benches now start with the amplifier settled: either from an operating point in test
   mode, where the amplifier follows the DAC (zero offset at CODE 0), or with .ic on the
   amplifier's internal nodes as well.

Lock never found in mismatch samples
   Five of ten mismatch samples never entered the lock band. The loop holds the sense error at
   minus the error amplifier's own offset, up to 28 mV in the samples, because the degenerated
   input pair refers the mirror's mismatch to the input with a gain of about 12. Lock is now
   judged against the sense error of the settled operating point of the same run, which holds
   that offset, and never against the last value of the run.

Analytic start far from lock
   The analytic start offset, sqrt(2) times 0.6 of the source amplitude, sat 30 mV above the
   locked offset at +3 dBm and slow_hot needed 23 ns to lock. The quad drive ratio in the formula
   is now 0.54, the divider's 0.66 times the input loading's 0.82 at 12 GHz.

Test mode and logic
-------------------

SAR advanced twice a clock edge
   With a fine time step the SAR's search ran one cycle a bit instead of two. The clock bridge had
   separate 0.5 V and 0.7 V thresholds, so a slow edge passed through an unknown state, and
   Verilog treats 0 to X and X to 1 as two rising edges. The input bridges now have one threshold
   at half of VDD_DIG.

Co-simulation lost after a reset
   A second transient after alterparam and reset found no ports on the co-simulated SAR (0 of 4
   inputs). ngspice cannot restart the Icarus run in the same process, so every bench that holds
   the SAR runs exactly one transient and sets its start through test mode instead.

Unknown logic levels at the operating point
   Before its first clock edge the SAR's outputs are unknown, and the output bridges turned that
   into half of VDD_DIG at the DAC's level shifters. The bridges now read an unknown level as 0 V,
   which is CODE 0, the state that reset gives at the first edge.
