# sonde-doubler

sonde-doubler is a frequency doubler for the LO chain of a K-band phased-array radio on IHP
SG13G2. It turns a 10 to 14 GHz differential input into a 20 to 28 GHz output for a 100 ohm
differential load, from a 2.375 to 2.625 V supply over -40 to 105 C, with no trim.

The doubler is a Gilbert cell whose transconductor pair and switching quad are both driven by the
same input. The quad's two pairs see the input in opposite polarity, so the fundamental cancels
and their outputs add at twice the input. A common DC offset on the quad's 25% side (vos_n) cuts
each pair's conduction to a quarter of the period, where the second harmonic peaks at any drive.
A quarter-scale replica of one quad pair, driven by the same input and offset, holds that duty
cycle: its collector currents are sensed in rppd resistors in a 3:1 ratio, filtered, and an error
amplifier drives vos_n until the two sense nodes agree. In test mode the loop opens and a
successive-approximation search finds the offset code at which the replica conducts 25% of the
period: a 6-bit DAC sets the replica's offset in 10 mV steps below vb_ref, a latched comparator
reads the replica's sense nodes, and the SAR logic (`rtl/sar_controller.sv`) steps the code.
PD turns off a PMOS header that feeds every VCC branch (`spice/power_down.spice`); on its fall the
header returns after IREF has charged the sink gate line, vos_n is held at vb_ref until the bias
has settled, and the SAR logic counts a wake before it may search.

```
            +-------------------------- doubler_path --------------------------------+
 IN_P/IN_N  |  doubler_core                  output_tank      output_buffer          |
 ---------->|  100 ohm termination,          coil model,      emitter followers, ----+--> OUT_P/OUT_N
            |  gm pair + degeneration, ----> rppd load  ----> rppd sinks,            |
            |  switching quad, chokes        Q under 2.5      1 pF coupling          |
            |        ^ vos_n   ^ vb_ref                                              |
            |        |         |          duty_replica, error_amp, mode_switch       |
            |        +---------+--------- replica pair, 3:1 sense, RC filter  --+----+--> ATEST
            |   bias: IREF -> vb_ref, vb_gm, sink gates                         |    |
            |   power_down: PD -> header (VCC -> vcc_i), vbn pull-down, hold    |    |
            +-------------------------------------------------------------------+----+
              test_dac (6-bit current steering)        <-- CODE[5:0] --+        |
              test_comparator (preamp + latch) --------- CMP ---------> sar_controller.sv
                                                          <-- STROBE --  (CLK 200 MHz, TEST, RST_N, PD)
```

## Ports

| Port | Type | Description |
|---|---|---|
| IN_P, IN_N | RF in | 10 to 14 GHz, terminated 100 ohm differential on chip, DC at 0 V |
| OUT_P, OUT_N | RF out | 20 to 28 GHz, AC coupled, into a 100 ohm differential load |
| VCC | supply | 2.375 to 2.625 V |
| VDD_DIG | supply | 1.08 to 1.32 V, SAR logic and level shifters |
| GND | ground | substrate too |
| IREF | analog in | 100 uA at 27 C from the chip's V/R reference (1.2 V across a 12 kOhm rppd); it is the gate line of every NMOS current source |
| TEST, RST_N, CLK | logic in | test mode, SAR reset, 200 MHz test clock |
| PD | logic in | power-down, active high, asynchronous, VDD_DIG domain |
| CODE[5:0], DONE | logic out | null code, search done |
| ATEST | analog out | vos_n through 20 kOhm |

The datasheet for a designer who integrates the IP is `doc/datasheet.rst`: ports, operating
conditions, the characteristics at every corner, start-up, the test-mode procedure and plots.

## Using it

You need the tools of this machine's `chip` image on the PATH (ngspice 45, Icarus Verilog 13) and
the project's sign-off command `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT`. Two commands
do all the set-up:

```
make sim    # the doubler bench (whole circuit with the SAR logic) at the typical corner, about 12 CPU minutes
make test   # the measurement tests, then signoff run on each configuration in signoff/, 1.3 to 2 hours on 8 cores
```

Both build a Python environment under `build/venv` (numpy, scipy, matplotlib, pytest from
`requirements.txt`), compile the SAR controller for ngspice's d_cosim and draw the doubler core
(`layout/doubler_core.py`, run by KLayout, into `build/gds/doubler_core.gds`). `.ci/run` calls
`make test`. `signoff/doubler.toml` judges the whole circuit with the drawn core extracted, and
`signoff/core.toml` judges the core alone: DRC, LVS, extraction and its own output row.

