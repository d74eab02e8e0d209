Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that went
into the circuit, bench, logic or layout. Figures are from schematic runs with ngspice at the
corner named, unless an entry says that they come from the extracted core.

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
   about 1.07 V, the centre-tap feed raised from 5 to 12 ohm and the load resistor lowered from
   440 to 330 ohm differential.

gm device VCE of 1.63 V
   With D lowered, the gm devices became the worst at +3 dBm: 1.60 to 1.63 V at slow_cold and tt,
   because their emitters swing down to within 0.15 V of ground while the quad emitters swing up.
   I_DC R_E was raised from 0.45 to 0.55 V (220 ohm an instance), which lifts the emitter trough.
   The rf bench then read at most 1.52 V over the corners, with the gm devices' least VCE still
   0.55 V.

vb_ref source out of saturation
   With D at 1.05 V the PMOS that feeds the reference diode has only D - V_BE across it, 0.14 V at
   slow_cold. The source now comes from its own mirror in weak inversion (800 um), which stays
   saturated near 0.1 V. bias_op prints the diode current at every corner.

D moved by the DAC's load
   n1 takes the reference diode's current, so every current drawn from vb_ref moves D by that
   current times R_D. With 12.1 kOhm a 20 uA load moved D by 240 mV, and with the first DAC's
   0.4 mA string the benches without the DAC read D 86 mV lower than the whole circuit. R_D is now
   214 ohm at 5 mA, and the DAC feeds its own current into vb_ref, so vb_ref carries no net DAC
   load and the doubler-path benches see the same D as the whole circuit.

Bias sinks off in the first run
   The bias block first exported a vbn port that nothing drove, so every sink was off. The IREF
   pin is now the gate line of every NMOS sink in the IP.

One-finger cells detuned the tank
   The core's HBTs became the kit's fixed one-finger npn13G2 cell, the only npn13G2 layout that
   passes the kit's DRC: eight instances a quad device and four a gm side, with the same fingers
   and current density as before. The extra perimeter moved the tank from 24 to 23.2 GHz at tt and
   to 21.9 GHz at slow_hot, and rf read -2.8 dBm there. The coil was retuned to 0.35 nH a half.

Coil loss sized for half the coil
   The coil model was changed to carry DC through its 0.3 ohm winding only, with its RF loss as a
   shunt across the coil. The first shunt, 936 ohm, was sized from one side's reactance, so the
   coil had a Q of about 5, not 10. Sized across the whole coil it was 1.61 kOhm on 1.05 nH, and
   it is 1.25 kOhm on the 0.81 nH of the coil retuned for the drawn core.

Followers out of current at the trough
   The 6 mA NMOS sinks sat behind 100 ohm that hid only part of their drain capacitance, and at
   the 24 GHz trough the load and node currents took nearly all of the 6 mA. With the new core the
   buffer passed 0.64 of the collector swing and rf read -2.8 dBm at slow_hot. The sinks are now
   140 ohm rppd resistors at 10 mA a side, which add almost no capacitance, and the followers are
   six fingers. The buffer passes 0.75 of the swing, rf reads -0.42 dBm at slow_hot, and the
   followers keep at least 2.2 mA through the swing at 0 dBm.

Follower VCE of 1.55 V
   With the larger swing the followers' emitter trough put 1.55 V across them at fast_cold,
   2.625 V and +3 dBm. Their collectors are now fed through 8.4 ohm decoupled by 2.4 pF, 0.17 V
   below VCC. The shared node carries only common-mode current, and the largest VCE in rf is
   again a quad device's (1.49 V).

Band edges lost to the tank's wire loads
   The tank nodes carried only the drawn core's 31 fF a side. With the route to the coil and the
   followers and the coil's own capacitance estimated (15 fF a side at first), the tank fell from
   25.2 to 23.6 GHz at tt and the loaded Q rose to 2.45 at slow_cold, against 2.5. Recentred with
   0.22 nH a half, the flatness bench read -3.06 dBm at 28 GHz at slow_hot, and at 0.2 nH with the
   load lowered to 275 ohm for Q, -3.21 dBm at 20 GHz: a 15 fF load costs the tank about 1 dB of
   gain-bandwidth, which no centring recovers. The estimate was then made from the route itself
   (70 um of TopMetal1 at 0.065 fF/um, 5 fF) and half of the coil's 12 fF to substrate (6 fF), so
   11 fF a side. The coil is 0.21 nH a half with its loss resistor scaled for Q = 10 and the load
   290 ohm: 26.3 GHz and Q 2.08 at tt, Q 2.40 at slow_cold, and at slow_hot 20 GHz at -2.70 dBm,
   24 GHz at -1.08 dBm and 28 GHz at -2.64 dBm (schematic runs with the extracted core, before
   the power-down header).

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

Amplifier
   The first error amplifier had a 0.6 kOhm nulling resistor, under 1/gm of its output device,
   which left a right-half-plane zero and 76 degrees of extra lag at 100 MHz; it is now 2.1 kOhm.
   A 75 um output device was barely saturated at the top of the vos_n range (56 dB of gain); it is
   now 150 um long 0.5 um, which gives 61 to 64 dB. The input pair's drains sit one PMOS V_SG below
   VCC while the inputs sit 0.35 V below it, so the mirror is wide and short for a V_SG of 0.78 to
   0.89 V, which keeps the pair saturated.

Loop gain read high through a copied load
   The first loop-gain bench broke the loop at the amplifier output and loaded it with a copy of
   vos_n (250 ohm, 290 fF) with no DC path. The real node carries about 0.8 pF behind the chokes
   and the quad's base current, so the bench read 68.7 degrees at fast_cold where the exactly
   loaded loop has 57.8. The bench now injects a series voltage and a shunt current at the
   amplifier output in two AC runs and combines them into the return ratio (Tian probe). Every
   path passes that wire, including a weak positive one: vos_n moves the quad's base current drawn
   from vb_ref, which moves the replica's 75% side. Broken at the replica's offset input, that path
   sits inside the measured ratio, which is then negative below about 1 MHz, although the margin
   at crossover agrees (57.3 degrees).

