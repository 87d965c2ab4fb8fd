# Sizer

`bakgain size SPEC --trials N --seed S` looks for the residue stage of least estimated area that meets every row at every locked corner (`bakgain/sizing/search.py`). It runs optuna's TPE sampler with a fixed seed for a count of trials, never a time limit, and starts from the first guess (note "First guess, predicted figures and area model"). `--sampler random` runs optuna's random sampler on the same problem. It writes into `build/sizer/NAME/` and never into `designs/`.

## Normal operation

- The first guess runs as the first trial. Each worker then takes the next trial from the sampler as soon as its last one ends.
- A trial's values set the knobs from which the first guess's own drawing code draws the point, so a candidate and the guess are drawn by the same rules. The point is written into the trial's folder and read back by the sized-point reader.
- The candidate's figures are predicted at every locked corner (`bakgain predict`'s model). A candidate predicted past its dc_gain, phase_margin or noise row by more than the plan's agreement bound (3 dB, 8 deg, 25 %) at some corner is screened and not simulated.
- Otherwise its netlists are generated into its folder and its short benches run on the schematic, one ngspice thread, corner by corner in a fixed order. A candidate stops at the first bench whose rows miss, and the rows it did not run count as met.
- The objective is the area model's estimate of the whole stage, op-amp, array, load capacitors and switches (`bakgain area`). Each row is a constraint of its own, its signed miss over its limit, below zero when met, never folded into the area.
- The best feasible candidate then runs whole and its op-amp is drawn before anything is written (section Output).

## Variables

Every range and its reason stand in `VARIABLES` of `bakgain/sizing/search.py`. The bias devices follow their mirror families by the first guess's ratios, and the cascode bias diodes and the sense resistor's width keep the hand point's sizes.

| Variable | Range | Reason |
|---|---|---|
| input_gm_id | 10 to 20 in steps of 0.5 | from strong inversion up to near the PMOS table's peak at 0.3 um and ss_hot |
| input_length | 0.13, 0.2, 0.3, 0.5 | short, for the pair's gate capacitance on the summing node |
| tail_ua | 15 to 80 in steps of 5 | whole pairs of 2.5 uA PMOS units around the 10-bit guess's 30 uA |
| cascode_share | 1 to 2 | each cascode branch over half the tail, at least one so that the first stage slews at the tail current over Cc, in whole PMOS units |
| cmfb_share | 0.15 to 0.4 in steps of 0.05 | the CMFB sink's share of the folding current, about the hand point's quarter |
| nmos_mirror_gm_id | 7 to 13 in steps of 0.5 | the NMOS family sharing the ibias gate, about the hand point's 10 /V |
| nmos_mirror_length | 0.5, 1, 2 | long, for the sinks' output resistance and matching |
| pmos_mirror_gm_id | 7 to 13 in steps of 0.5 | the PMOS family sharing the bias_p gate, about the hand point's 10.5 /V |
| pmos_mirror_length | 0.5, 1, 2 | long, for the sources' output resistance and matching |
| ncascode_gm_id | 10 to 15 in steps of 0.5 | about the 12.5 /V that the hand bias diodes were set for |
| ncascode_length | 0.5, 1, 2 | the first stage's output resistance |
| pcascode_gm_id | 11 to 16 in steps of 0.5 | about the 13.5 /V that the hand bias diodes were set for |
| pcascode_length | 0.5, 1, 2 | the first stage's output resistance |
| second_ua | 50 to 160 in steps of 5 | whole 5 uA NMOS units a side, up to about what the supply row leaves |
| driver_gm_id | 8 to 14 in steps of 0.5 | about the hand point's 11.5 /V |
| driver_length | 0.13, 0.2, 0.3, 0.5 | short, for the first stage's node |
| miller_pf | 0.2 to 1.5 on a log scale | cap_cmim from 0.2 pF, where the first stage's node rivals it |
| nulling_kohm | 0.5 to 5 on a log scale | from about 1/gm2 to the first cut's zero near the output pole |
| sense_resistor_um | 15 to 60 in steps of 1 | rhigh 0.5 um wide, about the hand point's 37 um |
| sense_capacitor_um | 3 to 12 in steps of 0.5 | cap_cmim side, about the hand point's 8 um |
| unit_scale | 1 to 2 in steps of 0.05 | Cu from the solver's larger minimum upwards |
| load_ff | 2.2 to 400 on a log scale | each of the two load capacitors, from just above the kit's smallest cap_cmim of 2.13 fF |
| input_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| feedback_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| dac_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| summing_reset_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| summing_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| short_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| resample_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| reset_gate_width_um | 0.3 to 12 on a log scale | the NMOS half's width, the PMOS half at its ratio |
| input_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| feedback_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| dac_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| summing_reset_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| summing_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| short_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| resample_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |
| reset_gate_length | 0.13, 0.2, 0.3, 0.5 | the kit's threshold falls with length, which a mid-rail gate needs at ss_cold, while the gate's capacitance grows |