Six longer records run outside CI. The last results of the crossings, the mismatch run, the
start-up run and the power-down search are kept in `doc/design_notes.rst` and the datasheet:

```
make crossings   # each block's shortest bench at the crossed corners, about 10 minutes on 8 cores
make mismatch30  # rejection over 30 mismatch samples of another draw, about 12 minutes on 8 cores
make startup     # start-up with vos_n released from either rail, drive on and off, about 70 CPU minutes
make layout-png  # the layout picture doc/layout.png
make model       # the model's records at typical, CSV and PNG in build/model, about 3.5 CPU minutes; its lock record fails at present (design notes)
make pd-search   # PD pulsed during a search with TEST high, then the counted wake, about 60 CPU minutes
```

The SAR controller has its own checks, which `signoff run` makes as the benches sar_bench,
sar_reset and sar_flow:

```
make logic          # the self-checking bench and the reset test in Icarus, under a second
make flow           # ORFS from the RTL to the routed design in build/flow, then OpenSTA, about 3 CPU minutes
make logic-delays   # the flow, then spice/sar_logic_delays.inc from the routed netlist
```

The bench (`benches/sar_bench.sv`) searches every null from 0 to 63 LSB at five fractions of an
LSB, each with TEST rising 0.1 ns after and 0.1 ns before a clock edge, then drops TEST and asserts
reset mid-search. It checks the code against the rounded null, DONE, the six strobes of a search
and the 80 ns search time, prints `failures = N`, and stops with a non-zero exit on any unknown
output after reset. PD holds the controller in reset, and after PD falls it waits two synchroniser
edges and a counted wake of `WAKE_CYCLES` CLK cycles (40 by default) before a search can start. The
bench pulses PD at every step of a search and raises TEST during PD and during the wake, with PD
released 0.1 ns after and before a clock edge, and checks that the outputs stay low through the
wake and that the search after it ends within 80 ns. The reset test (`benches/sar_reset.sv`) holds
reset while the inputs, PD among them, are unknown or toggling, powers a second controller up under
PD alone with its clock stopped, then searches with both, and prints `unknown_outputs = N`. The
flow script (`flow/sar_flow.py`) runs the stock flow with `flow/config.mk` and
`flow/sar_controller.sdc`, times the routed netlist with one Liberty corner loaded at a time and a
5% derate, and prints `setup_slack_ns` (slow corner), `hold_slack_ns` (fast corner) and
`route_violations`.

The start-up bench (`benches/startup.sp`, configuration `signoff/startup/startup.toml`) holds
vos_n at VCC (`rail=1`) or at ground (`rail=0`) through the operating point and the first 2 ns,
then releases it by a source that fades out within 50 ps, with the 0 dBm input on (`drive=1`) or
off (`drive=0`). It prints the time from the release until the loop holds lock (`startup_ns`),
with the same lock band as the lock rows, and the settled offset against a start from zero offset
in the same run (`vos_shift_mv`). A start that never locks, or settles more than 1 mV away, fails
the run.

`make plots` draws the datasheet's plots into `doc/` from `build/signoff/doubler` and
`build/startup`, with the captions in `doc/datasheet_plots.rst`. It takes the model's drive sweep
from `build/model/drive_sweep.csv` (columns `pin_dbm,pout_dbm`); `make plots NO_MODEL=1` draws the
output against drive without it. `make datasheet` draws the plots and then writes the datasheet's
characteristics table from `build/signoff/doubler` and its start-up table from `build/startup`
(doc/datasheet_table.py). Each run folder carries a `commit` stamp, which `make test` and
`make startup` write.

The Python model (`model/`, numpy and scipy) follows the reduced duty-cycle doubler of the
reference thesis (L. Piotto, "Frequency Doublers and Phase Shifters for D-band Phased Arrays in
SiGe BiCMOS Technology", sections 2.1.1, 2.1.2 and 2.2.3): the quad's output current is the
Fourier coefficient of its switching window times the transconductor's current, into the tank
and through the buffer, and the loop gain is the replica's plant gain times the amplifier's two
stages with their compensation, with the vos_n load. Fundamental leakage comes from each pair's
offset and from input skew. The `model` bench fits every parameter at each corner from block
simulations in the same run (the replica's plant at no drive, -6, 0 and +3 dBm, the amplifier,
the tank and buffer, the core at held offsets), then prints the loop's phase margin at the worst
drive (`pm_deg`), its 24 GHz output at 0 dBm against a transistor run of the same path
(`error_db`), and its loop gain against the Tian-probe bench's (`pm_error_deg`,
`lg_error_db`). `make model` writes the records too long for CI into `build/model`: output
against drive from -10 to +6 dBm, output across the band, rejection against pair offset and
input skew, and lock time against drive.