Amplifier offset of 20 mV
   Two 20 uA tails and the mirror were referred to the input through 31 kOhm of degeneration (17
   to 20 mV sigma). One shared tail with a resistor from each source removes the tails' share. A
   third of the degeneration and twice the Miller cap keep the GBW at 6.3 MHz and refer less of
   the mirror's mismatch to the input, giving 6.3 mV sigma in the loop. A larger input pair or
   mirror would lower it further but cost the margin at fast_cold: the pair's source capacitance
   bypasses the degeneration near crossover (40 by 2 um gave 25 degrees), and a large mirror's pole
   falls near 100 MHz (80 by 2 um gave 30 degrees).

Phase margin of 58 degrees at fast_cold
   With no drive and cold, the crossover is near 100 MHz, where the replica's chokes, ripple filter
   and switch lag 27 degrees. The output stage now runs 300 uA to lift its pole against the
   0.85 pF on vos_n, and a 1.1 kOhm nulling resistor with 2 pF puts a zero near 100 MHz, which
   gives 65 degrees there. A larger resistor lifts the gain above crossover faster than it adds
   phase (1.4 kOhm moved the crossover to 142 MHz and gave 60 degrees). The smaller degeneration
   narrows the linear range to about 0.8 V against the 0.44 V sense error at zero offset, so lock
   at +3 dBm and slow_hot rose from 54.4 to 56.8 ns.

Lock at +3 dBm over 60 ns with a 10 GHz input
   The lock row was judged with a 12 GHz input only, 57.75 ns at slow_hot. A 10 GHz input is loaded
   less and drives the replica harder, which lowers the plant gain, and at slow_hot the nominal
   lock took 59.74 ns and three mismatch samples 60.19, 61.43 and 61.51 ns. The sense error settled
   as one exponential of 16.8 ns, so the loop was too slow, not slew-limited. Less degeneration
   alone (4.1 kOhm) gave 13% more bandwidth at slow_hot in the loop-gain bench but only 58.1
   degrees at fast_cold, because the gain rises at every corner and the replica's phase falls
   steeply above 100 MHz. A larger tail raises the pair's gm most at slow_hot, where the pair is
   weakest, so it speeds lock there more than it lifts the no-drive crossover at fast_cold. A
   100 uA tail with the 5.3 kOhm kept met both (lock in 48.98 ns at slow_hot, 68.5 degrees at
   fast_cold), but the mirror's mismatch, referred to the input through the pair's current times
   the degeneration, took the test-mode code error to 1.08 LSB at tt.

   The amplifier now has a 100 uA tail, 2.6 kOhm of degeneration a side, 3 pF with 0.8 kOhm for the
   zero near 100 MHz, and a 400 uA output stage whose 180 um device nulls the systematic offset. At
   slow_hot and 10 GHz the time constant fell to 13.8 ns (22% more bandwidth) and lock to 49.59 ns.
   The no-drive margin at fast_cold rose to 68.1 degrees (Tian probe) and 69.0 (model), the code
   error is 0.80 LSB (0.75 before), and the amplifier draws 0.52 mA at tt instead of 0.36 mA. Lock
   is slowest at 10 GHz at every corner, so lock_hi now runs there.

   The figures below are from commit 8c12caf, with ``signoff sim signoff/doubler.toml lock_hi
   --corner tt,slow_cold,slow_hot,fast_cold --at pin_dbm=3 --at fin=10e9,12e9,14e9`` and, for the
   samples, ``--corner slow_hot --at pin_dbm=3 --samples 3 --seed 5``. Lock is in ns.

   .. list-table::
      :header-rows: 1

      * - Input
        - tt
        - slow_cold
        - slow_hot
        - fast_cold
      * - 10 GHz
        - 36.57
        - 46.16
        - 49.59
        - 28.00
      * - 12 GHz
        - 35.53
        - 44.80
        - 47.96
        - 27.36
      * - 14 GHz
        - 34.37
        - 43.09
        - 46.03
        - 26.70

   The three mismatch samples at slow_hot and 10 GHz locked in 50.29, 50.46 and 49.98 ns.

Test mode and logic
-------------------

String DAC too slow to settle and to simulate
   The first DAC was the planned 64-tap rppd string with a 6-level PMOS tree (176 MOS, 0.4 mA in
   25 ohm units to keep its output resistance under 4 kOhm). A 32-code step took 17 to 23 ns to
   settle to 0.5 LSB against the 7.5 ns that a SAR bit allows: the step pushes charge into the
   string, whose taps recover through vb_ref with about 15 ns of time constant. It also cost about
   9 s of CPU a simulated ns, which put the whole-circuit doubler bench at 15 CPU minutes. It was
   replaced by a binary current-steering DAC: six bit currents from IREF, steered into a 973 ohm
   resistor from vb_ref or into a matching dump resistor, so the load on vb_ref does not depend on
   the code. It has 81 MOS, settles in 1.7 to 4.1 ns and has 1 kOhm of output resistance.

DAC step moved with the MOS corner
   The bit currents first came from vbn through fingers of other widths, which gave 0.43 LSB of
   DNL, and the mirrors' drain-voltage gain moved the step by 6.5% over corners. One 1 um finger
   under a local gate line and 2 um long mirrors brought the DNL to 0.01 LSB and the spread to
   -2.0% (slow_hot) to +1.9% (fast_cold), with -2.67% and +2.54% at the crossed process corners.
   Two causes remained. The IREF copy's drain sat at the feed node, 0.3 to 0.7 V above the IREF
   diode, so it ran 1.2% to 4.1% high, and the bit tails sat at VCC minus a switch V_GS against a
   reference diode at its own V_GS (-1.1% to +1.1%). The IREF copy is now cascoded from a diode
   stack that copies the IREF diode, and the bits and their reference are cascoded from one bias.
   The step is -0.79% to +0.67% over the four corners and the three crossings.

