# Bakgain

Bakgain turns a cyclic converter's specification into the smallest op-amp and capacitor set for its 1.5-bit residue stage (RSD, MDAC) on IHP SG13G2 at 1.2 V. It proves each answer by taking the sized stage through layout and sign-off. A sized point is one TOML file under `designs/`, and every netlist and layout is generated from it.

This release holds the requirement solver, the gm/ID tables, the op-amp with its first-stage reset and the residue stage's schematic. The solver turns a converter specification into the minimums that the stage must reach. The tables hold the kit's core devices at every locked corner for the first guess and the sizer. The op-amp has a hand-sized point, its netlist, its layout, the loop, CMFB and charge-transfer step benches, its input-referred offset and three-sigma offset case, phase margin over 40 mismatch samples, a saturation check, a wiring-balance check, and sign-off in CI. The residue stage has a hand-sized point, its netlist, its layout with a common-centroid capacitor array, the residue, noise and Monte Carlo benches, its offset case, a ten-cycle conversion case and a crossings study, and signoff holds its rows to its extracted netlist. The sizer has a first guess from a specification, predicted figures from the gm/ID tables, an area model and an optuna search over the stage's schematic, whose first 10-bit run found no feasible candidate (note "Sizer").

## Use

Two commands do all set-up on a fresh machine. Both make the Python environments they need inside the work tree.

| Command | What it does |
|---|---|
| `make` | writes the minimums and the first guess of every specification, builds the gm/ID tables, the op-amp's and the stage's netlists and layouts from `designs/adc10/sizing.toml`, and runs `signoff run signoff/mdac.toml` |
| `make test` | builds the views and the tables and passes the tests (pytest) |

The solver runs on its own too. After `make test`, `.venv/bin/bakgain requirements specs/adc10.toml` prints the minimums of one specification and writes them to `build/requirements/adc10.toml`. It refuses a specification it can't read or meet, and then writes nothing.

Every `bakgain` command reads the tables, benches and cells of the project it belongs to, wherever it is run from. It writes where its `--output` says, or else under the project's `build/`, and never into the folder it is run from. A path typed on the command line, such as a specification, a sizing file or `--output`, is taken from that folder. Each command refuses a sized point where it wants a specification, and the other way round, and says which kind of file it was given. `.venv/bin/bakgain --version` prints the package's version.

`make tables` on its own sweeps sg13_lv_nmos and sg13_lv_pmos at every locked corner into `build/gmid/`, and draws `build/gmid/sg13_lv_nmos.png` and `build/gmid/sg13_lv_pmos.png` (gm/ID against ID/W, gm/gds and fT against gm/ID, each L at tt). `.venv/bin/bakgain lookup sg13_lv_nmos --gm-id 12 --length 0.5u --vds 0.6` then prints one point of a table. Lengths and voltages take SPICE suffixes, so 0.5u, 500n and 0.5e-6 are the same length, and `bakgain lookup --help` lists the devices and the locked corners. The note "gm/ID tables" describes them.

`.venv/bin/bakgain saturation` prints |Vds| − Vdsat of every saturated op-amp transistor at each locked corner and exits 1 when one is below zero. After `make`, `.venv/bin/bakgain crossings` runs the op-amp's benches on the extracted op-amp that signoff wrote, and the stage's residue and noise benches on the stage's schematic with that op-amp inside, at the eleven crossings of the ranges that no locked corner holds. The run took 243 s on six cores with three crossings side by side and is not part of CI (note "Residue stage", section Crossings).

`.venv/bin/bakgain offset designs/adc10/sizing.toml` prints the op-amp's input-referred offset sigma at each locked corner with each device group's part. With `--case` it also runs the step bench at plus and minus three sigma of offset, and with `--samples 40` it compares the estimate with 40 mismatch samples at tt. It runs in `build/offset/designs/adc10/sizing/`, a folder named after the sizing file's path in the project, so that a first guess and the committed point never share one. After `make`, `.venv/bin/bakgain bodies build/signoff/mdac/netlists/ota.spice --output build/bodies` runs the loop and cmfb benches at ff_cold and ss_hot with each resistor body's capacitance put back on its resistor's terminals, since signoff's extraction leaves it on a floating node (note "Op-amp first-stage reset").

