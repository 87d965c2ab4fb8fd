# First guess, predicted figures and area model

The sizer starts from three parts of `bakgain/sizing/`: a hand-style first guess from a specification, the two-stage hand model that predicts a sized point's figures, and an area estimate held against drawn layouts. The optuna search that uses them is not built yet.

## First guess

`bakgain guess SPEC` turns a converter specification into a hand-style sized point, the sizer's starting point. It takes the solver's minimums (`bakgain/requirements.py`) and reads the gm/ID tables at ss_hot for the op-amp and at ss_cold for the switches. `make guess` writes `build/sizer/NAME/first_guess.toml` for every specification under `specs/`, and the generators and `make views SIZING=...` read it as they read a committed point. Its first comment lines give its sizes, its figures and its targets. `bakgain/sizing/guess.py` holds every rule below as a named constant.

The guess has no figures of its own. Every figure it prints or judges a rule by is `bakgain predict`'s on the drawn point, so the two commands print the same figures for one point (section Predicted figures).

We follow the first cut's method (note "Op-amp first cut"). Each group gets a gm/ID, an L and a current, and the table's ID/W at that point gives its width. Widths go into fingers of at most 5 um on a 0.01 um grid, and the input pair takes an even count for its ABBA row.

| Part | Rule |
|---|---|
| NMOS sinks, PMOS sources | mirror families in units of 5 uA (NMOS, L = 2 um, gm/ID 10) and 2.5 uA (PMOS, L = 1 um, gm/ID 10.5), so every ratio is a whole number of fingers |
| input pair | the specification's gm/ID at L = 0.3 um, current from gm1 = 2 pi GBW Cc with GBW the solver's minimum, raised while the predicted time constant is too slow (below) |
| Cc | the larger of three times the first stage's own node (driver gate, cascode drains) and the noise minimum below |
| cascodes | the second cut's gm/ID (12.5 and 13.5) at L = 1 um, each branch 1.15 times half the tail |
| second stage | gm2/CL at 2.2 times the loop bench's crossover, beta times GBW, with CL the bench's 2.5 pF or the stage's load, whichever is larger, plus the output's own capacitance |
| nulling resistor | 1/gm2 plus what puts a left-half-plane zero at ten times the crossover |
| Cu | the larger of the solver's kT/C and matching minimums and what keeps the specification's feedback factor against the input pair's gate and 20 fF of wiring, drawn as four sub-units, each holding a quarter of that capacitance and of the matching area (note "Residue stage") |
| load across the outputs | brings each output's load in amplify up to the hand point's 0.73 pF (note "Residue stage") |
| CMFB | the hand point's sizes, scaled in half steps by the current its sink steers, a quarter of the folding current |
| bias diodes, sense network | the hand point's, since their currents do not follow the specification |

- The amplify-phase noise of a Miller op-amp in a loop of feedback factor beta is gamma n kT / (2 beta Cc) at the stage input, with n one plus the sinks' and sources' gm over gm1. We take gamma as one and give this part 0.7 of what the row leaves after the sampled kT/C part, since the formula leaves out the second stage and the switches.

### Rules on the predicted figures

The guess draws the point, reads it back as a sized point and predicts it at ss_hot. Two rules read that prediction.

- The predicted stage time constant must be within the solver's. When it is slower, the first stage's gm is raised by the ratio and the point drawn again, for at most eight passes. The solver's GBW holds at its feedback factor of 0.41, where the stage's own is higher, so the time constant is the figure held.
- The predicted DC gain must reach the solver's minimum plus 6 dB. A gain short of it lengthens the NMOS cascode to 2 um, then the driver to 0.5 um, then the PMOS cascode and the PMOS sources to 2 um, each kept only while every width stays within the reader's 1000 um and the gain rises.

The guess then predicts the drawn point at every locked corner and prints it as `bakgain predict` does, with the locked rows.

### Switches

A gate's conductance is the table's saturation gm at the same gate voltage, the square-law channel conductance at zero VDS, read at the table's lowest VDS. Each gate is sized at ss_cold over the levels it passes, vdd/2 ± Vref/2 for the signal gates and vcmi for the gates on the summing side, with the PMOS half twice (signal) or half (vcmi) the NMOS width as on the hand point. Of the lengths allowed, the one of least gate area wins.

| Gate | Limit on its resistance |
|---|---|
| input, resample | three quarters of the sampling network, whose time constant settles a full-scale step to a tenth of the residue_error row within the phase |
| summing_reset | the other quarter |
| short | the same time constant on the capacitance across the outputs |
| feedback, dac, summing | R Cu at most a tenth of the solver's closed-loop time constant |
| reset (op-amp) | gm1 R at most one half, so that an offset does not build up across the first stage |