Both DAC switches off at once
   The level shifters raised one switch gate in 1 to 2 ns while the other fell in 0.1 ns. The
   tails collapsed and kicked the bit gate line and the cascode bias, and settling took 6.8 ns at
   tt and 7.9 ns with slow transistors and fast passives. The output switches now sit on a fixed
   gate at VCC - 0.5 V and only the dump gates are driven, each by one NMOS and an rppd. The dump
   node carries a 0.25 pF copy of the choke, and the cascode bias and the bit gate line carry 1 pF
   each. Settling is 2.5 to 3.1 ns, and the DAC has 44 MOS instead of 81.

Dump leakage at 105 C
   With 0.5 um switch fingers and 0.4 V of gate difference, up to 7% of a bit's current leaked to
   the wrong side at fast_hot_low. The switches now use one 2 um finger per 10 uA and 0.5 V of
   difference.

DAC feed without a start-up path
   The DAC's feed mirror and the cascode bias of its input hold each other up, and with no current
   in either they stay off. After a 10 ns VCC ramp the feed came up only 280 ns later at
   slow_cold (bias and DAC alone), and a search started before then returned a wrong code. A
   resistor of 200 kOhm into the cascode bias started it, but 100 uA then took 60 ns to pull down
   the 6.7 pF of the feed's gate line, and the cascode bias behind its 1 pF took as long again.
   The feed now has a kick: a weak PMOS pull-up holds an NMOS on the feed's line until the bit
   sources' gate line rises, and the cascode bias runs at 100 uA (four times the current and the
   width, so the same voltage). vb_ref is then within 1 mV of its final value 90 ns after the
   ramp, and the step, output resistance and settling at every corner are as before.

Search truncated
   With code k at k LSB, the SAR's rule (keep a trial bit unless CMP says the offset is too
   large) returned the floor of the null. A 5 uA PMOS into vdac places code k at (k - 0.5) LSB, so
   the search rounds: at slow_hot the closed-loop offset of 15.95 LSB gave code 16, where
   truncation gives 15.

ATEST reading computed in the bench
   The testmode bench took the test-mode ATEST reading as vdac at the found code plus the offset
   the loop held, because the follower needs about 150 ns after DONE. The atest bench now locks
   the loop, reads ATEST through a 1 MOhm meter, and then runs test mode at the two codes either
   side of the offset, each from its own operating point. vb_ref still drifts about 2 mV for tens
   of nanoseconds after the drive starts, which is most of the 0.68 LSB error at slow_hot.

DAC bench on an ideal vb_ref
   The dac bench drove vb_ref from an ideal source, which hid vb_ref's own output resistance
   from the output-resistance and settling rows. It now uses the bias block, and the output
   resistance is 1.08 to 1.43 kOhm.

Comparator kept repeating its last decision
   The latch outputs first drove a NAND hold latch on VDD_DIG directly, so their load depended on
   the last result and the latch repeated it. Both outputs are now buffered. The hold latch moved
   to VCC because the thick-oxide logic on 1.08 V was too slow (2 ns at tt).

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

Unknown outputs missed by $isunknown
   Icarus returned 1 from $isunknown on a concatenation of known bits, so the logic bench flagged
   every output. The benches now test the reduction XOR of code, strobe and done against x.

STROBE flagged high after TEST fell
   The logic bench first failed searches where TEST fell mid-search: a strobe launched before the
   fall reached the synchroniser was still high when the bench checked the cleared outputs. The
   controller was right, since that strobe ends with its own half cycle; the bench now checks a
   clock edge after the clear.

Flow stopped by the power grid
   On a 45 um core the platform's power grid failed (PDN-0185): the core was too narrow for its
   TopMetal1 strap. The core is now fixed at 75 um, about a quarter full.

Input buffer on CMP
   The flow's port buffers put one more gate on CMP's late path. Only the outputs are buffered
   now (BUFFER_PORTS_ARGS = -outputs).

Setup miss between STROBE and CMP
   STROBE was registered on the falling edge and CMP on the next rising edge, so STROBE's path
   (0.82 ns through the clock tree, its register and the output buffer), CMP's gates and setup
   (0.49 ns) and the comparator (1.16 ns at slow_hot) had to fit in 2.5 ns. The routed controller
   had -0.22 ns of setup slack at the slow corner with the 5% derate. Raising STROBE on the
   rising edge one cycle after the code moved gave +0.55 ns of slack, but the DAC and the
   replica's sense nodes then had 4.3 ns instead of 6.8 to settle after a code step, and the
   testmode bench found a code one LSB low (2.16 LSB of error at slow_cold, 0.99 at tt). STROBE
   is now gated from CLK for the second half of the decide cycle instead of registered (0.40 ns
   from the falling edge to its buffer), and CMP enters one AND-OR gate ahead of each decision
   register, with the code formed from a register of set bits and one of cleared bits. Setup
   slack is +0.13 ns (sar_flow, slow Liberty). The comparator's hold latch keeps CMP through the
   shorter strobe.

Power-down flag with a set and a reset
   The counted wake must follow PD and never RST_N alone, so the flop that remembers PD would be
   set by PD and cleared by RST_N, both without a clock. Yosys emulated a flop with both an
   asynchronous set and reset with several flops and a multiplexer. PD's two synchroniser flops
   are now set by PD alone and cleared by the clock, and RST_N does not reach them. A reset that
   covers fewer than two CLK edges after power-up can leave one counted wake behind it.

Input bridges delayed the SAR phase bench by 1 ns
   The sar_phase deck's input adc_bridge had no rise_delay or fall_delay, so ngspice's 1 ns
   default delayed CLK, TEST, RST_N and CMP alike. With 1 ps given and the routed delays of the
   controller with PD, the search takes 75.59 ns with TEST 0.1 ns after a clock edge and 70.79 ns
   with TEST 0.1 ns before one (tt), against 76.56 and 71.76 ns before. The bridges were later
   set to 10 ps in every co-simulated deck (see the stalled whole-circuit transients).

Logic bench hung after a wake
   A wait computed as the end of the wake minus the present time went negative once TEST rose
   after the wake, and Icarus took it as a very long delay. The bench now ends its quiet check on
   a counted clock edge.

Layout
------

Via arrays refused by the DRC deck
   The first drawing spaced its vias 0.22 um apart, and the kit's deck flagged 486 of them under
   V1.b1 to V4.b1, which ask 0.29 um in arrays over 3 x 3. Every Via1 to Via4 array now uses
   0.29 um.

