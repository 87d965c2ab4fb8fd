Design review
=============

This is our table of the fifteen findings of the plan's design review ("Design review of the plan"). R1 to R12 come from its first table and R13 to R15 from its section "Second reading". For each finding we give the failing case, its severity, the fix the plan took and what covers it now.

The last column names a test by its path where the test exists and runs, and a sign-off check by its row in ``signoff run``. Sign-off results are those of the ``signoff run`` inside ``.ci/run`` on a clean clone at commit c2c56f8. Where a part is not covered, the column names the row of ``signoff/pending`` that holds it. The residue stage is not built yet, so its fixes stand only in the plan and, for R13 to R15, in our note "Residue stage".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C1's inner plate reset to vcm in resample, the summing node's common mode climbs half-way to vcm every cycle. By the third or fourth cycle the PMOS pair's tail leaves saturation. A two-cycle bench never shows it.
     - serious
     - C1's inner plate goes to vcmi in resample.
     - Nothing yet. The 10-cycle case that prints the summing-node common mode after each amplify waits on ``brief:bench:conversion``, and the residue bench's second amplify on ``brief:bench:residue``.
   * - R2
     - With no early resample phase, both of C1's switches open together. The inner-plate switch then injects a signal-dependent charge of about 14 mV differential at full residue, many times the settling row, and no planned figure saw it.
     - serious
     - An early resample phase (pre, preb) opens the inner-plate switch first.
     - Nothing yet. The second amplify's residue against its ideal value at tt waits on ``brief:bench:residue`` and the row ``mdac:spec:recycled_error``.
   * - R3
     - The sizer never ran the cmfb bench, so it could shrink the CMFB bypass capacitors until the common-mode loop rings and only fail cm_settling at sign-off. A deck cannot probe the common-mode loop inside the cell.
     - serious
     - The short cmfb bench is a sizer constraint at every locked corner, and the common-mode margin is read from its step response.
     - ``signoff run`` checks cm_settling at every locked corner, and it passes on the first-cut op-amp. ``tests/test_cmfb_reading.py`` checks the bench's cm_error_mv and cm_overshoot_pct by hand from its own waveform at ss_hot. The sizer case with too small CMFB capacitors waits on ``brief:step:sizer``.
   * - R4
     - As an AC ratio, gain_mc measures C1/C2 (about 1) instead of the stage gain 1 + C1/C2. It then reports twice the real gain sigma and pushes the capacitors to four times their size. The capacitive loop has no DC path either, so any offset saturates the AC operating point.
     - moderate
     - gain_mc samples and amplifies two input levels and takes the change in output over the change in input.
     - Nothing yet. The bench and its one check at tt without mismatch against (C1 + C2)/C2 of the drawn capacitors, to 0.1 %, wait on ``brief:bench:gain_mc``.
   * - R5
     - A full-scale input at each DAC code asked for residues of 1.0 V and 1.5 V, beyond the rails. A clipped output lies flat and could pass the settling row by accident, and the largest in-range second step was never run.
     - serious
     - Each code gets the input of its own largest in-range step, and the second code follows from the first residue. The deck refuses an input whose ideal residue lies beyond ±Vref.
     - Nothing yet. The bench, its ideal residue printed next to each measured one and the over-range case that must fail it wait on ``brief:bench:residue``. The settling row waits on ``mdac:spec:settling``.
   * - R6
     - The loop bench's crossover is the loop gain's (β about 0.49), so an 80 MHz GBW reads about 37 MHz and a correct prediction misses the proof's 25 %.
     - moderate
     - The loop bench also prints gbw_mhz, the open-loop gain times frequency a decade below crossover.
     - ``benches/loop.sp`` prints gbw_mhz. ``tests/test_loop_reading.py::test_gbw_by_hand`` checks it at tt against the open-loop gain read by hand from the AC data a decade below crossover, and ugf_mhz against the crossover. The comparison with the predicted GBW waits on ``brief:proof:agreement``.
   * - R7
     - A CMFB on the second stage alone leaves the first stage's output common mode to three mirrored currents. An error of 1 % of 20 µA across about 5 MΩ moves it to a rail, a stuck state at sf, at fs or under mismatch.
     - serious
     - The CMFB senses the output and acts on the first stage's folding sinks, so one compensated loop runs through both stages.
     - ``benches/loop.sp`` prints first_stage_cm_v, and ``signoff run`` prints it at every locked corner with no limit on it. ``tests/test_startup.py::test_same_state_from_both_rails`` starts every node at 0 V and at vdd and checks that the watched nodes of both starts end at the DC operating point, at all five locked corners. ``bakgain crossings`` prints it at sf and fs, at 0 and 85 C, on the extracted op-amp (note Op-amp second cut, Crossings). The 40 mismatch samples wait on ``brief:bench:gain_mc``.
   * - R8
     - ss at 0 °C and 1.08 V is the worst case for the mid-rail switches and the input pair. A minimum-length switch at 0.54 V has negative overdrive there, and the input ceiling falls from 0.42 to 0.35 V. No CI corner ran it.
     - serious
     - ss_cold is a locked corner. Switch width and length are sizer variables, since a long lv device has a lower threshold in this kit.
     - ``signoff run`` checks dc_gain, phase_margin, supply_current and cm_settling at ss_cold, and each passes there. ``tests/test_startup.py`` runs at ss_cold too. The residue-stage rows at ss_cold and the switch on-resistance print wait on ``brief:bench:residue``, and the switch sizing on ``brief:step:sizer``.
   * - R9
     - Clamping both outputs to vcm during sampling opens both loops. A 3σ offset times the first stage's gain saturates it, and the recovery of about 6 ns shows in no corner run. The settling budget also came to 40.2 ns, over the 40 ns of the phase.
     - moderate
     - The outputs are shorted together during sampling, and a full-scale step is 0.5 V (a 37 ns budget). A new binding row settling_mc holds the settling row over 40 mismatch samples.
     - Nothing yet. settling_mc is in the locked limits, and ``signoff run`` reports it not measured. It waits on ``mdac:spec:settling_mc`` and ``brief:bench:gain_mc``.
   * - R10
     - Two planted faults could change nothing. An area-minimising sizer may already put the output cascode at 0.13 µm. LVS's 1 % applies to the merged capacitor, so resizing one finger of an n-unit array by less than n % passes.
     - moderate
     - A unit test shows that each patch changes its target, and the cmim patch moves the merged capacitor by more than 1 %. A cascode already at minimum length is listed as a miss, and the design is not changed to catch it.
     - ``tests/test_faults.py::test_patch_changes_its_target`` shows that cascode_l_min and half_cc change only their target instances in the netlist. Since the second cut holds dc_gain at every locked corner, ``signoff run`` catches the cascode fault on dc_gain and the Miller fault on phase_margin. ``tests/test_faults.py::test_solver_patch_changes_its_target`` shows that the solver patch turns the worst-corner pick into the best, and ``tests/test_worst_corner.py`` catches it through its fault entry in ``signoff run``. The cmim patch waits on ``brief:fault:cmim_finger`` and the guard-ring patch on ``brief:fault:guard_ring``.
   * - R11
     - The planned 180 µA second stage cannot give 60° into 2 pF at ff_cold and settle in 40 ns at ss_hot together. GBW at ss_hot is 1.6 times lower than at ff_cold, where the margin binds, and the best point of a two-pole sweep settles in 40.3 ns.
     - serious
     - About 120 µA a side in the second stage and 20 µA of bias. The settling budget is judged as a pair of corners with slewing plus linear settling, and indirect Miller compensation is the lever.
     - ``tests/test_requirements.py::test_settling_by_hand`` checks the solver's settling formula against a hand calculation at one point. ``signoff run`` checks phase_margin at ff_cold and ss_hot, and it passes at both. Settling at ss_hot waits on ``brief:bench:residue`` and ``mdac:spec:settling``.
   * - R12
     - With no matching floor in the solver, an area-minimising sizer could pick Cu = 0.1 pF, where the gain sigma fails the 0.05 % row. The array budget was also smaller than the matched 4×4 array with its dummies.
     - moderate
     - A fourth solver minimum from matching, at least 140 µm² per capacitor, is the sizer's lower bound on Cu. The array budget is about 2500 µm².
     - ``tests/test_requirements.py::test_matching_by_hand`` checks the matching minimum against the hand value. The bound on Cu in the sizer waits on ``brief:step:sizer``. The stretch row gain_sigma has no pending row, and ``signoff run`` reports it not measured until ``brief:bench:gain_mc`` is built. Nothing checks the array budget before the stage is laid out (``brief:layout:mdac``).
   * - R13
     - In the residue bench's three sequences the second residue equals the first, so C1 never moves in the second amplify and a stage that never reconnects C1 still passes.
     - serious
     - Two more sequences from a zero first residue, with the second code forced to +1 and to -1.
     - Nothing yet. The sequences wait on ``brief:bench:residue``, and their rows on ``mdac:spec:settling`` and ``mdac:spec:recycled_error``. The rule stands in our note "Residue stage", section "Residue bench".
   * - R14
     - Only settling was limited. Input switches of 40 kΩ into 0.21 pF at ss_cold leave the sampled value 8.6 mV short after 40 ns, a 17 mV residue error, while the output settles cleanly. An area-minimising sizer drifts towards such switches.
     - serious
     - Binding rows residue_error and recycled_error against the ideal residue of the input, with the capacitors started from the opposite full scale. The sizer applies both rows.
     - Nothing yet. Both rows are in the locked limits, and ``signoff run`` reports them not measured. They wait on ``mdac:spec:residue_error``, ``mdac:spec:recycled_error`` and ``brief:bench:residue``. The sizer case with undersized input switches waits on ``brief:step:sizer``.
   * - R15
     - Nothing gated the DAC selects. A latched one-hot code leaves a select on into resample and input sampling, where C1's outer plate fights the op-amp or shorts the input to a reference.
     - moderate
     - The driver gates the selects, exactly one on during amplify and all off outside it.
     - Nothing yet. The bench that drives the selects so, and the case holding a select into resample that must fail it, wait on ``brief:bench:residue``. The rule stands in our note "Residue stage", section "DAC selects".