The tables have no body effect, which costs a short mid-rail NMOS most. The hand point's 1 / 2 um gate measured 54 kOhm at 0.13 um and 11.8 kOhm at 0.3 um (note "Residue stage"), so the gates that pass mid-rail levels start at 0.3 um.

### Results

`bakgain guess specs/NAME.toml` at d3f66e5 printed these figures. The time constant, GBW in the stage, DC gain, gm and supply are predicted at ss_hot, and the currents are those drawn in whole units.

| Figure | adc8 | adc10 | adc12 |
|---|---|---|---|
| each capacitor, four sub-units | 111.1 fF (feedback factor binds) | 214.1 fF (matching) | 3374 fF (matching) |
| stage feedback factor, with 20 fF of wiring | 0.410 | 0.432 | 0.468 |
| solver's time constant | 7.007 ns | 5.638 ns | 4.716 ns |
| stage time constant | 6.389 ns | 5.402 ns | 4.695 ns |
| GBW in the stage | 57.27 MHz | 65.78 MHz | 71.89 MHz |
| DC gain target | 55.89 dB | 67.93 dB | 79.97 dB |
| DC gain | 73.18 dB | 74.17 dB | **77.51 dB** |
| Cc | 0.385 pF | 0.505 pF | 3.799 pF (noise binds) |
| nulling resistor | 2.50 kOhm | 1.74 kOhm | 0.91 kOhm |
| tail | 20 uA | 30 uA | 245 uA |
| each cascode branch | 12.5 uA | 17.5 uA | 142.5 uA |
| each side of the second stage | 90 uA | 110 uA | 115 uA |
| CMFB | 20 uA | 20 uA | 130 uA |
| supply | 291.4 uA | 355.9 uA | 990.4 uA |

- At 8 bits the input pair's gate and the wiring would take the feedback factor below the specification's 0.41 with the minimum Cu of 13.6 fF, so the feedback factor sets Cu.
- At 8 and 10 bits the first draw is fast enough, and every op-amp size is the one the guess of ed0a7fa drew from its own gain and GBW. Since then each capacitor is four sub-units, and each gate's PMOS half is drawn at its ratio of the NMOS half as drawn, not as planned, which widens three 10-bit PMOS halves by 0.01 um. At 12 bits the time constant asked for a first stage 4 % stronger, and the tail went from 235 uA to 245 uA.
- At 12 bits the noise row sets Cc, and the first stage follows. With every length step taken (both cascodes and the PMOS sources at 2 um, the driver at 0.5 um) the guess gives 77.5 dB against its 80.0 dB target.
- Before, the guess printed its own GBW, gm1 over Cc at typical cmim, 80.41 MHz at 10 bits, and its own gain of 73.99 dB. The predicted GBW in the stage is 65.78 MHz, and the loop bench's GBW 65.6 MHz.

The guess also prints the locked rows at their worst corners. These are the 10-bit stage's rows, so the 8- and 12-bit guesses are held to them only as the one locked set, where their own targets come from their own specifications.

| Row | adc8 | adc10 | adc12 |
|---|---|---|---|
| dc_gain | 72.37 dB, met | 73.31 dB, met | 76.12 dB, met |
| phase_margin | 57.70 deg, missed | 58.06 deg, missed | 50.15 deg, missed |
| supply_current | 325.7 uA, met | 400.0 uA, missed | 1164.4 uA, missed |
| settling | 1.08 mV, missed | 0.350 mV, met | 0.215 mV, met |
| noise | 0.307 mV, met | 0.246 mV, met | 0.096 mV, met |
| area | 10336 um2, met | 13771 um2, met | 110391 um2, missed |

### The 10-bit guess on its schematic

We ran the adc10 guess that `bakgain guess` writes at 0682438 at the six locked corners with the loop, cmfb and step benches on the op-amp and the residue (all sequences) and noise benches on the stage, one ngspice run a bench and corner through `bakgain.spice.run`, with each bench's conditions includes pointed at the guess's own (a script outside the project, not kept). Its sizes are those of the guess of 12c5dc7, and the run gave the same figures to the last digit shown as that guess's run did.

