Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and a second set of cases was raised later by reading the plan again. The table keeps each
finding, its severity, what was done, and the bench or test in ``signoff/doubler.toml`` that
covers it. Every bench named here runs in CI.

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
     - Four separate Nx = 2 instances per quad device and two per gm device.
     - ``rf`` with ten mismatch samples prints each pair's offset; ``pair_mismatch`` prints the
       sigma of V_BE of one instance and of one quad device (row ``quad_device_vbe_sigma``).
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