Offset chokes on the 75% side left open
   The Metal2 extension from the vb_ref chokes stopped 1.5 um short of the bq4 and bq2 trunks,
   which LVS showed. It now runs past both base spines.

Anti-phase base lines side by side
   bq1 first ran beside bq3, with 15 fF between them. In-phase lines now pair up (bq1 with bq4,
   bq2 with bq3), and the top channel takes the reverse order, so bq1 and bq3 see the same tracks.

Fundamental picked up by the output lines
   With the outputs at the sides of the array, each output's coupling to the emitters and bases
   was the mirror of the other's, so it added at f instead of cancelling (2.7 fF net from the
   emitters and 8.2 fF from the bases). The outputs now leave up the middle on TopMetal1 and cross
   every emitter track and base trunk once, and the extracted imbalances fall to 0.1 and 0.02 fF.

Drawn bases lowered the quad drive
   The base wiring adds 25 to 49 fF a base, which took the divider from 0.7 to 0.63 of the input.
   The shunt legs went from 80 to 54 fF, and the core's output at slow_hot (core_rf) rose from
   -3.66 to -3.11 dBm.

Drawn outputs detuned the tank
   The extracted outputs carry about 31 fF a side, twice the 15 fF estimate, and the tank moved
   from 24.1 to 21.3 GHz at tt. On the extracted core, rf read -3.26 dBm at slow_hot with the
   first buffer and -1.16 dBm with the resistor-sunk one before the coil was retuned to 0.27 nH a
   half for the drawn load (tank at 24.3 GHz at tt, 23.2 GHz at slow_hot).

Output margin lost on the drawn core
   On the extracted core with the retuned coil, rf read -1.43 dBm at slow_hot and -2.16 dBm with
   slow transistors and fast passives (make crossings), against -3 dBm. The gm pair now runs
   1.5 mA a finger over 367 ohm, the same 0.55 V of degeneration, and the bias block's gm unit
   follows it. rf reads -0.41 and -1.27 dBm there, the largest VCE rises from 1.467 to 1.476 V
   (slow_cold, 2.625 V, +3 dBm) and the DC power rises by 5 mW. The replica stays at 1.25 mA,
   now 0.21 of a quad pair's current. A pair switches where its differential drive crosses the
   offset, whatever its current, so only the chokes' base-current drops differ, by about a
   millivolt, and the cg bench covers the result.

Quad instances lose their names in extraction
   Magic merges the eight parallel instances of each quad device, so the extracted netlist names
   them x26 to x58, and the rf bench's probes of each instance's collector current stopped the run.
   The rf bench no longer prints the pair offsets from those currents; pair_mismatch keeps the
   V_BE spread of a quad device, and the gm instances, whose emitters are separate, keep their
   names.

gm trunks over the Metal2 current limit
   The gm collector trunks were 2.3 um of Metal2 and carry 5 mA at the spine end, over the 2 mA/um
   that the SG13G2 Process Specification (section 2.15, Maximum Current Densities) allows for
   Metal2 to Metal5. Widened to 3.3 um, each trunk came within 0.4 um of the bq3 base trunk, which
   has no mirror partner in that channel, and rejection at slow_hot fell from 65.9 to 52.1 dB. The
   trunks are now 2.3 um of Metal2 and Metal3 together (9.2 mA). The other lines carry at most 1.25 mA on 1.2 um of
   Metal2 or Metal4, 0.6 mA on 0.8 um of Metal1, and 5 mA on 3.7 um of Metal3 and 1.64 um of
   TopMetal1 (15 mA/um).

CI over its 30 minutes
   The clean-clone .ci/run of the README's results took 32.8 minutes of wall time on 8 cores
   against the 30 aimed at (35.1 in the run before it, on e49dc81). Its benches take 224.5 CPU
   minutes (243.7 in the run before), so eight cores need at least 28 minutes for them in any
   order, and the faults take 3.1 more after them. Four whole-path transients (testmode, cg,
   doubler and atest) take 155 of those minutes. Three attempts are recorded. Listing the longest
   benches first kept the cores busy to the end, but the total is the bound. Halving cg's
   open-loop windows from 10 to 5 ns would save about 20 CPU minutes: run at tt at -6 and +3 dBm,
   the output moved by 0.02 to 0.05 dB, but vos_n drifted by up to 2.3 mV over a window instead
   of 1.5 mV, so the open-loop points were less settled than the review asked and the change was
   not kept. Running the core's configuration beside the whole circuit's would save under a
   minute, because it takes 40 s. The model bench (9.1 CPU minutes over the corners), the flow
   (2.7) and the logic's output buffers in the whole-circuit benches added to the total in this
   revision.

Power-down
----------

Operating point lost in power-down
   With the header off, vcc_i and the PMOS gate lines had no DC path, and the operating point of
   the wake bench failed at tt after gmin and source stepping. An NMOS now holds vcc_i at ground
   while the header is off, and the operating point converges.

Operating point lost through gmin steps on the delay nodes
   The first wake delays ran from ground to VCC after PD fell, so while the IP ran their nodes
   were held high only through 65 and 30 kOhm. The gmin steps of the operating point pulled them
   low, which turned the header off, and the powered-up operating point failed at tt. Every delay
   node now sits at ground while the IP runs and is charged to VCC in power-down.

Amplifier wound up while vos_n was held
   With vos_n shorted to vb_ref, the replica conducts half the period and the amplifier sees its
   largest error, so its first stage railed (stage1 at 2.4 V) and its Miller capacitor charged.
   After the release vos_n fell to 1.42 V, 0.85 V below vb_ref, and the loop had not locked
   140 ns after PD fell (tt). A PMOS in the amplifier now ties stage1 to the mirror node while
   the offset is held, where the output stage balances its sink, so the loop starts as from the
   follower's zero-offset start.

