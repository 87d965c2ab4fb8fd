# Bakgain

Bakgain turns a cyclic converter's specification into the smallest op-amp and capacitor set for its 1.5-bit residue stage (RSD, MDAC) on IHP SG13G2 at 1.2 V. It proves each answer by taking the sized stage through layout and sign-off. A sized point is one TOML file under `designs/`, and every netlist and layout is generated from it.

This release holds the requirement solver and the op-amp's first cut. The solver turns a converter specification into the minimums that the stage must reach. The op-amp has a hand-sized point, its netlist, its layout, the loop and CMFB benches, and sign-off in CI. The residue stage, the tables and the sizer are not built yet, and each stands as a row of `signoff/pending`.

## Use

Two commands do all set-up on a fresh machine. Both make the Python environments they need inside the work tree.

| Command | What it does |
|---|---|
| `make` | writes the minimums of every specification, builds every view from `designs/adc10/sizing.toml` and runs `signoff run signoff/mdac.toml` |
| `make test` | builds the views and passes the tests (pytest) |

The solver runs on its own too. After `make test`, `.venv/bin/bakgain requirements specs/adc10.toml` prints the minimums of one specification and writes them to `build/requirements/adc10.toml`. It refuses a specification it can't read or meet, and then writes nothing.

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
| `.venv` | pytest, numpy, klayout 0.30.8 | tests and the `bakgain` command |

## Files

| Path | Holds |
|---|---|
| `specs/` | converter specifications of 8, 10 and 12 bits |
| `bakgain/requirements.py` | the requirement solver, run as `bakgain requirements` |
| `designs/adc10/sizing.toml` | the sized point of the op-amp |
| `bakgain/sizing.py` | the reader of a sized point |
| `bakgain/circuits/ota.py` | netlist generator, writes `build/cells/ota.spice` |
| `bakgain/layout/` | layout generator, writes `build/gds/ota.gds` |
| `bakgain/spice.py` | runs a deck at a locked corner, for the tests |
| `benches/` | the loop and cmfb benches that `signoff` runs |
| `signoff/mdac.toml` | the sign-off configuration, including the locked `signoff/mdac.limits.toml` |
| `signoff/pending` | every row not met and every part of the plan not built |
| `tests/` | tests, with our own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes |

## CI time

We ran `.ci/run` on a clean clone at commit c2c56f8 with an empty HOME, held to two cores of this machine (`taskset -c 0,1`). The whole run took 109 s, set-up of both environments included. Sign-off printed these times for its checks.

| Check | Time (s) |
|---|---|
| lock | 0 |
| drc | 10 |
| lvs | 1 |
| pex | 1 |
| spec (loop and cmfb benches, five corners, extracted) | 21 |
| faults (three planted faults, each rebuilt and run again) | 14 |

The tests took 34 s of the run. One transient on the extracted op-amp (the cmfb bench, 500 ns at ss_hot, run once through `bakgain.spice.run` on one core at commit c6e09f2) took 12.3 s, against 2.7 s on the schematic. The extracted netlist holds each finger as its own transistor, which makes the difference. The op-amp so uses a small part of the plan's 60 minutes. The residue-stage transients and the 40 mismatch samples will set the real budget.