A candidate that the reader or the gm/ID tables refuse, for example a device read off its table's VDS range, is infeasible, with the reason in `trials.csv`.

## Constraints

Every row of the lock and every own row that the short benches measure is a constraint. The rows over mismatch samples (settling_mc, phase_margin_mc, gain_sigma) are not run. The offset cases at plus and minus three sigma stand in for mismatch, and the phase margin keeps three times its sigma. wiring_match needs the extraction and is not run.

| Row | Bench and short form | Limit |
|---|---|---|
| dc_gain, phase_margin, supply_current | loop | min 70 dB, min 60 deg, max 350 uA |
| cm_settling | cmfb | max 5 mV |
| step_error | step, with the reset | max 0.35 mV |
| offset_step_error | step at plus and minus three sigma of `bakgain offset`'s estimate at that corner | max 0.35 mV |
| saturation_margin | the saturation check | min 0 mV |
| settling, residue_error, recycled_error | residue, the zero and forced_minus sequences only | max 0.5, 0.98, 1.95 mV |
| noise | noise | max 0.4 mV |
| stage_offset_settling | residue, forced_minus only, at plus and minus three sigma | max 0.5 mV |
| area | the area model | max 40000 um2 |

- The zero and forced_minus sequences gave the worst settling, residue and recycled errors at the crossings (note "Residue stage", section Crossings), and forced_minus the worst offset case at every corner of the sign-off runs.
- A specification may set its own current limit as `supply_current` in its `[budget]`, which tightens the locked row where it is lower and never loosens it.
- Corners run in the order ss_hot, ff_hot_hv, ff_cold, ss_cold, ff_hot, tt. ss_hot binds settling and the offset cases, ff_hot_hv and ff_cold the phase margin and the supply, ss_cold the switches.

### Margins

Until the stage is laid out, every candidate's stage benches carry 20 fF from each summing node to ground, in the sizer's copy of the netlist only. Each op-amp row keeps the committed point's schematic-to-extracted difference at each corner, and the phase margin adds three times the sigma of its 40-sample row. A difference where extraction improves a figure counts as zero, so extraction never loosens a row (review R21, R27).

`bakgain margins designs/adc10/sizing.toml --output designs/adc10/margins.toml` writes the figures these come from. It runs the op-amp's short benches on the committed point's schematic and on the extracted op-amp that signoff wrote, at each locked corner, and the loop bench over seeds 1 to 40 at ff_cold and ff_hot_hv on the extracted op-amp. The file is committed with its generator. Each run of `bakgain size` writes the margins it used to `build/sizer/NAME/margins.toml`.

The margins that `designs/adc10/margins.toml` of d3f66e5 gives, the phase margin's with its three sigma of 0.239 deg:

| Corner | dc_gain (dB) | phase_margin (deg) | supply (uA) | cm_settling (mV) | step_error (mV) | offset_step_error (mV) | saturation (mV) | stage_offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 2.63 | 0.0001 | 0.366 | 0.0149 | 0.0157 | 0 | 0.0086 |
| ff_hot_hv | 0 | 2.99 | 0.0004 | 3 | 0.0032 | 0.0033 | 0 | 0.0029 |
| ff_cold | 0 | 3.17 | 0.0003 | 0.458 | 0.0019 | 0.002 | 0 | 0.0024 |
| ss_cold | 0 | 2.7 | 0.0001 | 0 | 0.009 | 0.0095 | 0 | 0.0076 |
| ff_hot | 0 | 2.53 | 0.0006 | 1.47 | 0.0107 | 0.0115 | 0 | 0.0081 |
| tt | 0 | 2.89 | 0.0001 | 1.3 | 0.0055 | 0.0058 | 0 | 0.0054 |

Once the stage is extracted, its benches will carry the stage's own wiring in place of the 20 fF (review R27). `bakgain.benches.wiring.stage` reads the extraction that signoff writes, `build/signoff/mdac/netlists/mdac.spice`, and gives each net below its wiring to every other net, in farads. `prepare` takes that map in place of the one number and adds each value as one capacitor from its net to vss inside `mdac`, again in the sizer's copy only. The sizer does not read an extraction yet, since the stage has none.

| Nets | Node |
|---|---|
| summing_p, summing_n | the summing nodes, the op-amp's inputs |
| inner_p, inner_n | C1's and C3's inner plates |
| outer_p, outer_n | C1's and C3's outer plates |
| voutp, voutn | the stage's outputs |

The reader refuses a missing file, a netlist without `mdac`, a garbled wiring capacitor and any of the eight nets without wiring. `prepare` refuses a net that `mdac` does not hold and a value that is not a positive capacitance.