Collectors ahead of the bases on the wake
   The header lifts every collector with vcc_i, while vb_ref, which sets the quad and replica
   bases, follows only once IREF has charged vbn (about 30 ns) and the PMOS gate lines have
   fallen to their levels. The largest VCE on the wake at tt and 2.5 V was 1.79 V (quad) and
   2.0 V (replica) with the header on at once, 1.93 and 2.13 V with the header held until vbn had
   charged, and 1.89 V (replica) with vcc_i rising over about 15 ns behind a 2 kOhm gate
   resistor and the gate lines released from ground. In the last run vbn overshot by 60 mV as
   vcc_i rose, n1 fell to 0.79 V and vb_ref lagged vcc_i by about 1.1 V. Three attempts are
   recorded; the row pd_vce_wake stays pending.

Operating point lost through the offset short and the clamp
   With the power-down devices in the path, the rf bench's operating point failed at slow_hot
   with a 40 um PMOS offset short, and at slow_cold with a 10 um stage1 clamp in the amplifier;
   removing either device alone restored it. Both are off while the IP runs. With a 10 um short
   and a 2 um clamp the rf bench's operating point converges at all four corners.

Sinks released before the rail on entry
   When PD rose, vbn was pulled low at once while the header took about 10 ns to turn off. The
   gm pair lost its current with the quad bases still up, and its VCE reached 1.66 V at tt. vbn
   is now pulled low only once vcc_i has fallen below an inverter's threshold, and released as
   soon as PD falls. The entry bench then read 1.47 V at tt and 0 dBm, and 1.37 V once the
   header was also turned off at once.

Header leaking 100 ns after entry
   With the gate resistor in both directions, the header gate was still about 0.2 V below VCC
   100 ns after PD rose and the 10 mm header leaked 17 uA (tt). A PMOS now pulls the gate to VCC
   directly when PD rises, and the resistor sets only the turn-on.

Collectors ahead of the bases, slower rail
   Two more attempts were made on the merged design, with the DAC's start-up kick and the faster
   error amplifier in place (tt, 2.625 V, +3 dBm). With 10 kOhm behind the header's gate, vcc_i
   rose over about 60 ns and the largest VCE fell to 1.567 V (quad), but the offset short, whose
   delay runs from the same gate node, was still on 150 ns after PD fell, so the wake could not
   meet 200 ns. With 5 kOhm, and the DAC's feed left to its own kick, the largest VCE was
   1.745 V (quad, 72 ns after PD fell) and the loop was 72 mV of sense error out of lock at
   150 ns. The 2 kOhm resistor and the feed's pull-down were kept, which lock 110 ns after PD
   falls at tt with 1.985 V of VCE on the wake. In that run, 13 ns after the rail started, vcc_i
   was 2.37 V but n1 only 0.81 V: 7.3 mA flowed in the 214 ohm of D, where 5.5 mA is designed,
   because vbn sat 60 mV high, kicked up through the sinks' drain capacitance as their drains rose
   with the rail. vb_ref, one V_BE above n1, then lagged vcc_i by 1.2 V. A fix needs vbn held at
   its level while the rail rises (a larger decoupling capacitor, or the sinks released only
   after the rail), or the gm pair and the replica tail held off until vb_ref has risen; the row
   pd_vce_wake stays pending.