In the whole-circuit benches (doubler, testmode) the SAR controller is co-simulated in Icarus,
and its outputs reach the DAC and the comparator through the kit's standard cells that the flow
placed on them (`sg13g2_buf_1`, and `sg13g2_buf_8` on STROBE), simulated as transistors on
VDD_DIG. The bridges between the two take the delays of the routed logic up to those cells
(`spice/sar_logic_delays.inc`, from `make logic-delays`), the slow Liberty's at both slow corners.
Every bridge gives its delays explicitly, 10 ps at the inputs. The testmode bench starts from a
10 ns VCC ramp and raises TEST 125 ns after VCC reaches 95%, the earliest that the datasheet
allows, so it also shows the start of the bias, the DAC's feed and the loop. It judges the code
against the closed-loop offset as TEST rises, and prints the part of that offset still to come
(`vos_to_come_lsb`) and the follower's lag at DONE. The atest bench reads the test-mode ATEST
100 ns after a 40 mV step, the wait that the datasheet gives after DONE.

The power-down benches run the doubler path with the DAC and comparator: `pd_entry` raises PD on
a locked loop and reads the VCC current 100 ns later, the output in power-down and the largest VCE
from PD rising; `pd_wake` starts from an operating point in power-down and reads the time from PD
falling to lock and the largest VCE through the wake. The `powerup` bench runs the whole circuit
with VCC, VDD_DIG and IREF rising together from zero over 300 ns, the least rise time that the
datasheet allows, with no input, CLK stopped and RST_N low. It reads the largest VCE of any HBT
over the ramp and the 125 ns after it, and fails unless vcc_i, IREF, vb_ref and vos_n have held
their levels over the last 50 ns of the record.

The rejection rows assume a balanced input: IN_N within 5 degrees of anti-phase with IN_P, at equal
amplitude. The tailless gm pair passes common-mode current at the fundamental, which the quad's
windows do not cancel, so an unbalanced drive leaks the fundamental (the `rf_skew` bench shows
rejection with a 5 degree skew).

`signoff` is the project's sign-off, and the project needs it. Its last line is its verdict, and
only SIGNOFF PASS is signed off. A figure not yet met, and every part of the specification not yet
built, stands in `signoff/pending` with its reason. `make test` prints that list before the
runs, signoff prints a row's reason beside each failing item that it names, and it ends SIGNOFF
OPEN while a failing item stands in the list.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `doubler_path.spice` and `sonde_doubler.spice` are the levels above |
| `rtl/` | the SAR controller in SystemVerilog |
| `flow/` | the SAR controller's OpenROAD configuration, constraints, timing scripts and the generator of its bench delays |
| `layout/` | the klayout.db script that draws the doubler core, and the script of its picture |
| `benches/` | plain ngspice benches, their post scripts and the measurement module; the SAR controller's SystemVerilog bench and reset test |
| `model/` | the Python model of conversion, the duty-cycle loop and leakage, its command bench and its records |
| `signoff/` | the configurations, the locked limits and the pending list; `signoff/crossings/` holds the crossed corners that `make crossings` runs, and `signoff/startup/` the start-up bench |
| `tests/` | pytest tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review and design notes, and the generators of the datasheet's tables and plots and of the results below |

## Results

The tables below come from the whole `.ci/run` of db979f6 in a clean clone on 8 cores, which
passed in 47 minutes with the sign-off of `signoff/doubler.toml` OPEN: the row pd_vce_wake and
the planted fault swap_amp_inputs are missed, and both stand in `signoff/pending`. The circuits
of that commit are those of the present design. The tables were generated by `make readme`
(doc/results_table.py) from the build folder of that run. In `signoff/doubler.toml` the Status
column says "on the schematic" whenever any block of a bench is a schematic, so it says so also
for the benches that simulated the extracted core; the sentence above each table names those
benches. The CPU table leaves out the reruns of the planted faults, which took 429 s of wall time
after the rows.