`.venv/bin/bakgain offset designs/adc10/sizing.toml --stage` runs the residue bench's worst sequence at plus and minus three sigma of the op-amp's offset, inside the stage, at each locked corner (note "Residue stage"). It runs in `build/stage_offset/` under the same name.

`.venv/bin/bakgain netlist SIZING --output DIR` writes the op-amp's and the stage's netlists and their conditions of any sized point into DIR, the same four files that `make netlist SIZING=...` writes into `build/cells/`. It exits 2 and writes nothing when the sizing file or a generator fails.

`.venv/bin/bakgain guess specs/adc10.toml` writes a first guess of the sized point to `build/sizer/adc10/first_guess.toml`, which the generators and `make views SIZING=...` read. `.venv/bin/bakgain predict SIZING` prints a sized point's figures at every locked corner by the two-stage hand model, and each locked row that holds one of them, met or missed at its worst corner. The guess prints the same figures for the point it draws. A missed row still exits 0, and exits 1 with `--strict`. With `--agreement` predict holds the figures against the loop and noise benches at tt, run in `--output` or under `build/predict/`. `.venv/bin/bakgain area SIZING` prints the op-amp's and the stage's estimated area with their parts. With `--drawn GDS` it holds the op-amp's estimate against the box of cell `ota`, and where GDS holds the stage's cell `mdac`, as `build/gds/mdac.gds` does, the stage's estimate against the box of `mdac` as well. It exits 1 when an estimate lies outside the plan's bound (note "First guess, predicted figures and area model").