Operating point lost through the offset short's NMOS
   With the power-down block in the path, lock_hi's operating point (test mode, +3 dBm) failed at
   slow_hot, and flatness's transient operating point at slow_cold, after gmin and source
   stepping (singular matrix in the replica's choke chain). Removing the NMOS half of the
   vos_n-to-vb_ref short restored lock_hi, and a 1 TOhm rshunt on every node restored flatness.
   The NMOS half was only needed while the rail is low, where vos_n and vb_ref both sit at ground
   anyway. The rshunt draws under a nanoampere in all.

DAC feed late on the wake
   The DAC's feed is self-biased. Pulled to ground while the header is off and released with the
   rail, it still had not settled 145 ns after PD fell (tt, feed 1.66 V and falling, vbd 0.35 V
   and rising). Its start moves vb_ref by about 1 mV/ns at the end of the wake run, and the loop,
   which tracks vb_ref with a time constant near 16 ns, was 74 mV of sense error outside lock at
   148 ns. The DAC's own start-up path is needed before pd_wake can be judged.

Wake past its record at the slow corners
   In the clean-clone run of ff2288c (the design of 33d33ec, the first whole .ci/run with the
   power-down block), pd_wake had not locked at the end of its 150 ns record at slow_cold with
   +3 dBm and at slow_hot with 0 and +3 dBm (16, 38 and 37 mV of sense error). The header's
   delay, 35 kOhm and 1 pF, reached the inverter's threshold 53 ns after PD fell at slow_hot,
   against 38 ns at tt, and the offset short held about 50 ns longer, so the loop started about
   105 ns after PD fell; vb_ref then sagged by 140 mV as vos_n moved, and the loop came back from
   -87 mV of sense error. IREF has charged vbn to 90% 20 to 29 ns after PD falls at every corner,
   so adbfbc0 cut the header's delay to 20 kOhm and the hold's to 10 kOhm, with a 200 ns record.
   The loop then locked 86.5 to 144.1 ns after PD fell at every corner with 0 and +3 dBm (slow_hot
   the slowest). But the whole .ci/run of adbfbc0 lost the operating point in nine rows: rf,
   flatness and bias_op at slow_hot, and pd_entry and pd_wake at tt, 2.625 V and +3 dBm, after
   gmin and source stepping, where the design of 33d33ec converges (rf, flatness and bias_op at
   slow_hot run again by hand on it). The delays are back at 35 and 15 kOhm, and the record
   stays 200 ns. With them the loop locked 156.0 ns (0 dBm) and 158.5 ns (+3 dBm) after PD fell
   at slow_hot and 145.5 and 149.5 ns at slow_cold, inside the 200 ns row (pd_wake runs by hand
   of the design committed with this sentence); tt and fast_cold locked by 117.8 ns in the
   clean-clone run of ff2288c, and in 100.2 to 108.4 ns on the 200 ns record (runs by hand of
   4ccbbe5 at tt with 0 and +3 dBm and at fast_cold with 0 dBm).

Collectors ahead of the bases, slow rail with a rail-timed hold
   A sixth attempt at pd_vce_wake, on adbfbc0's shorter delays: 10 kOhm behind the header's
   gate, so vcc_i rises over about 60 ns, and the hold timed from vcc_i passing half VCC (35 kOhm from
   rail_low) rather than from the gate's ramp. At 2.625 V and +3 dBm the largest VCE was 1.541 V
   at tt and 1.606 V at slow_cold (quad), but the hold ended 107 to 132 ns after PD fell, the wake
   took 155 ns at tt, 161 ns at slow_cold, and at slow_hot with 0 dBm the loop was 39 mV out of
   lock at the end of the 200 ns record (runs by hand; fast_cold did not finish). The wake row
   binds first, so the 2 kOhm gate stays and pd_vce_wake stays pending.

Collectors ahead of the bases at power-up
   The collectors follow VCC through their loads at once, while vb_ref rises only once IREF and
   the bias mirrors have started, as on the wake. With VCC, VDD_DIG and IREF ramped together from
   zero in 20 ns at 2.625 V and no input, the replica's 75% side reached 2.09 to 2.31 V and the
   quad 1.98 to 2.24 V (powerup bench run by hand with rise_ns=20 and settle_ns=200 at every
   corner, commit 9292526). The datasheet now asks for a VCC rise time of at least 300 ns, at
   which the largest VCE is 1.22 to 1.43 V (row powerup_vce, slow_cold the worst).

Model
-----

Plant read from levels too short
   The replica's sense nodes settle with time constants near 0.7 ns (poles at 270 and 730 MHz),
   so 2 ns offset levels read the nulls low. The model's sweeps hold each level 3.5 to 4 ns and
   average the last six periods.

Window phase of one pair inverted
   The model first read pair b's window phase against the inverted tail current, at -86 degrees
   instead of +4. That error happened to put the model within 0.26 dB of the transistors; with the
   sign right it read 1.6 dB high, which the next entry explains.

Replica switching voltage used for the quad
   The replica's switching voltage (39 mV at tt) made the model's quad switch too sharply: 3.55 dBm
   against 1.94 dBm from the transistors. The quad's own switching voltage is now fitted from the
   -6 and +3 dBm sweeps (51.6 mV at tt), so the 0 dBm figure that model_agreement judges is a
   prediction, not a fit.

Collector current probed between core and tank
   A probe between the core and the tank reads the tank's circulating current (5.8 mA against the
   quad's 3.1 mA at a loaded Q near 2), so conversion is taken from the output instead.

Operating point lost at a large held offset
   At slow_hot the +3 dBm sweep failed at its operating point: started at a 216 mV offset, the
   vb_ref diode went to NaN. Every sweep now starts at the no-drive null and ramps in 0.3 ns.

Loop-gain fits
   A pole fit on the wrapped complex logarithm stuck in a local minimum; it now fits the log
   magnitude and the unwrapped phase. A linear node fit of the amplifier gave 1.34 pF and
   1.68 kOhm, 20 degrees off at 100 MHz. The gate-drain capacitance of the output device, the
   mirror pole and a refinement against the four measured transfer functions fixed it (2.08 pF
   and 1.07 kOhm at tt, against 2 pF and 1.1 kOhm drawn). Three real poles in the plant missed a
   3% lift near 30 MHz from the positive path through vb_ref, and the model's margin at fast_cold
   read 70.2 degrees against the Tian bench's 65.2. A pole-zero doublet brought it to 67.1.

Lock record with the plant's doublet
   ``make model`` on the design of adbfbc0 stopped at its lock record: no lock within 200 ns at
   -10, -8 and -6 dBm. The lock simulation filtered the sense error through the fitted plant
   poles only and dropped the fitted zeros, so the doublet that the loop-gain fit places at a
   240 kHz zero and a 359 kHz pole became a lone pole. The zeros are now taken, each with the pole
   of its rank (tests/test_model.py). The fit's doublet lifts the plant by 49% above 1 MHz, so a
   third of the error is left to a 0.44 us tail, and the model still reads no lock within 200 ns
   at -6, 0 and +3 dBm (800 ns at -6 dBm); without the doublet the same fit locks in 8.7, 18.5
   and 28.1 ns (a run by hand of the model at tt on the model bench's folder of adbfbc0), near
   the transistors' 25.8 ns at 0 dBm. The doublet was added for a 3% lift near 30 MHz at
   fast_cold; its fit at tt has moved four decades down. The lock record stays failed until
   the doublet's fit range is bounded; the records before it (conversion, band, rejection and the
   drive sweep) are written, and a drive in the specification's range that does not lock fails
   the command.

Benches
-------

testmode over its CPU budget and too early for lock
   The first testmode started at zero offset through test mode, as the doubler bench does. The
   loop locked at 29.7 ns (tt), too late for TEST at 30.1 ns, and the run took 14.5 CPU minutes.
   It then started near lock from an analytic .ic, with settling judged by the drift of vos_n
   before TEST, but the analytic vb_ref ignored the diode's temperature coefficient, so TEST had to
   rise at 31.1 ns and the run took 15 to 19 CPU minutes. The time step is set by the truncation
   error at 12 GHz, not by the maximum step. Three attempts since, each a run at the corner named:
   the new DAC (44 MOS) and a 1.5 ps cap gave 13.0 minutes at tt and 16.2 at slow_cold; a start
   against the simulated vb_ref with TEST at 16.1 ns gave 13.1 minutes at slow_cold but 13.1 mV of
   drift there (code error 1.90 LSB); TEST at 26.1 ns gives 10.1 minutes at tt, 10.7 at slow_hot
   and 13.9 at slow_cold, still over the 12 minutes set for one simulation. In the first 2 ns the
   drive pushes the offset up to 90 mV away at slow_cold, because the replica's sense nodes start
   from the no-drive point, and the loop needs about 25 ns to settle. The co-simulated SAR allows
   one transient only, so the run cannot be split. Two further starts were tried at slow_cold and
   dropped: the sense nodes set by .ic to their locked level gave 4.97 mV of drift (code error
   1.28 LSB), and the amplifier's second stage held at its mirror's V_SG gave 6.04 mV, both worse
   than the 4.26 mV of the start kept.

testmode record too short after DONE
   With the routed logic's delays and the kit's output buffers in the bench, DONE rose 0.6 ns
   later at the slow corners (76.99 ns from TEST at slow_hot), and the post script refused a record
   that ended 0.85 ns after it. The transient now runs to 105 ns.

Lock figures taken at 12 GHz for any input
   post_lock.py took the ripple period and the output harmonic at a fixed 12 GHz. On a lock_hi run
   at 10 GHz and slow_hot it read lock at 54.58 ns instead of 52.18 and an output of -100 dBm. The
   script now reads the input frequency from the deck that ran, the last top-level ``.param fin``
   as ngspice takes it, and fails when the deck defines none. A value given with ``--at fin=``
   follows the deck's own line in the run's deck, so it wins, and the 28 GHz output read at
   14 GHz (2.9 dBm at tt) shows that ngspice used it.

cg stopped at one open-loop code
   With the cascoded DAC, the cg run at tt and +3 dBm stopped at its top code (26): the transient's
   operating point, taken with the bench's .ic on vos_n and the amplifier's second stage set to the
   code's own operating point, failed with a singular matrix at an internal node of a replica
   rppd, although a plain operating point at the same code converged. The .ic, which only the
   closed-loop start needs, cannot be lifted for the open-loop runs. The start is now held by
   sources that fade out within the first picosecond, switched off for the open-loop runs, which
   start from the plain operating point in test mode. The same run then gave 0.01 dB.

flatness undecided at slow_cold
   Each frequency ran 15 ns from the analytic start, and at slow_cold the loop entered the lock
   band at 14.9 ns, too late to be judged. Each frequency now runs 20 ns.

cg open-loop points started from the closed-loop state
   The open-loop runs first kept the .ic of the closed-loop start, so the follower began away
   from its DC point and drifted through the window. Each code now takes its own operating point
   in test mode and starts the transient there; the drift over each 10 ns window is printed.
   ngspice also drops vectors of an earlier plot after a new analysis, so values that outlive an
   analysis are carried in control-language variables.

Start-up rail chosen by a string test
   The first start-up deck chose the rail with `if $rail eq high` inside a `foreach`, which
   ngspice read as a vector named high ("vector high is not available"), so both rail starts ran
   from the same rail. The rail is now a bench parameter (`--at rail=1,0`).

Start-up runs over the CPU budget
   With the zero start and both rail starts in one transient, the fast_cold run with drive took
   14.8 CPU minutes. Each run now holds the zero start and one rail start, 10.0 minutes at
   fast_cold with drive, with the same figures to every printed digit at tt and fast_cold.

Whole-circuit transients stalled at 14 ps
   With the input bridges of the co-simulated SAR at 1 ps, the testmode run from power-up and
   the power-down search record stopped advancing at 14 ps of simulated time at every corner: CMP
   hovered at the bridge's threshold while VCC was low, and each crossing came back as an event
   within a picosecond. At 10 ps, or with a threshold band, the same decks ran on at tt. The
   bridges are now 10 ps, still nothing next to the 1 ns default they replace. The testmode run
   at slow_cold still spends several minutes in its first 2 ps, while CMP floats between the
   comparator's output followers with VCC low, and then runs on (31.7 minutes in all in the
   clean-clone run of ff2288c). A defined CMP while VCC ramps would remove that.