<!-- results: generated by doc/results_table.py, do not edit by hand -->

Results of `signoff run signoff/doubler.toml` on commit db979f6, read from doubler/report.json and written 2026-12-21 23:17 UTC. Its verdict was OPEN. In that run the benches atest, bias_op, cg, doubler, flatness, lock_hi, loopgain, offsets, pd_entry, pd_wake, powerup, rf, rf_skew, tank, testmode simulated the extracted doubler core with the other blocks as schematics, and the benches amp, cmp, dac, pair_mismatch, sar_phase simulated schematics only. The benches sar_bench, sar_flow, sar_reset ran the SAR logic in Icarus and the OpenROAD flow, with no SPICE netlist. The rows that read model figures come from the Python model, which the model bench fitted to block simulations of the extracted doubler core with the other blocks as schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, 24 GHz output at 0 dBm input, typical | at least -3 | 1.192 | dBm | tt | 1.192 | 1.192 | met on the schematic |
| Whole circuit, 24 GHz output at 0 dBm input | at least -3 | -0.9934 | dBm | slow_hot | -0.9934 | 2.874 | met on the schematic |
| Lock from zero offset to within 10 mV (schematic) | at most 60 | 35.63 | ns | slow_hot | 19.66 | 35.63 | met on the schematic |
| DC power, typical | at most 120 | 104.5 | mW | tt | 104.5 | 104.5 | met on the schematic |
| Output power at 24 GHz, 0 dBm input | at least -3 | -1.109 | dBm | slow_hot | -1.109 | 2.851 | met on the schematic |
| Output power at 24 GHz, 0 dBm input (stretch) | at least 0 | -1.109 | dBm | slow_hot | -1.109 | 2.851 | missed on the schematic (stretch) |
| Fundamental rejection at 0 dBm input, worst mismatch sample, no trim | at least 30 | 40.34 | dB | tt sample 6 | 40.34 | 63.05 | met on the schematic |
| Fundamental rejection at 0 dBm input, every corner | at least 30 | 57.96 | dB | fast_cold | 57.96 | 66.34 | met on the schematic |
| Fundamental rejection, worst mismatch sample (stretch) | at least 40 | 40.34 | dB | tt sample 6 | 40.34 | 63.05 | met on the schematic (stretch) |
| Output below its peak anywhere from 20 to 28 GHz, 0 dBm input | at most 3 | 2.908 | dB | fast_cold | 2.05 | 2.908 | met on the schematic |
| Largest collector-emitter voltage of any HBT at the high supply, +3 dBm input | at most 1.6 | 1.453 | V | fast_cold pin_dbm=3 vdd=2.625 | 1.395 | 1.453 | met on the schematic |
| Loaded Q of the output tank | at most 2.5 | 2.4009 |  | slow_cold | 1.9921 | 2.4009 | met on the schematic |
| Closed-loop conversion gain below the best of an open-loop offset sweep (schematic) | at most 1 | 0.118 | dB | slow_hot pin_dbm=-6 | 0 | 0.118 | met on the schematic |
| Test-mode null code against the closed-loop offset (schematic, with the logic) | at most 2 | 0.9317 | LSB | slow_hot | 0.01343 | 0.9317 | met on the schematic |
| Test-mode search time from TEST rising (schematic, with the logic) | at most 80 | 76.05 | ns | slow_cold | 75.39 | 76.05 | met on the schematic |
| Duty-cycle loop phase margin, worst drive (model) | at least 55 | 69.09 | deg | fast_cold | 69.09 | 83.64 | met on the schematic |
| Model against transistors, 24 GHz output power | at most 1 | 0.3007 | dB | slow_cold | 0.1739 | 0.3007 | met on the schematic |
| Self-checking SAR bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus, outputs left unknown | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR setup slack, slow corner, 5% derate | at least 0 | 0.0573 | ns | tt | 0.0573 | 0.0573 | met |
| SAR hold slack, fast corner, 5% derate | at least 0 | 0.0864 | ns | tt | 0.0864 | 0.0864 | met |
| SAR routed with no violation | at most 0 | 0 |  | tt | 0 | 0 | met |
| VCC current in power-down, 100 ns after PD rises, IREF flowing and the 0 dBm input on | at most 10 | 0.1996 | uA | slow_hot | 0.02231 | 0.1996 | met on the schematic |
| 24 GHz output in power-down, 0 dBm input | at most -40 | -75.47 | dBm | slow_hot | -93.43 | -75.47 | met on the schematic |
| From PD falling after a settled power-down to lock within 10 mV | at most 200 | 158.5 | ns | slow_hot pin_dbm=3 | 100.2 | 158.5 | met on the schematic |
| Largest collector-emitter voltage of any HBT from PD rising through power-down, at the high supply and +3 dBm input | at most 1.6 | 1.513 | V | fast_cold pin_dbm=3 vdd=2.625 | 1.402 | 1.513 | met on the schematic |
| Largest collector-emitter voltage of any HBT in a settled power-down and through the wake, at the high supply and +3 dBm input | at most 1.6 | 2.291 | V | slow_cold pin_dbm=3 vdd=2.625 | 2.118 | 2.291 | missed on the schematic |
| Largest collector-emitter voltage of any HBT while VCC, VDD_DIG and IREF rise together from zero over 300 ns with no input, at the high supply | at most 1.6 | 1.427 | V | slow_cold vdd=2.625 | 1.22 | 1.427 | met on the schematic |
| Fundamental rejection at 0 dBm input with in_n 5 degrees off anti-phase | at least 30 | 46.73 | dB | tt | 46.73 | 46.73 | met on the schematic |
| SAR logic search time, TEST 0.1 ns after a clock edge (bench comparator) | at most 80 | 75.598 | ns | tt test_phase_ns=0.1 | 75.598 | 75.598 | met |
| SAR logic search time, TEST 0.1 ns before a clock edge (bench comparator) | at most 80 | 70.798 | ns | tt test_phase_ns=-0.1 | 70.798 | 70.798 | met |
| SAR logic result against a bench comparator whose null is 22.3 codes | at least 22, at most 22 | 22 |  | tt test_phase_ns=0.1 | 22 | 22 | met |
| Doubler path lock from zero offset at +3 dBm input (schematic) | at most 60 | 49.55 | ns | slow_hot pin_dbm=3 | 28 | 49.55 | met on the schematic |
| V_BE mismatch between two quad devices of eight one-finger instances at 4 mA, one sigma; the rejection budget assumes 4 mV | at most 4 | 2.5645 | mV | tt, sigma of 30 samples | 2.5645 | 2.5645 | met |
| The rf bench's loop locked, so its figures come from the locked window | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The rf bench's loop locked in every mismatch sample | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The rf bench's loop locked at the high supply and +3 dBm, where VCE is taken | at least 1 | 1 |  | tt pin_dbm=3 vdd=2.625 | 1 | 1 | met on the schematic |
| Output at 20 GHz (10 GHz input), 0 dBm input | at least -3 | -2.909 | dBm | slow_hot | -2.909 | 0.4709 | met on the schematic |
| Output at 28 GHz (14 GHz input), 0 dBm input | at least -3 | -1.839 | dBm | slow_hot | -1.839 | 3.294 | met on the schematic |
| The loop locks at the absolute maximum input of +5 dBm at the high supply | at least 1 | 1 |  | fast_cold pin_dbm=5 vdd=2.625 | 1 | 1 | met on the schematic |
| Largest collector-emitter voltage of any HBT at the absolute maximum input of +5 dBm and the high supply | at most 1.6 | 1.516 | V | fast_cold pin_dbm=5 vdd=2.625 | 1.516 | 1.516 | met on the schematic |
| Current in the vb_ref diode, no drive: its PMOS source still saturated with D - V_BE across it | at least 0.3 | 0.41662 | mA | slow_hot | 0.41662 | 0.55639 | met on the schematic |
| Duty-cycle loop phase margin with no drive, from the transistor loop-gain bench (Tian probe at the amplifier output) | at least 55 | 67.649 | deg | fast_cold | 67.649 | 81.722 | met on the schematic |
| Error amplifier as the test-mode follower in the doubler path, DAC 20 codes below vb_ref, phase margin (Tian probe) | at least 55 | 90.84 | deg | slow_hot | 90.84 | 92.205 | met on the schematic |
| Error amplifier as the test-mode follower with its load, phase margin | at least 55 | 89.953 | deg | slow_hot | 89.953 | 91.48 | met on the schematic |
| Error amplifier systematic input offset | at least -1, at most 1 | 0.066824 | mV | tt | 0.010275 | 0.066824 | met on the schematic |
| Comparator systematic offset at the sense nodes | at most 5 | 0.244 | mV | slow_hot | 0.23699 | 0.244 | met on the schematic |
| Comparator decision from STROBE at 2 mV, slower polarity; the SAR registers CMP 2.5 ns after STROBE | at most 2 | 1.1578 | ns | slow_hot | 0.47408 | 1.1578 | met on the schematic |
| DAC mean step against 10 mV over the 63 steps | at least -2, at most 2 | 0.67248 | % | fast_cold | -0.51751 | 0.67248 | met on the schematic |
| DAC output resistance, worst of codes 0, 21, 42 and 63 | at most 4 | 1.4336 | kOhm | slow_hot | 1.0826 | 1.4336 | met on the schematic |
| DAC settling to 0.5 LSB after a 32-code step into the replica's choke, against the 7.5 ns a SAR bit allows | at most 7.5 | 3.0351 | ns | slow_hot | 2.4748 | 3.0351 | met on the schematic |
| Closed-loop offset as a tester infers it from ATEST in both modes and the code, against the simulated one, worst of the two codes around it; the limit is the test-mode code's | at most 2 | 0.2551 | LSB | slow_hot | 0.112 | 0.2551 | met on the schematic |
| Drift of vos_n over the 5 ns before TEST rises in the testmode bench: the loop has settled | at most 5 | 0.5022 | mV | slow_cold | 0.152 | 0.5022 | met on the schematic |
| Follower's lag behind the DAC at DONE in the testmode bench; the atest bench reads its test-mode ATEST a wait after a 40 mV step | at most 40 | 18.3 | mV | tt | 6.326 | 18.3 | met on the schematic |
| Closed-loop offset still to come as TEST rises, from the last steps of its settling: the code is judged against a settled offset | at most 0.2 | 0.05529 | LSB | slow_cold | 0.0003679 | 0.05529 | met on the schematic |
| Test-mode code error from the error amplifier's and the comparator's offsets, at the plant gain of 0 dBm drive, 3 sigma about the mean | at least -1, at most 1 | 0.55437 | LSB | tt, 3sigma of 30 samples | -0.52824 | 0.55437 | met on the schematic |

