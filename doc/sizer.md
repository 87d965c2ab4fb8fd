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

VARIABLES_TABLE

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

MARGINS_TABLE

## Output

- One line a trial as it ends, with its area, its state and the worst row's signed miss over its limit. `trials.csv` holds every trial's variables, state (refused, screened, stopped with its corner, or whole), each row's violation and each figure it ran.
- The feasible candidates by area, up to five, each run whole at every corner, with the whole residue bench and the stage offset case on its worst sequence, and the first that meets every row draws its op-amp with the layout generator. The first that holds is written to `best.toml`, whose first lines name the command, seed, trials and margins. A miss or a failed drawing goes into the `final` column of `trials.csv`, and the next candidate follows.
- With no feasible candidate, or none that holds whole, the command says so and exits 1. It runs the candidate of least total violation, each miss over its limit added up, whole, and writes it as `best_infeasible.toml` with every row that run misses (review R24, R26). The sizer never asks optuna for a best trial.

RESULTS