cg's closed-loop start lost with the power-down block
   cg holds vos_n and the amplifier's first stage at their start values through the operating
   point with behavioural sources of 1 S. With the power-down block in the path that operating
   point failed after gmin and source stepping at every corner and drive (clean-clone run of
   2b8e997); removing single power-down devices did not help, removing the whole block did. At
   10 mS the holds place vos_n within about 5 mV and converge, and cg read at most 0.12 dB of
   loss in the corners that finished in the run of ff2288c.

testmode judged against an unsettled offset
   The closed-loop offset was taken as TEST rose while vos_n still drifted about 1 mV/ns at
   slow_cold, so about 1 LSB of it was still to come. The bench now prints the part still to
   come, extrapolated from the last two steps of three ripple-free means 5 ns apart (at most
   0.2 LSB, row testmode_to_come). It also starts from a VCC ramp, so it shows the start of the
   bias, the DAC's feed and the loop as well. A doubler path with the DAC and comparator, ramped
   from 0 V in 10 ns with PD low, settled within 0.5 mV of its final offset 130 to 140 ns after
   the ramp began at every corner, so TEST rises 125 ns after VCC reaches 95%. The run is 217 ns
   long, about twice the old near-lock start.

Test-mode ATEST read at once after DONE
   The follower settles with a time constant of about 25 ns (tt), and at DONE it still lags the
   last steps of the search. The atest bench now starts each test-mode code from the settled
   level four codes away (40 mV), reads ATEST 100 ns after the step, and takes the normal-mode
   reading at the same time after the drive starts. At tt the reading was 0.8 mV from its final
   level 90 ns after the step and the agreement 0.22 LSB. The run takes about 15 CPU minutes,
   three transients of 101 ns.

Comparator bisection's operating point lost
   Run again after the first whole .ci/run of the design with the power-down block (commit
   33d33ec), whose spec check failed, offsets gave no figure in 4 of its 30 mismatch samples at
   tt (7, 17, 25 and 26): the operating point of the first bisection step failed after gmin and
   source stepping.
   The bisection had left vdac at the plant-gain step's last level. Set back to the level of the
   bench's first operating point, samples 7 and 17 gave figures (run by hand on the rerun's
   decks), and then all 30 did: 3 sigma about the mean 0.55 LSB against the 1 LSB row (offsets
   at tt on the design of adbfbc0, and again on that of 4ccbbe5, the present one).