| Corner | dc_gain (dB) | phase_margin (deg) | supply_current (uA) | cm_settling (mV) | step_error (mV) | settling (mV) | residue_error (mV) | recycled_error (mV) | noise (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 78.68 | 63.90 | **362.18** | 0.839 | 0.030 | 0.027 | 0.154 | 0.476 | 0.264 |
| ss_hot | 75.05 | 65.65 | 347.80 | 0.295 | 0.252 | 0.247 | 0.415 | 0.823 | 0.274 |
| ss_cold | 77.30 | 66.10 | 344.42 | 1.47 | 0.069 | 0.074 | 0.199 | 0.529 | 0.238 |
| ff_cold | 80.97 | 61.73 | **378.78** | 0.330 | 0.006 | 0.005 | 0.149 | 0.481 | 0.271 |
| ff_hot | 75.02 | 65.64 | **362.23** | 1.34 | 0.191 | 0.159 | 0.349 | 0.736 | 0.275 |
| ff_hot_hv | 77.89 | 61.22 | **377.26** | 2.38 | 0.024 | 0.017 | 0.197 | 0.506 | 0.312 |

- Every row holds except supply_current at four corners, 3 to 8 % above the row.
- The guess's predicted rows are near these and on the safe side. The supply is predicted at 353.9 to 400.0 uA, 2 to 6 % above the simulated, and the phase margin at ff_hot_hv at 58.06 deg, 3.2 deg below the simulated 61.22 deg, so the guess reports phase_margin missed where the schematic meets it.
- `make views SIZING=build/sizer/adc10/first_guess.toml` in a copy of the work tree drew the op-amp at 116.73 x 69.84 um (8153 um2).

### Nulling resistor

The nulling resistor was tried at three rules on the adc10 guess, the rest unchanged, with the same script. The first line is the first cut's placement of the zero near the output pole, a quarter above it, and its figures are the worst of the six corners. The others ran at ss_hot, ff_cold and ff_hot_hv.

| Nulling resistor | least phase_margin (deg) | step_error at ss_hot (mV) |
|---|---|---|
| 4.21 kOhm, zero a quarter above the output pole | 72.89 | 1.03 |
| 0.79 kOhm, 1/gm2 | 55.75 | 0.101 |
| 1.74 kOhm, zero at ten times the crossover (kept) | 61.22 | 0.252 |

The zero near the output pole of the 2.5 pF bench sits far below the output pole at the stage's light load, and the doublet it leaves settles slowly. At 1/gm2 the margin misses at ff_cold and ff_hot_hv.

## Predicted figures

`bakgain predict SIZING` gives a sized point's figures at every locked corner from the gm/ID tables by the two-stage hand model of `bakgain/sizing/predict.py`, with no simulation. A figure that needs a table point off the grid is an error that names the device and the limit.

- Each device is read from its table at its L and current. Mirror copies take the reference's VGS and move by gds/ID times their own VDS less VGS. The folding node sits at the sink's Vdsat plus 0.1 V, the outputs at vdd/2, and every device at VSB = 0.
- DC gain, GBW and phase margin are those of the loop bench's circuit, feedback factor 1/2 by 1 pF and 2 pF on each output, with the op-amp's own capacitances from the tables.
- The GBW in the stage and the stage's time constant are those of the op-amp in amplify, at the stage's load and feedback factor with ideal switches. Settling at 40 ns is slewing plus linear settling at that time constant, as the solver's formula.
- Noise is kT/C of C1 + C2 a side plus the channel noise 4 kT γ gm of each transistor on the signal path and the nulling resistor's 4 kT/R, each through the stage's closed loop from 1 Hz to 100 GHz, halved to the stage input. γ is 2/3.
- The offset is `bakgain offset`'s gm-weighted sum over the input, sink, cmfb_sink and psource pairs with gm and Id from the tables, and the supply is the sum of the branch currents. `bakgain offset` takes gm and Id from ngspice's operating point instead, and its figure is the one signoff's offset bench uses. Both commands print what they include. At tt on the committed point they give 3.527 mV and 3.312 mV, and a test holds them within 10 % of each other.

After the table `predict` prints each locked row that holds a predicted figure, dc_gain, phase_margin, supply_current, settling, noise and area, with its limit, the figure at its worst corner, the margin and met or missed, and a line naming the rows missed. The limits are read from the locked limits file, and a row that is missing or bounds its figure the wrong way is an error. The stage's area is the area model's estimate (section Area model). A missed row is a prediction and not an error, so the command exits 0, but with `--strict` it exits 1.

On the committed 10-bit point (`bakgain predict designs/adc10/sizing.toml` at cde6b5d, the same at 0682438, which adds the GBW in the stage, 70.9 to 120.2 MHz):

| Corner | DC gain (dB) | GBW (MHz) | Phase margin (deg) | Slew (V/us) | Settling at 40 ns (mV) | Noise (mV) | Offset sigma (mV) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 76.28 | 94.1 | 65.63 | 83.3 | 0.011 | 0.248 | 3.527 | 316.7 |
| ss_hot | 72.48 | 70.9 | 66.09 | 70.1 | 0.139 | 0.245 | 3.248 | 299.8 |
| ss_cold | 74.69 | 85.5 | 68.13 | 68.5 | 0.030 | 0.221 | 3.342 | 297.8 |
| ff_cold | 78.68 | 119.4 | 63.59 | 102.0 | 0.001 | 0.263 | 3.769 | 337.6 |
| ff_hot | 71.76 | 75.3 | 65.29 | 76.5 | 0.084 | 0.246 | 3.424 | 316.7 |
| ff_hot_hv | 74.38 | 99.1 | 59.98 | 103.3 | 0.006 | 0.284 | 3.618 | 338.2 |

At 0682438 every locked row is met but phase_margin, predicted at 59.98 deg at ff_hot_hv, 0.02 deg short of the row, where ngspice gives 63.75 deg (section Weaknesses).

### Agreement with ngspice

`bakgain predict SIZING --agreement` also runs the loop bench on the point's op-amp and the noise bench on its stage at tt, and holds the prediction to the plan's bounds. It runs where `--output` says, or under `build/predict/` in a folder named after the sizing file's path in the project, so the first guess and the committed point of one specification keep their own runs. Both runs below are of that command, the committed point's at cde6b5d and the first guess's at 75057d0.

| Figure | Bound | Committed point, predicted | ngspice | Difference | First guess, predicted | ngspice | Difference |
|---|---|---|---|---|---|---|---|
| dc_gain_db | 3 dB | 76.28 | 77.36 | −1.08 dB | 77.84 | 78.68 | −0.85 dB |
| gbw_mhz | 25 % | 94.08 | 91.85 | +2.4 % | 87.58 | 84.38 | +3.8 % |
| phase_margin_deg | 8 deg | 65.64 | 67.48 | −1.84 deg | 62.28 | 63.90 | −1.62 deg |
| total_noise_mv | 25 % | 0.248 | 0.308 | −19.5 % | 0.214 | 0.264 | −18.9 % |

- Every figure is within its bound on both points.
- The first noise model held only the first stage through its noise factor and gave 0.217 mV on the committed point, −29.8 %, a miss. A `.noise` run of the noise bench's amplify phase, each device's spectrum integrated (scripts outside the project, not kept), put 70.5 % of the amplify power in the four first-stage groups, 8.6 % in the nulling resistors, 7.0 % in the PMOS cascodes, 10.2 % in the second stage and 3.1 % in the switches. We then added the cascodes, the second stage and the nulling resistor to the model. No constant was fitted and γ stayed at 2/3, but the change was made after that comparison on that point, and the first guess is the only point that saw the model fresh.
- The same comparison at every locked corner on the committed point (a script calling `agreement` corner by corner, not kept) gave the gain 1.08 to 2.54 dB low, the GBW 1.4 to 5.8 % high, the phase margin 1.70 to 3.77 deg low and the noise 19.5 to 22.3 % low.

## Area model

`bakgain area SIZING` estimates the op-amp's and the stage's area with their parts (`bakgain/sizing/area.py`). Each device's footprint is the outline the layout generator gives it, from the rule numbers of `bakgain/layout/tech.py`, which KLayout's Python and the venv both import. The layout generator reads the resistor reaches and the part reaches from there too, and stops when the kit's resistor PCell differs from them. The parts' sum is multiplied by a routing factor of 2.497, fitted on drawn layouts. The stage has no layout, so its estimate is the op-amp's plus its own parts (the 4 × 4 core of the capacitors' sixteen sub-units in a ring of dummies, 6 × 6 sub-units in all, the load capacitors and 23 transmission gates) with the same factor.