After `make`, `.venv/bin/bakgain size specs/adc10.toml --trials 200 --seed 1` searches for the stage of least estimated area that meets every row at every locked corner, with optuna's TPE sampler (`--sampler random` for random search) on the stage's schematic. It writes every trial to `build/sizer/adc10/trials.csv` and the best point to `build/sizer/adc10/best.toml`, or, when no candidate meets every row, the one of least violation to `best_infeasible.toml` and exits 1. It never writes into `designs/`. Its margins come from `designs/adc10/margins.toml`, which `.venv/bin/bakgain margins designs/adc10/sizing.toml --output designs/adc10/margins.toml` writes after `make` (note "Sizer").

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` runs both commands and prints that list.

## Tools

The project needs these on the machine.

| Tool | Use |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction and the specification rows over the locked corners |
| ngspice 45 | benches and tests |
| KLayout 0.30.8 | layout generation with the kit's SG13_dev PCells |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, PCells, DRC deck |
| Python 3.11 | the two environments below |

| Environment | Packages | Use |
|---|---|---|
| `.venv-hdl21` | hdl21 7.0.0, ihp-hdl21 7.0.0 | netlist generator |
| `.venv` | pytest, numpy, klayout 0.30.8, matplotlib, optuna 5.1.0 | tests, the tables, the sizer and the `bakgain` command |

## Files

| Path | Holds |
|---|---|
| `specs/` | converter specifications of 8, 10 and 12 bits |
| `bakgain/requirements.py` | the requirement solver, run as `bakgain requirements` |
| `bakgain/gmid/` | the gm/ID sweeps, run as `bakgain tables`, the table reader and the figures |
| `designs/adc10/sizing.toml` | the sized point of the op-amp and the residue stage |
| `bakgain/sizing/` | the reader of a sized point (`__init__.py`), the first guess (`guess.py`), the predicted figures (`predict.py`), the area model (`area.py`), the sizer (`search.py`), its rows and short benches (`constraints.py`) and its margins (`margins.py`) |
| `designs/adc10/margins.toml` | the committed point's op-amp figures on the schematic and extracted, written by `bakgain margins`, from which the sizer takes its margins |
| `bakgain/circuits/ota.py` | the op-amp's netlist generator, writes `build/cells/ota.spice` |
| `bakgain/circuits/mdac.py` | the residue stage's netlist generator, writes `build/cells/mdac.spice` |
| `bakgain/layout/` | layout generators, write `build/gds/ota.gds` and `build/gds/mdac.gds` |
| `bakgain/spice.py` | runs a deck at a locked corner, for the tables and the tests |
| `bakgain/netlist.py` | the SPICE netlist reader of the layout generator and the benches |
| `bakgain/benches/saturation.py` | the saturation check, run by `signoff` as the saturation bench and as `bakgain saturation` |
| `bakgain/benches/wiring.py` | the wiring balance of the extracted op-amp's differential nets, run as `bakgain wiring` and by `signoff` |
| `bakgain/benches/crossings.py` | the crossings run outside CI, as `bakgain crossings` |
| `bakgain/benches/offset.py` | the op-amp's offset estimate and its offset case, run as `bakgain offset` and by `signoff` as the offset bench |
| `bakgain/benches/bodies.py` | the resistor-body stand-in for signoff's extraction, run as `bakgain bodies` |
| `bakgain/benches/stage.py` | the stage's offset case, run as `bakgain offset --stage` and by `signoff` as the stage_offset bench |
| `benches/` | the loop, cmfb, step, residue, noise and gain_mc benches that `signoff` runs, and the offset bench of the 40-sample check |
| `signoff/mdac.toml` | the sign-off configuration, including the locked `signoff/mdac.limits.toml` |
| `signoff/pending` | every row not met and every part of the plan not built |
| `tests/` | tests, with our own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes |

## Table build time

`make tables` at commit dc7a927, with the environment already made, swept the 60 runs (two devices, five corners, six lengths) in 1.6 s and 1.7 s on all eight cores of this machine, 4.6 s and 6.4 s for the whole command with the tables and figures written. Held to two cores (`taskset -c 0,1`) the sweeps took 4.9 s and 5.7 s, and the whole command 8.0 s and 9.0 s.

## CI time

We ran `.ci/run` on a clean clone at commit 233a0bc with an empty HOME, held to two cores of this machine (`taskset -c 0,1`), beside runs of our own on the other six. The whole run took 3076 s, set-up of both environments and the tables included, and ended green with SIGNOFF PASS. Sign-off printed these times for its checks.

| Check | Time (s) |
|---|---|
| lock | 0 |
| drc | 16 |
| lvs | 2 |
| pex | 2 |
| spec (the op-amp's loop, cmfb, step, offset, saturation and wiring benches at six corners on its extracted netlist, its loop bench over 40 mismatch samples at two, and the stage's residue, noise and stage_offset benches at six corners and gain_mc over 40 samples at three, all on the stage's extracted netlist) | 1974 |
| faults (four planted faults, each rebuilt and run again) | 74 |

The tests took 910 s of the run.

The run time of each of the stage's benches in that run, summed over its runs and taken from each run folder's file times:

| Bench | Runs | Sum (s) | Each (s) |
|---|---|---|---|
| gain_mc | 120 | 2024 | 12.6 to 26.1, median 16.3 |
| residue | 6 | 448 | 67.4 to 80.6 |
| stage_offset | 6 | 757 | 117.3 to 134.9 |
| noise | 6 | 26 | 4.0 to 5.2 |

- The stage's extraction has each finger and each sub-unit as its own device, so its transients run longer than on its schematic. On the schematic, gain_mc's median sample took 3.9 s in the two-core run at b981205, 4.2 times less, and the residue bench 20 to 25 s a corner at c2f346c (note "Residue stage"), about 3.4 times less.
- The whole run keeps 9 minutes of the plan's 60 on two cores. The Monte Carlo of the stage is the largest part.