atest over its time limit
   In the runs after it the atest bench, three transients of 101 ns, took about 10 minutes a
   transient at slow_cold, slow_hot and fast_cold with 18 simulations sharing 8 cores, and the
   30-minute limit stopped it in its third (my run of 33d33ec's design). Its limit is 60 minutes.
   With it, the agreement was 0.14 LSB at tt (33d33ec's design), 0.11 at slow_cold, 0.25 at
   slow_hot and 0.13 at fast_cold (adbfbc0's design, whose shorter power-down delays atest does
   not exercise) against the 2 LSB row, about 25 CPU minutes a corner away from tt.

Planted amplifier swap not judged at slow_hot
   The planted fault swap_amp_inputs must fail pout. In the first whole .ci/run of 33d33ec the
   faulted copy's rf run at slow_hot lost its operating point (an HBT's self-heating node went to
   NaN; gmin stepping, source stepping and the transient's own operating point failed), so that
   corner gave no pout and the fault was not judged. The unfaulted rf converges at every corner.
   Five attempts on the faulted copy's operating point at slow_hot, run by hand: a .nodeset at
   the bench's own start values, 200 gmin and source steps, KLU, noopiter, and gmin of 1e-10;
   each failed the same way. The fault stays in as a listed miss in signoff/pending; its copy at
   2.625 V and +3 dBm, slow_hot, did converge, unlocked, with pout at -5.04 dBm.

Records outside CI
------------------

PD during a search
   ``make pd-search`` ran the whole circuit at tt with TEST rising at 26 ns, PD high from 55 to
   85 ns in the middle of the search, and the counted wake after it, on the design of adbfbc0
   (stamp in its run folder), whose shorter wake delays were reverted since (power-down). The search that followed the wake found code 16 against a
   closed-loop offset of 162.6 mV taken before TEST, 0.26 LSB of code error against the 2 LSB
   that the record needs, with DONE 330.6 ns after TEST rose. The run took about 60 CPU minutes.
   Its start is near lock, so the offset was still drifting 2.7 mV when TEST rose; the rows on a
   settled offset are judged by testmode, not by this record.

Crossed corners
   ``make crossings`` ran each block's shortest bench at the crossings that the specification's
   ranges allow, on the extracted core with every other block as a schematic, on the design of
   the commit that added this table. slow_cold is a locked corner and is run in CI too. Every
   row held, and no block stopped working.

   .. list-table::
      :header-rows: 1

      * - Figure (limit)
        - slow_cold
        - fast_hot_low
        - slow_fast_passives
        - fast_slow_passives
      * - rf pout, dBm (at least -3)
        - 2.44
        - 0.90
        - -1.27
        - 4.34
      * - rf rejection, dB (at least 30)
        - 66.2
        - 59.8
        - 60.2
        - 63.3
      * - largest VCE at 2.625 V and +3 dBm, V (at most 1.6)
        - 1.476
        - 1.395
        - 1.393
        - 1.515
      * - tank loaded Q (at most 2.5)
        - 2.27
        - 1.69
        - 1.71
        - 2.18
      * - lock from zero offset at +3 dBm, ns (at most 60)
        - 52.5
        - 35.6
        - 38.2
        - 49.6
      * - loop phase margin with no drive, degrees (at least 55)
        - 79.3
        - 74.4
        - 78.8
        - 71.2
      * - follower phase margin, degrees (at least 55)
        - 91.7
        - 90.1
        - 89.9
        - 92.0
      * - vb_ref diode current, mA (at least 0.3)
        - 0.433
        - 0.542
        - 0.510
        - 0.463
      * - amplifier follower margin, degrees; offset, mV
        - 91.0; -0.19
        - 89.0; -0.24
        - 88.9; -0.28
        - 91.2; -0.15
      * - comparator offset, mV; decision, ns
        - 0.24; 0.90
        - 0.24; 0.84
        - 0.24; 1.16
        - 0.24; 0.47
      * - DAC step error, % (within 2); output resistance, kOhm; settling, ns
        - -0.24; 1.30; 2.78
        - +0.02; 1.17; 2.88
        - -0.79; 1.17; 2.92
        - +0.53; 1.33; 2.87

   At fast_slow_passives, 2.625 V and +3 dBm the followers' current reaches zero at the trough of
   the swing (rf's follower_min_ma), so the output is clipped there; 0 dBm keeps at least 0.39 mA.

Rejection over 30 samples of another draw
   ``make mismatch30`` ran rf at tt over 30 mismatch samples with seed 2, a draw apart from the
   sign-off's own ten, on the extracted core, on the design of the commit that added this entry.
   The worst sample gave 38.05 dB against the 30 dB row, two of the 30 were under the 40 dB
   stretch, and the median was 47.1 dB. The first cut's schematic, in a held-out draw of
   30, had reached 32.75 dB. A first run of this target on the schematic with the one-finger core,
   before the core was drawn, gave 36.84 dB.

Start-up from a railed offset
   ``make startup`` ran the start-up bench at the four locked corners, with vos_n released from
   VCC and from ground, with the 0 dBm input and with none, on the extracted core (commit 325aa4f
   with uncommitted edits that the bench does not read). Every start locked and settled within
   0.3 mV of the offset that a start from zero reaches, so neither rail gives a false lock. The
   longest start was 110.3 ns, from ground at slow_cold with drive, against 38.4 ns from zero
   offset in the same run. A railed start is limited by the error amplifier's slew rate (its
   40 uA first stage charging the 2 pF Miller capacitor, about 17 mV/ns at tt). No row of the
   specification bounds it, and the datasheet gives the table.

Start-up from VCC lost with the power-down block
   ``make startup`` on the design of adbfbc0, with the shorter wake delays that lost other
   operating points (above): the eight starts from ground locked (73.4 to
   93.8 ns, slowest at slow_hot with drive, against 110.3 ns before the faster amplifier) and
   settled within 0.07 mV of the start from zero, and slow_cold locked from VCC too (60.1 ns
   with drive, 56.9 without), but at tt, slow_hot and fast_cold the starts from VCC lost their
   operating point after gmin and source stepping, as cg's 1 S holds did. A second run with the
   VCC hold at 10 mS, written as a conditional inside the hold's behavioural source, broke every
   start, from ground as well (sense error -1.6 to -1.9 V at the end, two transients stopped at
   their first step); it was reverted without finding why. The datasheet's start-up table and
   plot still come from the run named in their captions, before the power-down block.
