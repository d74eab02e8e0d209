Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and a second set of cases was raised later by reading the plan again. The first cut was then
reviewed once more (DR10 to DR17), each case run on a schematic copy of the design, and the
signed-off design once again (DR18 to DR23), with cases run on copies of it. The plan of the
power-down mode was reviewed before it was built (DR24 to DR28), and DR43 and DR44 came from runs
of the built design. The table keeps each finding, its severity, what was done, and the bench
or test in ``signoff/doubler.toml`` that covers it. Every bench named here runs in CI unless the
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - An npn follower cannot bring vb_ref within 0.3 to 0.5 V of VCC, so V_E0 falls about
       0.45 V and the gm devices saturate at 2.375 V.
     - high
     - vb_ref is n1 plus the V_BE of a diode fed by a PMOS source, with n1 held D below VCC.
       D is now 1.05 V (see DR6), so the source has 0.11 to 0.27 V across it and runs in weak
       inversion from its own mirror.
     - ``bias_op`` at every corner prints VCC - vb_ref, D, V_E0, the diode current and every
       HBT's VCE; row ``bias_diode_current``.
   * - DR2
     - With a constant IREF, D = IREF R spreads with the rppd sheet (1.08 to 1.35 V) and a HBT
       passes 1.6 V at a corner.
     - high
     - IREF is the chip's V/R reference, 1.2 V across a 12 kOhm rppd, made that way in every
       bench, so D holds at 1.02 to 1.06 V over corners.
     - ``vce`` at every corner at 2.625 V and +3 dBm; ``rf`` prints the gm devices' least VCE
       (``vce_gm_min_v``).
   * - DR3
     - The DAC step follows the rppd sheet and moves the null code by 2.3 to 2.7 LSB at the
       extreme corners.
     - high
     - The step is a current from IREF times an rppd resistor, so it holds with the V/R IREF. The
       planned string DAC was replaced by a current-steering DAC (design notes) whose step is the
       bit unit, 10.3 uA, times 973 ohm.
     - ``dac`` prints the mean step at every corner; row ``dac_step``.
   * - DR4
     - TEST rising just after a clock edge makes the search end after 80 ns.
     - high
     - DONE rises on the edge that registers the LSB decision: 15 cycles at the worst phase.
     - ``sar_phase`` with TEST 0.1 ns after and before an edge (rows ``sar_search_after_edge``,
       ``sar_search_before_edge``); ``testmode`` raises TEST 0.1 ns after an edge.
   * - DR5
     - The rejection estimate was 8 dB optimistic: the moved window edges carry
       I_DC + 0.71 I_pk and the per-instance area spread scales r_e.
     - high
     - Separate instances average the area spread: first four Nx = 2 instances a quad device and
       two a gm device, now the kit's fixed one-finger cell, eight a quad device and four a gm
       side.
     - ``rf`` with ten mismatch samples (row ``rejection``); ``pair_mismatch`` prints the sigma
       of V_BE of one instance and of one quad device (row ``quad_device_vbe_sigma``). The rf
       bench no longer prints each pair's offset, because the extracted core merges the quad's
       parallel instances.
   * - DR6
     - The off-side quad VCE reaches 1.61 V at slow_hot, 2.625 V and +3 dBm, and a run shorter
       than lock reads VCE low.
     - medium
     - Centre-tap feed resistor (now 12 ohm), D lowered to 1.05 V and the tank load set for the
       swing. Every bench but the lock benches starts near lock and takes figures only after it
       detects lock.
     - ``vce`` with the maximum taken after lock; row ``rf_locked``.
   * - DR7
     - In test mode vos_n follows vdac with about 27 ns of time constant, so one short run holds
       at most one settled open-loop point.
     - high
     - Each open-loop code is its own 10 ns transient from the DC point in test mode; five codes
       two LSB apart around the closed-loop code; the bench fails when the best code sits at an
       end.
     - ``cg`` at -6, 0 and +3 dBm prints each point and the drift of vos_n over each window.
   * - DR8
     - The testmode span does not hold lock from the operating point, settling and the search.
     - medium
     - testmode starts near lock from an analytic .ic on vos_n and the amplifier's internal
       nodes, and raises TEST 0.1 ns after the clock edge at 31 ns. A second transient is not
       possible with the co-simulated SAR, so settling is shown by the drift of vos_n before TEST.
     - ``testmode`` prints the drift of vos_n over the 5 ns before TEST rises (row
       ``testmode_settled``, under 5 mV) and the search time.
   * - DR9
     - The tester's ATEST reading passes through the amplifier as a follower, whose offset enters
       at gain 1.
     - low
     - The tester compares ATEST in normal mode with ATEST after DONE, volts with volts. The
       follower needs about 150 ns to settle after DONE, so the bench takes the test-mode reading
       as vdac at the found code plus the amplifier offset that the loop held before TEST.
     - ``testmode`` prints both readings and their difference against code times LSB.
   * - R1
     - Lock could pass at 59 ns for a loop that needs 93 ns, if lock were judged against the
       run's last offset.
     - high
     - Lock is the ripple-averaged sense error staying within 15 mV (10 mV of offset at the
       least plant gain of 1.5 V/V) of the sense error of the settled operating point, never of
       the run's last value. The run fails when the error is outside the band at its end.
     - ``tests/test_measure.py`` holds this case; ``doubler`` and ``lock_hi`` use the rule.
   * - R2
     - Lock at +3 dBm takes about 70 ns and no run checks it.
     - high
     - A doubler-path lock run from zero offset at +3 dBm.
     - ``lock_hi`` with row ``lock_high_drive`` at every corner.
   * - DR10
     - The loop-gain bench broke the loop at the amplifier output with a copied vos_n load of
       250 ohm and 290 fF, where the real node carries about 0.8 pF and a DC load. Broken where
       the load is exact, the no-drive margin at fast_cold was 57 degrees, not 68.7.
     - high
     - The bench is a Tian probe at the amplifier output, where every path of the loop passes,
       so no load is copied. The amplifier's output stage runs 300 uA and its nulling resistor is
       1.1 kOhm against 2 pF, for 65 to 83 degrees over the corners and crossings, while lock at
       +3 dBm stays under 60 ns.
     - ``loopgain`` at every corner (rows ``loop_pm_transistor`` and ``follower_pm_transistor``)
       and in ``make crossings``; ``lock_hi`` (row ``lock_high_drive``).
   * - DR11
     - The coil model carried DC through its 9.05 ohm RF loss resistor, so the collectors sat 30 to
       60 mV low and the largest VCE read 1.521 V where a real spiral gives 1.568 V.
     - high
     - The coil model carries DC through its 0.3 ohm winding only, with TopMetal2's 3800 ppm/K, and
       its loss sits across the coil for Q = 10 at 24 GHz. The centre-tap feed rose to 16.5 ohm
       and the followers' collectors are fed 0.17 V below VCC.
     - ``rf`` (row ``vce``) and ``tank`` (row ``tank_q``) at every corner.
   * - DR12
     - The error amplifier's offset was 19.8 mV sigma, the search truncated, and the test-mode
       ATEST reading was computed in the bench. A 2 to 3 sigma part could miss the 2 LSB
       ``test_code`` limit.
     - high
     - One shared tail with split degeneration (6.3 mV sigma in the loop). The DAC adds half an
       LSB, so the search rounds. The ATEST readings come from their own simulation.
     - ``offsets`` (30 samples, row ``offsets_code_error``, at most 1 LSB at 3 sigma);
       ``testmode`` (row ``test_code``); ``atest``.
   * - DR13
     - The output followers ran out of current at the 24 GHz trough, so pout was -1.47 dBm at
       slow_hot and -1.88 dBm with slow transistors and fast passives.
     - medium
     - 140 ohm rppd sinks at 10 mA a side in place of the NMOS sinks and their isolation
       resistors, and six-finger followers. The power rises to about 100 mW against 120.
     - ``rf`` prints ``follower_min_ma`` after lock; row ``pout`` at every corner;
       ``make crossings``.
   * - DR14
     - Rejection rests on a balanced input: with in_n 5 degrees off anti-phase it fell from 59.6
       to 44.2 dB at tt.
     - medium
     - The README states the input balance that the rejection row assumes, and a bench shows
       rejection at 5 degrees.
     - ``rf_skew`` at tt (row ``rejection_skewed_input``).
   * - DR15
     - A held-out draw of 30 samples reached 32.75 dB of rejection, under 3 dB from the 30 dB row.
     - medium
     - The quad is drawn common-centroid in eight one-finger instances a device. A 30-sample run
       of another draw is kept outside CI, and its worst sample is recorded in the design notes.
     - ``rf`` with ten samples (row ``rejection``); ``make mismatch30``.
   * - DR16
     - The test DAC's step moved with the MOS corner: -2.05% at slow_hot, -2.67% and +2.54% at the
       crossed process corners.
     - medium
     - Cascoded bit currents, so the step no longer follows the mirrors' drain voltage.
     - ``dac`` at every corner (row ``dac_step``) and in ``make crossings``.
   * - DR17
     - testmode took up to 17.9 CPU minutes and the sign-off ran 32 minutes of wall time, because
       the longest runs started last.
     - medium
     - The longest benches are listed first in ``signoff/doubler.toml``, and testmode starts
       closer to lock so TEST rises earlier.
     - The README's table of CPU minutes from the full run.
   * - DR18
     - Lock at +3 dBm was judged only with a 12 GHz input. With 10 GHz at slow_hot it took 59.7 ns,
       and three mismatch samples 60.2 to 61.5 ns, over the 60 ns row.
     - high
     - The error amplifier's tail rose from 40 to 100 uA with 2.6 kOhm of degeneration a side,
       3 pF and 0.8 kOhm of compensation and a 400 uA output stage, so the loop settles about 22%
       faster at slow_hot. 10 GHz is the slowest input at every corner, and lock_hi now runs there.
       The three inputs at every corner and three mismatch samples at the worst are in the design
       notes.
     - ``lock_hi`` at 10 GHz (row ``lock_high_drive``); ``loopgain`` (row
       ``loop_pm_transistor``, fast_cold the least).
   * - DR19
     - The tank nodes carried no estimate of the route to the coil and followers or of the coil's
       own capacitance. With 10 fF a side the 28 GHz output at slow_hot fell to -3.11 dBm.
     - high
     - Estimated wire loads on every node that will be wired and is not drawn: the tank nodes
       (5 fF of route and 6 fF of coil a side), the follower emitters and outputs, vb_ref, vb_gm,
       vbn and the sense nodes. The coil was retuned to 0.21 nH a half and the load to 290 ohm,
       which centre the tank near 26 GHz at tt.
     - ``flatness`` at every corner (rows ``pout_20ghz`` and ``pout_28ghz``, at least -3 dBm);
       ``tank`` (row ``tank_q``).
   * - DR20
     - testmode judged the code against a closed-loop offset that was still drifting about
       1 mV/ns at slow_cold, so about 1 LSB was still to come.
     - medium
     - The bench prints the offset still to come as TEST rises, extrapolated from three
       ripple-free means 5 ns apart, and raises TEST late enough for it to stay under 0.2 LSB.
     - ``testmode`` (row ``testmode_to_come``).
   * - DR21
     - The input adc_bridge of the co-simulated benches added ngspice's default 1 ns to CLK,
       TEST, RST_N and CMP.
     - low
     - Every bridge and delay model gives its delays explicitly, 10 ps at the inputs (1 ps
       stalled the whole-circuit runs, design notes).
     - ``sar_phase`` at both TEST phases; ``testmode``; ``doubler``.
   * - DR22
     - The test DAC's feed had no start-up path and started up to 294 ns after power-up, so an
       early search returned a wrong code.
     - high
     - A kick transistor pulls the feed's gate line down until the bit sources' gate line rises,
       and the cascode bias runs at 100 uA, so vb_ref settles within 90 ns of the VCC ramp at
       slow_cold. testmode now starts from a VCC ramp and raises TEST at the time that the
       datasheet gives.
     - ``testmode`` from power-up at every corner (rows ``test_code``, ``test_time``,
       ``testmode_to_come``).
   * - DR23
     - After DONE the follower still lagged the DAC by 23.5 mV at tt with a time constant of 25 to
       30 ns, while the datasheet read ATEST with no wait.
     - medium
     - The datasheet's procedure waits 100 ns after DONE. The atest bench starts each test-mode
       code 40 mV away and reads ATEST 100 ns after the step, and testmode prints the lag at DONE.
     - ``atest`` (row ``atest_agreement``); ``testmode`` (row ``follower_lag_at_done``, at most
       40 mV).
   * - DR24
     - With the bias gone, parked loop nodes leave a window of about 55 mV in which both the quad
       and the gm pair stay under 1.6 V of VCE.
     - high
     - A 10 mm PMOS header feeds vcc_i to every VCC branch and falls to ground in power-down, with
       every HBT node. Its drop is 22 to 34 mV at full current.
     - ``pd_entry`` (row ``pd_vce``) and ``pd_wake`` (row ``pd_vce_wake``) at 2.625 V and +3 dBm.
   * - DR25
     - A grounded vbn left the amplifier's output stage and the PMOS gate lines holding charge.
     - high
     - The header takes every PMOS source to ground. vbn is pulled down once vcc_i has fallen,
       and the PMOS gate lines (vbp, vbr, the DAC's feed) are held at ground until the header turns
       on, so that their sources start on.
     - ``pd_entry`` (row ``pd_current``, 100 ns after PD rises).
   * - DR26
     - The bias returns in order and vos_n, slewing, starts 0.4 to 0.6 V below vb_ref.
     - high
     - vos_n is shorted to vb_ref through power-down and for about 40 ns after the header turns
       on, with the amplifier's first stage balanced.
     - ``pd_wake`` at 0 and +3 dBm (row ``pd_wake``).
   * - DR27
     - PD falling with TEST high released the SAR on an analog side still starting.
     - medium
     - PD resets the SAR, and its release passes a synchroniser and a counted wake of 40 CLK
       cycles before a search can start. The DAC's feed has a start-up path (DR22).
     - ``sar_bench`` (PD at every step of a search, TEST during PD and the wake); the whole
       circuit with PD during a search is a record outside CI (design notes).
   * - DR28
     - A switch in the followers' collector feed does not stop them, since their bases stay fed
       through the tank.
     - medium
     - The header takes the tank feed and the followers' collector feed down with the rest.
     - ``pd_entry`` (row ``pd_current``).
   * - DR43
     - A VCC ramp of tens of nanoseconds puts over 2 V across the replica and quad HBTs while
       vb_ref lags.
     - medium
     - The datasheet sets a least VCC rise time of 300 ns.
     - ``powerup`` (row ``powerup_vce``).
   * - DR44
     - A 2 ps step and 2 GHz points read the band's ripple 0.47 dB low at fast_cold.
     - low
     - The flatness bench reads every 1 GHz at a 0.5 ps step.
     - ``flatness`` (rows ``flatness``, ``pout_20ghz``, ``pout_28ghz``).
