Design review
=============

This is our table of the findings of the plan's design review ("Design review of the plan"). R1 to R12 come from its first table, R13 to R15 from its section "Second reading", R16 and R17 from its section "Review runs", R18 to R24 from its section "Review of the reset and the sizer" and R25 to R29 from its section "Review of the sizer's cost rules and the stage layout". For each finding we give the failing case, its severity, the fix the plan took and what covers it now.

The last column names a test by its path where the test exists and runs, and a sign-off check by its row in ``signoff run``. Sign-off results for the op-amp's rows under R1 to R15 are those of the ``signoff run`` inside ``.ci/run`` on a clean clone at commit c2c56f8, for R16 to R24 those named in our note "Op-amp first-stage reset", and for the residue stage's rows those of our note "Residue stage", section Figures. Where a part is not covered, the column names the row of ``signoff/pending`` that holds it. The residue stage has a schematic and its benches but no layout yet, so signoff holds its rows to the schematic.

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
     - ``bakgain/circuits/mdac.py`` resamples C1's inner plate to vcmi, and ``tests/test_mdac_netlist.py::test_inner_plate_resamples_to_vcmi`` checks it. ``tests/test_conversion.py`` runs ``tests/cases/conversion.sp``, ten cycles at tt and ss_hot, and fails when the input pair's tail leaves saturation. A copy resampled to vcm climbs and fails it at both corners. The summing node still drifts 27 mV at tt, a listed miss of that test (note "Residue stage", Weaknesses).
   * - R2
     - With no early resample phase, both of C1's switches open together. The inner-plate switch then injects a signal-dependent charge of about 14 mV differential at full residue, many times the settling row, and no planned figure saw it.
     - serious
     - An early resample phase (pre, preb) opens the inner-plate switch first.
     - The stage opens C1's inner plate on pre before its outer plate on pr. ``benches/residue.sp`` holds the second amplify against its ideal residue, and ``signoff run`` meets recycled_error on the schematic at every locked corner. The row waits on ``mdac:spec:recycled_error`` for the layout.
   * - R3
     - The sizer never ran the cmfb bench, so it could shrink the CMFB bypass capacitors until the common-mode loop rings and only fail cm_settling at sign-off. A deck cannot probe the common-mode loop inside the cell.
     - serious
     - The short cmfb bench is a sizer constraint at every locked corner, and the common-mode margin is read from its step response.
     - ``signoff run`` checks cm_settling at every locked corner, and it passes on the first-cut op-amp. ``tests/test_cmfb_reading.py`` checks the bench's cm_error_mv and cm_overshoot_pct by hand from its own waveform at ss_hot. ``bakgain size`` runs the cmfb bench at every locked corner of every candidate it simulates, and ``tests/test_search.py::test_sense_capacitor_tenth_misses_cm_settling`` shows that the committed point with a tenth of its sense capacitor is infeasible on cm_settling at ff_hot_hv (2.15 mV, past the row with the 3.0 mV extraction margin there).
   * - R4
     - As an AC ratio, gain_mc measures C1/C2 (about 1) instead of the stage gain 1 + C1/C2. It then reports twice the real gain sigma and pushes the capacitors to four times their size. The capacitive loop has no DC path either, so any offset saturates the AC operating point.
     - moderate
     - gain_mc samples and amplifies two input levels and takes the change in output over the change in input.
     - ``benches/gain_mc.sp`` takes the gain as the change of the settled residue over the change of the sampled input. ``tests/test_gain_mc.py`` holds it at tt without mismatch within 0.1 % of (C1 + C2)/C2 of the drawn capacitors with the finite-gain factor worked by hand (2.00003 against 1.99937).
   * - R5
     - A full-scale input at each DAC code asked for residues of 1.0 V and 1.5 V, beyond the rails. A clipped output lies flat and could pass the settling row by accident, and the largest in-range second step was never run.
     - serious
     - Each code gets the input of its own largest in-range step, and the second code follows from the first residue. The deck refuses an input whose ideal residue lies beyond ±Vref.
     - ``benches/residue.sp`` runs each code at its largest in-range step, prints each sequence's ideal residues beside its measured ones, and refuses an ideal residue beyond Vref. ``tests/test_residue.py::test_residue_beyond_reference_fails`` shows two over-range copies refused. The settling row is met on the schematic and waits on ``mdac:spec:settling`` for the layout.
   * - R6
     - The loop bench's crossover is the loop gain's (β about 0.49), so an 80 MHz GBW reads about 37 MHz and a correct prediction misses the proof's 25 %.
     - moderate
     - The loop bench also prints gbw_mhz, the open-loop gain times frequency a decade below crossover.
     - ``benches/loop.sp`` prints gbw_mhz. ``tests/test_loop_reading.py::test_gbw_by_hand`` checks it at tt against the open-loop gain read by hand from the AC data a decade below crossover, and ugf_mhz against the crossover. ``bakgain predict --agreement`` holds the predicted GBW against gbw_mhz at tt, within 3.8 % on the committed point and its first guess (note "First guess, predicted figures and area model"). The proof's sized points wait on ``brief:proof:agreement``.
   * - R7
     - A CMFB on the second stage alone leaves the first stage's output common mode to three mirrored currents. An error of 1 % of 20 µA across about 5 MΩ moves it to a rail, a stuck state at sf, at fs or under mismatch.
     - serious
     - The CMFB senses the output and acts on the first stage's folding sinks, so one compensated loop runs through both stages.
     - ``benches/loop.sp`` prints first_stage_cm_v, and ``signoff run`` prints it at every locked corner with no limit on it. ``tests/test_startup.py::test_same_state_from_both_rails`` starts every node at 0 V and at vdd and checks that the watched nodes of both starts end at the DC operating point, at all five locked corners. ``bakgain crossings`` prints it at sf and fs, at 0 and 85 C, on the extracted op-amp (note Op-amp second cut, Crossings). ``benches/gain_mc.sp`` prints it in the stage over 40 mismatch samples at tt, ss_hot and ff_hot, within a few millivolts of its nominal (note "Residue stage", section Monte Carlo bench).
   * - R8
     - ss at 0 °C and 1.08 V is the worst case for the mid-rail switches and the input pair. A minimum-length switch at 0.54 V has negative overdrive there, and the input ceiling falls from 0.42 to 0.35 V. No CI corner ran it.
     - serious
     - ss_cold is a locked corner. Switch width and length are sizer variables, since a long lv device has a lower threshold in this kit.
     - ``signoff run`` checks every op-amp row and every residue-stage row at ss_cold, and each passes there, the stage's on the schematic. ``benches/residue.sp`` prints the input and feedback gates' on-resistance at each corner (2.65 and 1.76 kOhm at ss_cold). ``tests/test_startup.py`` runs at ss_cold too. The switch sizing in the sizer waits on ``brief:step:sizer``.
   * - R9
     - Clamping both outputs to vcm during sampling opens both loops. A 3σ offset times the first stage's gain saturates it, and the recovery of about 6 ns shows in no corner run. The settling budget also came to 40.2 ns, over the 40 ns of the phase.
     - moderate
     - The outputs are shorted together during sampling, and a full-scale step is 0.5 V (a 37 ns budget). A new binding row settling_mc holds the settling row over 40 mismatch samples.
     - The stage shorts its outputs in input sampling (``tests/test_mdac_netlist.py``). ``signoff run`` meets settling_mc on the stage's schematic in every one of 40 samples at tt, ss_hot and ff_hot, and the row waits on ``mdac:spec:settling_mc`` for the layout.
   * - R10
     - Two planted faults could change nothing. An area-minimising sizer may already put the output cascode at 0.13 µm. LVS's 1 % applies to the merged capacitor, so resizing one finger of an n-unit array by less than n % passes.
     - moderate
     - A unit test shows that each patch changes its target, and the cmim patch moves the merged capacitor by more than 1 %. A cascode already at minimum length is listed as a miss, and the design is not changed to catch it.
     - ``tests/test_faults.py::test_patch_changes_its_target`` shows that cascode_l_min and half_cc change only their target instances in the netlist. Since the second cut holds dc_gain at every locked corner, ``signoff run`` catches the cascode fault on dc_gain and the Miller fault on phase_margin. ``tests/test_faults.py::test_solver_patch_changes_its_target`` shows that the solver patch turns the worst-corner pick into the best, and ``tests/test_worst_corner.py`` catches it through its fault entry in ``signoff run``. ``tests/test_faults.py::test_cmim_patch_grows_c1_alone`` shows that the cmim patch grows the merged C1 by 2.48 % in the drawn layout and leaves C2 to C4 alone, and ``signoff run`` catches it in lvs. The guard-ring patch waits on ``brief:fault:guard_ring``.
   * - R11
     - The planned 180 µA second stage cannot give 60° into 2 pF at ff_cold and settle in 40 ns at ss_hot together. GBW at ss_hot is 1.6 times lower than at ff_cold, where the margin binds, and the best point of a two-pole sweep settles in 40.3 ns.
     - serious
     - About 120 µA a side in the second stage and 20 µA of bias. The settling budget is judged as a pair of corners with slewing plus linear settling, and indirect Miller compensation is the lever.
     - ``tests/test_requirements.py::test_settling_by_hand`` checks the solver's settling formula against a hand calculation at one point. ``signoff run`` checks phase_margin at ff_cold and ss_hot, and it passes at both. ``signoff run`` meets settling at ss_hot on the stage's schematic, and the row waits on ``mdac:spec:settling`` for the layout.
   * - R12
     - With no matching floor in the solver, an area-minimising sizer could pick Cu = 0.1 pF, where the gain sigma fails the 0.05 % row. The array budget was also smaller than the matched 4×4 array with its dummies.
     - moderate
     - A fourth solver minimum from matching, at least 140 µm² per capacitor, is the sizer's lower bound on Cu. The array budget is about 2500 µm².
     - ``tests/test_requirements.py::test_matching_by_hand`` checks the matching minimum against the hand value. The bound on Cu in the sizer waits on ``brief:step:sizer``. ``signoff run`` meets the stretch row gain_sigma on the schematic at tt, 3.40e-4 over 40 samples, against 4.2e-4 by hand from the kit's capacitor mismatch. The drawn 6 × 6 array's units span 68.3 by 77.3 µm (5284 µm²), twice the plan's 2500 µm², since its channels, spine and shields take the room that keeps the capacitors' ratio (note "Residue stage layout"). The stage's area row is met on the drawn box.
   * - R13
     - In the residue bench's three sequences the second residue equals the first, so C1 never moves in the second amplify and a stage that never reconnects C1 still passes.
     - serious
     - Two more sequences from a zero first residue, with the second code forced to +1 and to -1.
     - ``benches/residue.sp`` runs forced_plus and forced_minus, and they set the worst settling at every locked corner. ``tests/test_residue.py::test_forced_code_steps_a_full_reference`` reads the 0.5 V step of each from the waveform. Their rows wait on ``mdac:spec:settling`` and ``mdac:spec:recycled_error`` for the layout.
   * - R14
     - Only settling was limited. Input switches of 40 kΩ into 0.21 pF at ss_cold leave the sampled value 8.6 mV short after 40 ns, a 17 mV residue error, while the output settles cleanly. An area-minimising sizer drifts towards such switches.
     - serious
     - Binding rows residue_error and recycled_error against the ideal residue of the input, with the capacitors started from the opposite full scale. The sizer applies both rows.
     - ``signoff run`` meets residue_error and recycled_error on the schematic at every locked corner, and both wait on their ``mdac:spec`` rows for the layout. ``tests/test_residue.py`` shows that input gates of a tenth of the drawn widths fail residue_error at ss_cold (4.3 mV). ``tests/test_search.py::test_input_switches_tenth_miss_residue_error_at_ss_cold`` shows that the sizer finds the same candidate infeasible on residue_error at ss_cold (4.58 mV).
   * - R15
     - Nothing gated the DAC selects. A latched one-hot code leaves a select on into resample and input sampling, where C1's outer plate fights the op-amp or shorts the input to a reference.
     - moderate
     - The driver gates the selects, exactly one on during amplify and all off outside it.
     - ``benches/residue.sp`` drives the selects so. ``tests/test_residue.py`` shows that a select held through resample fails recycled_error in the forced_plus sequence. A hold of only 3.3 ns into resample fails no row, a listed miss of that test (note "Residue stage", Weaknesses).
   * - R16
     - With the outputs shorted during input sampling the differential loop is open, and the op-amp's offset times its first-stage gain drives the first stage to a rail. Fresh samples of the second cut missed 0.5 mV at 40 ns in the step bench at ss_hot (13 of 40, worst 2.09 mV) and at ff_hot.
     - serious
     - A first-stage reset rs, rsb across the first-stage outputs, closed during input sampling. settling_mc at tt, ss_hot and ff_hot. A deterministic three-sigma offset case.
     - The reset is in the op-amp's netlist and layout, and ``benches/step.sp`` drives it as the stage will. ``signoff run`` holds our own row offset_step_error, the step bench at plus and minus three sigma of offset, at every locked corner. ``tests/test_offset.py::test_reset_held_open_misses_the_row_at_ss_hot`` shows that a copy of the bench with the reset held open misses it. Our own row stage_offset_settling runs the residue bench's worst sequence at plus and minus three sigma in the stage with the extracted op-amp at every locked corner (``bakgain offset --stage``). settling_mc is met on the stage's schematic in every sample at tt, ss_hot and ff_hot and waits on ``mdac:spec:settling_mc`` for the layout.
   * - R17
     - At ff, 85 °C, 1.32 V with res wcs and cap bcs the phase margin was 60.09°, and 12 of 40 fresh samples fell below 60°.
     - moderate
     - Locked corner ff_hot_hv, and room for mismatch in the phase margin at every locked corner.
     - ``signoff run`` holds phase_margin at ff_hot_hv, and our own row phase_margin_mc runs the loop bench over 40 fixed-seed samples at ff_cold and ff_hot_hv and holds every sample to 60°. The Miller capacitor and the nulling resistor were resized for it (note "Op-amp first-stage reset").
   * - R18
     - A reset released before amplify lets the offset build up again through the non-overlap gap, and the port table said both "while the loop is open" and "before amplify".
     - serious
     - rs opens at the rising edge of pa, and its injection settles inside amplify.
     - ``benches/step.sp`` opens the reset on the rising edge of amplify, and the offset case includes its injection. A copy opened 10 ns early was run once (note "Op-amp first-stage reset"). ``benches/residue.sp`` drives the stage's rs the same way, and the stage's offset case includes its injection.
   * - R19
     - The offset case took three sigma of the input pair alone, while the NMOS folding sinks with the kit's larger NMOS mismatch can dominate.
     - serious
     - Three sigma of the whole gm-weighted input-referred offset of pair, sinks and loads, both signs, checked once against a 40-sample run.
     - ``bakgain offset`` (``bakgain/benches/offset.py``). ``tests/test_offset.py::test_sink_part_by_hand`` checks one group against a hand calculation, and ``tests/test_offset.py::test_estimate_against_40_samples`` the whole against 40 fixed-seed samples within 25 %. The offset case stands in ``signoff run`` as above. ``bakgain size`` runs the offset case at plus and minus three sigma of this estimate at every corner of every candidate it simulates, and ``tests/test_search.py::test_weakest_reset_gates_miss_an_offset_case`` shows that reset gates at the reader's least width and greatest length miss offset_step_error at ss_hot (5.09 mV).
   * - R20
     - With no early amplify end the DAC select opens while C1 still sits on the summing node, and its level-dependent channel charge moves the residue about 11 mV for D = ±1.
     - serious
     - An early amplify end pae, paeb opens C1's inner plate before pa turns the select off.
     - The stage opens C1's inner plate on pae before the select opens. Copies of ``benches/residue.sp`` run once at tt with pae as pa, and with the select tail removed as well, gave recycled_error of about 12 mV for D = ±1 only in the second (note "Residue stage", section Early amplify end).
   * - R21
     - With no stage laid out, the sizer's extraction margins would be zero, and 20 fF of wiring a summing node turns 0.50 mV of settling error into 0.62 mV.
     - serious
     - A stated default margin until the stage has been extracted, then the last extracted point, never below zero.
     - ``bakgain size`` puts 20 fF on each summing node of every candidate's stage benches and holds each op-amp row with the committed point's schematic-to-extracted worsening from ``designs/adc10/margins.toml``, which ``bakgain margins`` writes, never below zero (note "Sizer", section Margins). ``tests/test_constraints.py::test_improvement_by_extraction_is_a_zero_margin``, ``test_worsening_in_both_orders`` and ``test_written_margins_read_back`` hold it. The stage's own extraction exists (note "Residue stage layout"), and the sizer's taking its capacitances in place of the 20 fF is the sized point's issue.
   * - R22
     - settling_mc ran at tt and ss_hot, but fresh samples missed at ff_hot, and the reset gate is weakest at ss_cold.
     - moderate
     - settling_mc at tt, ss_hot and ff_hot, and ss_cold held by the offset case at every locked corner.
     - The locked row settling_mc names the three corners, and ``signoff run`` meets it on the stage's schematic in every sample there. It waits on ``mdac:spec:settling_mc`` for the layout. The op-amp's and the stage's offset cases run at ss_cold among the locked corners, and the reset gate was sized with runs there (note "Op-amp first-stage reset").
   * - R23
     - The crossings came last, after layout, so a crossing that breaks the sized point would throw away the point and its layout.
     - moderate
     - The stage's crossings run before sizing, and every sized point runs them before it is committed.
     - ``bakgain crossings`` runs the op-amp's benches and the stage's residue and noise benches, on the stage's schematic with the extracted op-amp, at eleven crossings, and every row holds (note "Residue stage", section Crossings). Their run on the stage's extraction and the sized points' runs wait on ``brief:study:crossings`` and ``brief:step:sizer``.
   * - R24
     - With no feasible trial, the sizer's best candidate by area is the most infeasible one, and optuna's best trial is undefined there.
     - moderate
     - The candidate with the least total violation, written as best_infeasible.toml with its misses.
     - ``bakgain size`` never asks optuna for a best trial. ``tests/test_search.py::test_current_limit_ends_infeasible`` runs a copy of the 10-bit specification with a 30 uA current limit, which ends with exit 1, no best.toml and best_infeasible.toml listing every row its whole run misses. The least-violation pick is held in both orders by ``test_least_violation_takes_the_smaller_total`` and the tests after it.
   * - R25
     - A candidate screened by its predicted figures, or refused by the reader or the tables, ran no row, so every row counted as met and optuna stored it as feasible.
     - serious
     - A screened candidate returns its predicted miss as that row's constraint, a refused one a violation of 1 on every row, and only a candidate run whole can be feasible.
     - ``tests/test_search.py::test_screened_and_refused_outcomes_are_infeasible``, ``test_screened_candidate_is_infeasible`` and ``test_refused_candidate_is_infeasible``. The 30 uA case above writes no best.toml.
   * - R26
     - The best was written before its whole run, the short residue form reads a little below the whole bench, the sizer never drew its best, and best_infeasible.toml would list only the rows of the corner where a candidate stopped.
     - serious
     - The best runs whole at every corner and its op-amp is drawn before anything is written, up to five candidates by area. The candidate of least violation also runs whole and lists that run's misses.
     - ``tests/test_search.py::test_best_that_misses_whole_passes_to_the_next_by_area``, ``test_best_that_does_not_draw_passes_to_the_next_by_area``, ``test_no_finalist_holds_writes_the_least_violation`` and ``test_row_a_failed_bench_left_unmeasured_is_listed_as_such``, and the 30 uA case, whose file lists cm_settling, phase_margin and supply_current from its whole run.
   * - R27
     - Margins taken as figure differences at one point do not carry to another, since settling error is exponential in the loop's speed, and an extraction whose LVS failed could set them.
     - serious
     - The stage's extracted capacitances go into every candidate's benches, figure differences stay only for the op-amp's rows, only an extraction whose LVS passed counts, and no margin falls between rounds.
     - In part. Every candidate carries 20 fF on each summing node as capacitance, and only the op-amp's rows take figure differences, from the committed point whose LVS passes in ``signoff run``. ``bakgain.benches.wiring.stage`` reads the wiring of the summing nodes, C1's and C3's plates and the outputs from an extracted stage, and ``constraints.with_wiring`` puts each on its net in the benches (``tests/test_wiring.py::test_stage_nets_read_back_on_their_own_halves``, ``tests/test_constraints.py::test_extracted_wiring_adds_one_capacitor_a_net``). ``tests/test_mdac_layout.py::test_extracted_wiring_reads_into_the_sizer`` reads the eight nets from the stage's own extraction and puts them into the benches' netlist. The sizer does not take them yet.
   * - R28
     - Nothing set the array's sub-unit count, so the layout could draw nothing common-centroid, and the area model priced 16 units of Cu where 36 sub-units of Cu/4 are drawn.
     - serious
     - Each capacitor is four sub-units of Cu/4 in the guess, the sizer and the committed point, the solver's minimums hold their sum, and the area model prices the 6 × 6 array.
     - The reader takes equal counts that a square common-centroid core holds and refuses the rest (``tests/test_sizing.py::test_residue_stage_equal_units_the_array_refuses``), the first guess and the sizer write four sub-units holding a quarter of Cu and of the matching area (``tests/test_guess.py::test_written_point_holds_the_guess``), and ``tests/test_area.py::test_stage_adds_its_parts_with_the_op_amp_factor`` prices 36 sub-units. ``bakgain area --drawn`` holds the stage's estimate against the box of cell ``mdac`` (``tests/test_area.py::test_drawn_stage_and_its_op_amp_are_held``). ``tests/test_mdac_layout.py::test_each_capacitor_is_centred_on_the_array`` finds each capacitor's units from the drawn nets and holds their centroid to the array's centre within a grid step, for the committed point and for 16 sub-units a capacitor.
   * - R29
     - The first sized point would have been committed on a sign-off that judges none of the stage's rows.
     - moderate
     - The sizer's first run goes through sign-off in a copy, and the committed point changes only after the stage's layout, extraction and crossings.
     - ``bakgain size`` writes only under ``build/sizer/``. The 10-bit run went through ``signoff run`` in a copy (note "Sizer"), and ``designs/adc10/sizing.toml`` stays the hand point with its sub-units. The sized point's own layout, extraction and crossings wait on ``brief:proof:point_adc10``.