On the committed point (`bakgain area designs/adc10/sizing.toml --drawn build/gds/ota.gds`, the op-amp's rows at 1d2a9e5 and the stage's at d3f66e5, with four sub-units a capacitor):

| Part | Devices | Area (um2) |
|---|---|---|
| op-amp transistors | 31 | 1168 |
| input pair and its dummies | 4 | 68 |
| guard rings, well and substrate | | 98 |
| capacitors | 4 | 889 |
| resistors | 4 | 150 |
| routing | | 3553 |
| op-amp | | 5926 |
| stage's capacitor array with dummies | 36 | 2271 |
| load capacitors | 2 | 290 |
| switches | 46 | 408 |
| stage's routing | | 4444 |
| stage | | 13339 |

### Agreement with drawn layouts

Each point was drawn with `make views SIZING=...` in its own copy of the work tree, and its drawn area is the op-amp's bounding box. The older points lack the reset groups and `[mdac]`, which we added with the committed values (`[mdac]` does not enter the op-amp's area). The factor is the geometric mean of drawn over device area on the first five points, so those five are not independent. The leave-one-out column fits it on the other four. The first guess was not in the fit. The table of the first five is from a script outside the project (not kept) at 1d2a9e5, the first guess's from `bakgain area build/sizer/adc10/first_guess.toml --drawn ...` at 75057d0.