Results of `signoff run signoff/core.toml` on commit db979f6, read from core/report.json and written 2026-12-21 23:17 UTC. Its verdict was PASS. In that run the bench core_rf simulated the extracted doubler core with the other blocks as schematics. No figure comes from the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drawn core into its tank and buffer, 24 GHz output at 0 dBm input, quad offset held 0.17 V below vb_ref | at least -3 | -1.015 | dBm | slow_hot | -1.015 | 2.761 | met |

Minutes of each bench in those runs, summed over its corners and samples, and its longest single run. Every run is one ngspice thread and ran eight at a time on eight cores, so these are CPU minutes. A run over 12 minutes is over the budget set for one simulation.

| Bench | CPU minutes | Longest run |
|---|---|---|
| doubler: pd_wake | 70.1 | 6.9 |
| doubler: testmode | 40.1 | 10.8 |
| doubler: flatness | 40.0 | 11.5 |
| doubler: atest | 37.7 | 10.4 |
| doubler: cg | 24.1 | 2.6 |
| doubler: pd_entry | 23.8 | 3.2 |
| doubler: doubler | 15.0 | 4.2 |
| doubler: offsets | 11.5 | 0.4 |
| doubler: rf | 10.2 | 0.8 |
| doubler: lock_hi | 4.6 | 1.3 |
| doubler: model | 3.7 | 1.0 |
| doubler: cmp | 1.8 | 0.5 |
| doubler: sar_flow | 1.1 | 1.1 |
| doubler: powerup | 0.8 | 0.2 |
| doubler: dac | 0.5 | 0.2 |
| doubler: rf_skew | 0.4 | 0.4 |
| core: core_rf | 0.3 | 0.1 |
| doubler: loopgain | 0.2 | 0.1 |
| doubler: amp | 0.1 | 0.0 |
| doubler: pair_mismatch | 0.1 | 0.0 |
| doubler: bias_op | 0.1 | 0.0 |
| doubler: tank | 0.0 | 0.0 |
| doubler: sar_phase | 0.0 | 0.0 |
| doubler: sar_bench | 0.0 | 0.0 |
| doubler: sar_reset | 0.0 | 0.0 |
| total | 286.4 | |

<!-- results: end -->