## Output

- One line a trial as it ends, with its area, its state and the worst row's signed miss over its limit. `trials.csv` holds every trial's variables, state (refused, screened, stopped with its corner, or whole), each row's violation and each figure it ran.
- The feasible candidates by area, up to five, each run whole at every corner, with the whole residue bench and the stage offset case on its worst sequence, and the first that meets every row draws its op-amp with the layout generator. The first that holds is written to `best.toml`, whose first lines name the command, seed, trials and margins. A miss or a failed drawing goes into the `final` column of `trials.csv`, and the next candidate follows.
- With no feasible candidate, or none that holds whole, the command says so and exits 1. It runs the candidate of least total violation, each miss over its limit added up, whole, and writes it as `best_infeasible.toml` with every row that run misses (review R24, R26). The sizer never asks optuna for a best trial.

## Benchmark

The committed point, run through `judge` at all six corners with every short bench and nothing stopping it (a script outside the project, not kept, at 014c0d8), took 761 s of CPU on one core, 1518 s of wall time with the core shared. It met every row with its margins, the nearest phase_margin at 0.76 deg above the row at ff_hot_hv. A whole candidate thus costs about four times the plan's 3 minutes. The residue bench's two sequences, the stage offset case's two runs and the step bench's three runs take most of it.

## The 10-bit run

`bakgain size specs/adc10.toml --trials 200 --seed 1 --workers 6`, held to six of the machine's eight cores (`taskset -c 0-5`), at 200b11b.

| Figure | Value |
|---|---|
| trials | 200 |
| feasible candidates | none |
| refused by the reader or the tables | 5 |
| screened by the predicted figures | 90 |
| stopped early | 105, every one at ss_hot but the first guess, at ff_hot_hv |
| run whole | 0 |
| wall time of the trials | 673 s, then 5 min for the least-violation candidate's whole run |
| seconds a trial | 14.7 on average, 79.3 at most |
| least violation | trial 109, 18704 um2, stopped at ss_hot on dc_gain (0.07 dB short) |

- No candidate met every row, so the command wrote `best_infeasible.toml` and exited 1. Trial 109's whole run missed settling, residue_error, recycled_error, step_error and both offset cases by tens of times their limits at some corners, cm_settling by 0.89 of its limit and dc_gain by 0.001.
- The first guess stopped at ff_hot_hv on supply_current (377.3 uA against 350). Its whole run misses cm_settling, phase_margin and supply_current with their margins.
- The committed hand point, 13339 um2 by the area model, meets every row with the margins (section Benchmark), so the search found nothing as good as the hand point.
- Two earlier runs at the same seed, one before the cascode branch became a share of half the tail and one before the sampler modelled the variables jointly, also found no feasible candidate in 200 trials.
- `signoff run` in a copy of the work tree at 8f27134 with `best_infeasible.toml` as `designs/adc10/sizing.toml`, held to two cores beside the CI run, ended SIGNOFF FAIL. spec passed 7 of 22 items. dc_gain missed at ss_hot (69.94 dB), cm_settling at two corners (8.17 mV at ss_cold), and step_error, offset_step_error (63.4 mV at ss_hot), stage_offset_settling and every stage row on the schematic at every corner, settling as far as 36.8 mV at ff_hot. The two sized-point faults could not apply their patches to this point's file and stood as errors, since their patches are written against the committed point.

## Tests

`tests/test_search.py` and `tests/test_constraints.py` hold the cases of the design review (R3, R14, R16, R21, R24 to R26, listed in our design review table), the seed, the round trip of the first guess through the variables, the rows, margins, screen and wiring, and two runs of `bakgain size`, a copy of the 10-bit specification with a 30 uA current limit and three trials of the 10-bit one. The two files took 933 s on two cores.

## Weaknesses

- The search found no feasible candidate in 200 trials where the hand point is one. Rows not run count as met, so a candidate that stops at ss_hot with a small miss looks better to the sampler, and to the least-violation pick, than one that ran further. Trial 109 was picked so and missed by far at its whole run.
- A whole candidate takes 761 s of one core against the plan's 3 minutes.
- The variables' ranges fit the 10-bit specification. The 8- and 12-bit first guesses lie outside several of them, and optuna runs such a queued value with only a warning.
- The predicted operating point refuses some candidates before any simulation, for example a PMOS cascode read at 97.9 mV, below the tables' 100 mV.
- The sense capacitor of a tenth misses cm_settling only through the 3.0 mV extraction margin at ff_hot_hv. In the sizer's own corner order that candidate stops first at ss_hot on offset_step_error.
- The stage's extracted wiring goes to vss from each net. A capacitor between the halves so counts once where the differential signal sees it twice, and one from an output back to a summing node loads both nets instead of feeding back.