| Point | Drawn (um2) | Estimate (um2) | Error | Leave-one-out error |
|---|---|---|---|---|
| first cut, c6e09f2 | 6137 | 6383 | +4.0 % | +5.0 % |
| committed point | 6234 | 5926 | −4.9 % | −6.1 % |
| second cut before the reset, df15bd7 | 5914 | 5929 | +0.3 % | +0.3 % |
| second cut as first committed, 96a9a55 | 5914 | 6002 | +1.5 % | +1.9 % |
| reset point, ce39dad | 5914 | 5878 | −0.6 % | −0.8 % |
| first guess, adc10 | 8153 | 6482 | −20.5 % | not in the fit |

- Every point is within the plan's 30 %. The five fitted points lie close together, and the first guess, the one point the fit never saw, is the farthest off.
- The drawn box does not shrink with every device. It is set by the widest row and the tallest parts, so halving the Miller capacitors takes 292 um2 off the parts and nothing off the box (the half_cc fault's point, −16.6 %), and the 17th load finger adds 19 um2 of parts and 320 um2 of box.

### The stage's drawn box

The stage's layout will be written to `build/gds/mdac.gds`, its top cell `mdac` holding the op-amp as the subcell `ota`. Given a GDS that holds `mdac`, `bakgain area SIZING --drawn GDS` holds the stage's estimate against the bounding box of `mdac` and the op-amp's against that of `ota`, both to the same bound, and prints each verdict under its table. A GDS without `mdac` holds the op-amp alone, as above.

- The command exits 1 when either estimate lies outside the bound.
- It exits 2 and writes nothing when the file is missing or not a layout, when it holds neither cell, when `mdac` is empty or when `mdac` holds no `ota`.
- `tests/test_area.py` draws such files with klayout.db, each estimate just inside and just outside the bound on both sides. No stage is drawn yet, so its estimate has met no real box.

## Weaknesses

- The predicted gain and phase margin are low at every corner, since the cascodes are read without body effect. At ff_hot_hv the predicted margin is 59.98 deg against 63.75 deg simulated.
- The predicted noise is within its bound by only 2.7 to 5.5 %, and the model's noise change was made after the first comparison (section Predicted figures).
- A sizer that minimises the area estimate gets credit for shrinks the drawn box does not show. The stage's estimate has no drawn layout to hold it yet.
- The area model assumes finger widths of 0.3 um and more. Below that the kit's MOS PCell draws a wider pitch than the layout generator and the model take (0.87 um against 0.81 um for a 0.15 / 0.13 um NMOS), and the reader allows fingers down to 0.15 um.
- The 10-bit guess's supply is predicted at 355.9 uA at ss_hot and 400.0 uA at ff_hot_hv, past the row, and the simulated current misses it too. The second stage at 2.2 times the crossover takes 220 uA, where the hand point takes 170 uA. No rule of the guess holds the supply.
- The locked rows are the 10-bit stage's, and the guess holds the 8- and 12-bit guesses to them as well. The 8-bit guess's settling of 1.08 mV misses the 0.5 mV row, though its own specification asks 2 mV.
- The rule for the nulling resistor comes from the three runs above on one guess, not from a derivation.
- The switch conductance has no body effect and reads saturation gm for channel conductance. On the hand point's input gate it gives 3.85 kOhm where the residue bench's replica reads 2.65 kOhm at ss_cold (`bakgain.sizing.guess.conductance` by hand, not kept). The 10-bit input gate is about a third of the hand point's width.
- `make views` on the 8-bit guess stops in routing (no room for a stub from reset_pmos among the input pair's stubs). The 12-bit guess draws at 105869 um2, far past the area row.
- The 12-bit guess's CMFB scales with its folding current of 255 uA to 130 uA, and its supply is 900 uA. The noise row at 12 bits asks a Cc of 3.8 pF, and the current follows it.
- The load across the outputs at 12 bits is the kit's smallest capacitor, 2.1 fF, since the feedback network alone exceeds 0.73 pF.
