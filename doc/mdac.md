# Residue stage

## Design

The residue stage `mdac` is the fully differential 4-capacitor stage of the Bakgain architecture plan (section "Residue stage"). Each side has a sampling capacitor C1 (C3 on the negative side) and a feedback capacitor C2 (C4), each four sub-units of Cu/4, around the op-amp `ota`. The four sub-units let all four capacitors share the centre of a 4 × 4 common-centroid core in the layout (design review of the plan, R28). The reader takes any equal count that such a core holds, 4, 16, 36 and so on, and refuses the rest (`bakgain/layout/pattern.py`). A ring of dummy sub-units surrounds the core, and the netlist carries them as `dummy_0` onward with both plates on vss, as the layout draws them. They come last in the cell, so a mismatch run draws the same values for every other device as without them. `bakgain/circuits/mdac.py` writes it from the sized point into `build/cells/mdac.spice`, with the op-amp as one instance of its own netlist. Every switch is a transmission gate of sg13_lv_nmos and sg13_lv_pmos, its NMOS on the phase and its PMOS on the complement.

| Phase | C1 outer plate | C2 outer plate | C1 inner plate | Output |
|---|---|---|---|---|
| sample input (ps, early end pse) | vin | vin | vcmi, opens first | outp shorted to outn |
| amplify (pa, early end pae) | vrefp, vcm or vrefn by the select | output | summing node | 2·vin − D·Vref |
| resample (pr, early end pre) | output | output | vcmi, opens first | holds |

- C2's outer plate goes to the output through the feedback gate, which is closed whenever ps is low. C2 so stays in feedback through amplify, resample and the gaps between them, and the op-amp never runs with its loop open outside input sampling.
- C1's inner plate has its own gate to vcmi in input sampling (on pse) and in resample (on pre), and reaches the summing node only through the gate on pae. So pae ends C1's part in amplify before the select opens (review R20), and resample puts C1 on vcmi rather than vcm (review R1).
- The summing node itself is held at vcmi through input sampling on pse, and both inner plates open before the outer ones (bottom-plate sampling).
- The stage drives the op-amp's first-stage reset through `rs` and `rsb` from its ports. The driver holds rs high from the start of input sampling to the rising edge of pa (review R16, R18).
- Two capacitors lie across the outputs, one each way round. Without them the op-amp rings at the stage's light load and its noise band reaches far past the loop's (section First cut).
- No gate in the cell uses pa or pab. The driver gates the selects with pa, and the feedback gate follows psb. Both ports stay for the clock generator of the next release.

| Port | Direction | Meaning |
|---|---|---|
| vinp, vinn | in | differential input |
| voutp, voutn | out | differential residue |
| vcm | in | output common mode and middle DAC level, at vdd/2 |
| vrefp, vrefn | in | DAC levels at vcm + 0.25 V and vcm − 0.25 V, which set the 0.5 V differential reference of the 1.0 V full scale |
| vcmi | in | op-amp input common mode, 0.3 V in the sized point |
| ibias | in | the op-amp's reference current |
| ps, psb, pse, pseb | in | input sampling and its early end |
| rs, rsb | in | op-amp first-stage reset |
| pa, pab, pae, paeb | in | amplify and its early end |
| pr, prb, pre, preb | in | resample and its early end |
| dp, dpb, dz, dzb, dn, dnb | in | one-hot DAC select (+1, 0, −1), gated by the driver |
| vdd, vss | supply | |

A vcm held above vdd/2 at the low supply costs settling at ss_hot, and held at 0.62 V with vdd at 1.08 V the stage fails the settling row (its extraction at ss_hot, by a script outside the project, not kept).

## DAC selects

The stage does not gate its DAC selects. Its driver does.

- During each amplify phase exactly one of dp, dz and dn is high.
- That select opens just after pa ends, and before pr or ps closes. Our benches open it 0.3 ns after pa.
- Outside amplify all three are low, so C1's outer plate never sees a DAC level while it samples.
- For D = +1 the positive side's C1 goes to vrefp and the negative side's C3 to vrefn, and the other way round for D = −1.

## First cut

The sized point's `[mdac]` part is a hand first cut. The sizer will start from it.

| Group | Gate on | NMOS W / L (um), fingers | PMOS W / L (um), fingers |
|---|---|---|---|
| input | ps | 4 / 0.3, 2 | 8 / 0.3, 4 |
| summing_reset (summing node and C1's inner plate to vcmi) | pse, pre | 1 / 0.13, 1 | 0.5 / 0.13, 1 |
| short | ps | 2 / 0.3, 1 | 4 / 0.3, 2 |
| feedback | psb | 6 / 0.3, 3 | 12 / 0.3, 6 |
| dac | dp, dz, dn | 6 / 0.3, 3 | 12 / 0.3, 6 |
| summing (C1's inner plate to the summing node) | pae | 4 / 0.13, 2 | 2 / 0.13, 1 |
| resample | pr | 4 / 0.3, 2 | 8 / 0.3, 4 |

| Capacitor | Size | Value |
|---|---|---|
| sub-unit (four each for C1 to C4) | 5.92 × 5.92 um | 53.5 fF, 214.1 fF a capacitor |
| load (two across the outputs) | 10 × 10 um | 151.6 fF each |

- Cu is the solver's larger minimum for the 10-bit specification, 139.9 um2 from matching against 61.8 fF from kT/C (`bakgain requirements specs/adc10.toml`). Four sub-units of 5.92 um hold 140.2 um2 together. The first cut had one unit of 11.83 um (211.8 fF), and the sub-units' longer edges add 2.3 fF of perimeter capacitance.
- The gates that pass a signal sit near mid-rail, where ss_cold leaves a short device little overdrive, so they are 0.3 um long. The kit's threshold falls with length. A 1 / 2 um gate at 0.54 V and ss_cold measures 54 kOhm at 0.13 um and 11.8 kOhm at 0.3 um, and 0.5 um gains nothing more.
- The input gate was sized from residue_error at ss_cold. The zero sequence samples 0.125 V from mid-rail on each side, where the gate conducts least. On the 16 um units of the second step below, a gate of 0.3 / 0.6 um gave 14.4 mV there. On the kept point a tenth of the drawn widths gives 4.3 mV (review R14). Both ran by a script outside the project, not kept, on copies of the sized point. At the drawn size the bench's replica reads 2.65 kOhm at ss_cold.
- The gates to vcmi pass 0.3 V, where the NMOS has full drive. Each sits on the summing node or C1's inner plate, so they are small and short.
- The feedback, DAC and summing gates are in the amplify loop. On the point of ef315df, doubling or halving them moved settling at ss_hot by less than 0.04 mV, with the larger gates worse for their capacitance on the loop's nodes.

We reached this point in three steps from the sized point of ef315df, with the residue and noise benches on the schematic. Each step changed only the groups named. The runs used scripts outside the project, not kept.

| Step | settle_error at ss_hot (mV) | total_noise at ff_hot_hv (mV) |
|---|---|---|
| Cu at the minimum, no load, summing_reset 2 / 1 um (ef315df) | 0.583 | not run |
| Cu 16 um square, no load, summing_reset 1 / 0.5 um | 0.389 | 0.428 |
| Cu at the minimum, load 300 fF across the outputs, summing_reset 1 / 0.5 um (kept) | 0.249 | 0.366 |

- Larger units helped settling at ss_hot (0.452 mV at 14 um, 0.339 mV at 18 um, 0.324 mV at 20 um). They raise the feedback factor over the summing node's parasitics.
- The noise of the unloaded stage came mostly from the op-amp's first stage, pair, folding sinks and PMOS sources alike, over a band far wider than the loop's. A differential load cut the noise and the settling error together. With 200 fF the settle error at ss_hot was 0.237 mV and the noise at ff_hot_hv 0.345 mV, with 300 fF 0.175 mV and 0.329 mV, both on 16 um units. We kept the minimum Cu with 300 fF, which costs less area than larger units.

## Residue bench

`benches/residue.sp` runs the stage as a 12 MHz clock does, over input sampling, amplify, resample and amplify again. Each phase is 40 ns with 1.67 ns of non-overlap, each early phase ends 0.5 ns before its own, and the selects follow the rules above.

| Sequence | Input (V) | First code | Second code | Ideal residues (V) |
|---|---|---|---|---|
| plus | +0.5 | +1 | +1 from the residue | +0.5, +0.5 |
| zero | +0.25 | 0 | +1 from the residue | +0.5, +0.5 |
| minus | −0.5 | −1 | −1 from the residue | −0.5, −0.5 |
| forced_plus | +0.25 | +1 | forced +1 | 0, −0.5 |
| forced_minus | +0.25 | +1 | forced −1 | 0, +0.5 |

- The capacitors start from the opposite full scale. The operating point is taken with the input at minus its value, and the input steps as sampling begins.
- The second code follows from the first ideal residue at thresholds of a quarter of Vref. The forced sequences move C1 by a full step in the second amplify (review R13).
- The deck refuses a sequence whose ideal residue lies beyond Vref. It prints an error line and no figure (review R5).
- Each sequence runs three times, as clocked, with the first amplify ten times longer and with the second amplify ten times longer. settle_error_mv is the worst of the 40 ns values against their long ones. residue_error_mv holds the first amplify against 2·vin − D·Vref and recycled_error_mv the second against the ideal two-cycle residue. Each is read at the end of pa, after pae has opened C1.
- Replicas of the input and feedback gates in the deck print their on-resistance at the corner, the largest over vdd/2 ± 0.25 V (review R8).
- 0.5 ns steps at a relative tolerance of 1e-4 hold the residue within 5 uV of 0.02 ns steps at tt and ss_hot. One corner's run takes 20 to 25 s (section Figures).

## Noise bench

`benches/noise.sp` holds the stage in each phase and runs `.noise` from 1 Hz to 100 GHz.

- The sampled part is the noise of the charge that C1 and C2 hold when the inner plates open, read as the differential voltage across C1 and C2 in parallel. Each voltage is read across the stage's own nets, which keep their names in the extracted netlist. That takes in the white noise of cap_cmim's 55 mOhm series resistors, about 0.05 % of the sampled part at tt, ss_hot and ff_hot_hv. A read inside one sub-unit past its resistor took in about three times as much. Both came from ngspice's noise contributions of each device, by a script outside the project, not kept.
- The amplify part is the output noise with D = 0, halved to refer it to the stage input.
- In amplify the summing nodes float. A noiseless 100 MOhm resistor across each capacitor closes the loop at DC with the capacitors' own ratio, and a tenth of it moves no figure. A common-mode servo holds the summing nodes at vcmi.
- The deck refuses an amplify operating point that puts a summing node more than 5 mV from vcmi or leaves more than 1 mV across the outputs, and a part of zero. ngspice takes an unknown output node for a new and silent one.
- In the run of section Figures the sampled part at tt is 0.146 mV against kT/Cu of 0.140 mV worked by hand for the drawn unit, 4 % above. `tests/test_noise.py` holds the two within 15 %.

## Offset case

`bakgain offset SIZING --stage` runs the residue bench with plus and minus three sigma of the op-amp's input-referred offset (`bakgain offset`) in series with the op-amp's positive input inside the stage, as the step bench places it. It runs all sequences without offset first, then the worst of them at each sign.

- Under signoff it is the command bench `stage_offset` on the stage's extraction, which is flat. The source then stands before the gates of the input pair's positive half, the PMOS on summing_n in the op-amp's well. Our own row stage_offset_settling on mdac holds the worse sign to 0.5 mV at every locked corner. Given no stage, the bench writes the stage's schematic from the sized point around the op-amp that signoff gives, as it did before the stage was laid out.
- `tests/test_stage_offset.py` checks the source's place with a second simulation. 20 mV of offset moves the long first amplify's residue by 1.8 to 2.7 times the offset, the inverse of the feedback factor.

## Monte Carlo bench

`benches/gain_mc.sp` samples and amplifies two input levels, +0.25 V and −0.25 V with D = 0, each from the opposite level, with the residue bench's drive. Each level runs as clocked and with its amplify ten times longer. signoff runs it over 40 fixed-seed mismatch samples for settling_mc at tt, ss_hot and ff_hot and for gain_sigma at tt, on the stage's schematic with the op-amp's schematic inside, since a deck bench on the stage can't take the extracted op-amp.

- closed_loop_gain is the change of the settled residue over the change of the sampled input, a charge transfer (review R4).
- settle_error_mv is the larger of the two levels' 40 ns values against their long ones, each a full-scale 0.5 V step.
- first_stage_cm_v is the op-amp's first-stage common mode at the end of the first level's long amplify (review R7).
- Without mismatch at tt the gain is 2.00003, 0.033 % above the hand value of 1.99937, (C1 + C2)/C2 with the finite-gain factor from the loop bench's dc_gain and a feedback factor of 0.429. `tests/test_gain_mc.py` holds the two within 0.1 %. The gain is read 0.5 ns after pae opens C1, whose step lifts it by about 0.04 %, so the test also holds 2 minus the gain read just before pae to the hand value's finite-gain share within 30 %.

From the `signoff run` inside `.ci/run` on a clean clone at b981205, on two cores:

| Corner | Worst settle_error of 40 (mV) | Sample | Gain mean | Gain sigma / mean | first_stage_cm_v least to greatest (V) | first_stage_cm_v sigma (mV) | One sample's run (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.071 | 36 | 2.00011 | 3.40e-4 | 0.7027 to 0.7086 | 1.38 | 3.4 to 5.1 |
| ss_hot | 0.279 | 34 | 1.99954 | 3.40e-4 | 0.5639 to 0.5697 | 1.37 | 3.3 to 6.6 |
| ff_hot | 0.196 | 34 | 1.99960 | 3.40e-4 | 0.6623 to 0.6682 | 1.36 | 3.3 to 5.4 |

- Every sample holds settling_mc. signoff judges gain_sigma at tt, 3.40e-4 against the stretch row's 5e-4.
- The three corners give the same gain sigma, since they share seeds and the capacitors set it. The kit's capacitor mismatch (1 % over the square root of each capacitor's area in um2) gives 4.2e-4 by hand for the two sides averaged, so the row has less room than the 40 samples show.
- The first-stage common mode moves a few millivolts across the samples and stays far from a rail (review R7).
- Run times are each sample's own, from its folder's file times, with signoff running two at once on two cores.

## Early amplify end

We ran copies of the residue bench once at tt on the tree of c2f346c, with pae driven as pa, and with pae as pa and the selects opening together with pa as well (a script outside the project, not kept). The design keeps its early amplify end.

| Sequence | First code | residue_error as built (mV) | recycled_error as built (mV) | recycled_error, pae as pa (mV) | recycled_error, pae as pa and no select tail (mV) |
|---|---|---|---|---|---|
| plus | +1 | 0.053 | 0.320 | 0.506 | 12.325 |
| zero | 0 | 0.040 | 0.457 | 0.640 | 0.586 |
| minus | −1 | 0.054 | 0.321 | 0.504 | 12.319 |

- Without either guard the select's channel charge moves the residue about 12 mV for D = ±1 and not for D = 0, as review R20 found.
- The first amplify's residue_error was 0.245 mV for D = ±1 with pae as pa, against 0.053 mV as built.

## Conversion case

`tests/cases/conversion.sp` runs one whole conversion of ten cycles with an input of 0.3172 V, which takes the codes 1 1 −1 0 0 1 −1 0 1 0. After each amplify it prints the summing node's common mode and the tail transistor's |Vds| − Vdsat, the input pair's headroom, at its least over the phase. `tests/test_conversion.py` runs it at tt and ss_hot and fails when the margin goes below zero (review R1).

| Corner | Summing cm, cycle 1 (V) | Summing cm, cycle 10 (V) | Least tail margin (mV) |
|---|---|---|---|
| tt | 0.2866 | 0.3140 | 268.9 |
| ss_hot | 0.2964 | 0.2952 | 134.4 |

A copy of the stage with C1's inner plate resampled to vcm climbs cycle by cycle towards vcm and takes the margin below zero at both corners, which the test shows. The figures are from `tests/cases/conversion.sp` on the tree of c2f346c, run by a script outside the project.

## Crossings

`bakgain crossings --netlist build/extracted/ota.spice --workers 3` at ae32919 runs the op-amp's loop, cmfb and step benches and its saturation check, and the stage's residue and noise benches, at each crossing of the specification's ranges that no locked corner holds. The op-amp is the extracted one from `signoff extract signoff/mdac.toml ota`, standing in the stage's schematic. A crossing of the passives against the transistors is a locked corner with its rhigh and rppd and its cmim corners the other way round, one for each locked corner that sets them. res and cap are the rhigh and rppd and the cmim corners.

- The residue bench runs in a short form, the sequences zero and forced_minus. With the extracted op-amp in the whole bench at tt, ss_hot and ss_cold, forced_minus gave the worst settling, 1 to 4 % above forced_plus. Zero gave the worst recycled_error at all three and the worst residue_error at ss_hot and ss_cold.
- The whole bench at fs_hot and ff_cold_rbcs_cwcs gave the short form's settling and recycled_error. Its residue_error was larger, from plus at fs_hot (0.265 against 0.259 mV) and from minus at ff_cold_rbcs_cwcs (0.059 against 0.037 mV). These whole-bench runs, those below and the noise run at ff_hot_hv used scripts outside the project, not kept.
- The run took 243 s on six cores, three crossings side by side.

| Crossing | MOS | vdd (V) | T (C) | res | cap | dc_gain (dB) | phase_margin (deg) | supply_current (uA) | cm_settling (mV) | step_error (mV) | saturation_margin (mV) | first-stage CM (V) | settling (mV) | residue_error (mV) | recycled_error (mV) | noise (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 | 0 | typ | typ | 79.07 | 65.73 | 309.18 | 0.342 | 0.046 | 29.66 (psource_p) | 0.771 | 0.041 (forced_minus) | 0.042 | 0.424 | 0.297 |
| ss_cold_rwcs_cbcs | ss | 1.08 | 0 | wcs | bcs | 76.45 | 63.49 | 292.63 | 0.969 | 0.040 | 20.79 (cmfb_tail) | 0.531 | 0.043 (forced_minus) | 0.085 | 0.411 | 0.318 |
| ss_hot_rwcs_cbcs | ss | 1.08 | 85 | wcs | bcs | 74.41 | 61.78 | 295.43 | 1.10 | 0.098 | 23.42 (psource_p) | 0.569 | 0.096 (forced_minus) | 0.236 | 0.624 | 0.352 |
| ff_cold_rbcs_cwcs | ff | 1.32 | 0 | bcs | wcs | 79.13 | 67.89 | 323.19 | 1.10 | 0.061 | 28.35 (psource_p) | 0.865 | 0.050 (forced_minus) | 0.037 | 0.566 | 0.284 |
| ff_hot_rwcs_cbcs | ff | 1.08 | 85 | wcs | bcs | 74.59 | 61.75 | 308.01 | 3.48 | 0.073 | 21.19 (psource_p) | 0.668 | 0.072 (forced_minus) | 0.191 | 0.624 | 0.355 |
| ff_hot_hv_rbcs_cwcs | ff | 1.32 | 85 | bcs | wcs | 76.03 | 65.95 | 321.24 | 2.02 | 0.164 | 24.78 (psource_p) | 0.907 | 0.126 (forced_minus) | 0.167 | 0.645 | 0.320 |
| sf_cold | sf | 1.08 | 0 | typ | typ | 76.59 | 65.92 | 298.44 | 0.629 | 0.064 | 24.63 (psource_p) | 0.603 | 0.061 (forced_minus) | 0.102 | 0.423 | 0.296 |
| sf_hot | sf | 1.08 | 85 | typ | typ | 74.29 | 64.17 | 300.47 | 0.644 | 0.158 | 21.40 (psource_p) | 0.644 | 0.142 (forced_minus) | 0.271 | 0.656 | 0.330 |
| fs_cold | fs | 1.08 | 0 | typ | typ | 76.51 | 66.22 | 301.07 | 1.26 | 0.066 | 26.21 (psource_p) | 0.552 | 0.062 (forced_minus) | 0.088 | 0.467 | 0.295 |
| fs_hot | fs | 1.08 | 85 | typ | typ | 74.43 | 64.39 | 302.87 | 1.66 | 0.163 | 23.69 (psource_p) | 0.592 | 0.144 (forced_minus) | 0.259 | 0.703 | 0.329 |
| tt_hot_1v08 | tt | 1.08 | 85 | typ | typ | 74.40 | 64.28 | 301.69 | 1.19 | 0.161 | 22.70 (psource_p) | 0.617 | 0.143 (forced_minus) | 0.263 | 0.674 | 0.329 |

Every row holds at every crossing. No crossing is worse than the locked corners on any of the stage's rows. With the same extracted op-amp the whole residue bench at ss_hot gave 0.255 mV of settling, 0.399 mV of residue_error and 0.827 mV of recycled_error, and the noise bench at ff_hot_hv 0.365 mV.

- The noise comes nearest its row at the hot crossings with the smallest cmim, 0.355 mV at ff_hot_rwcs_cbcs.
- Settling is worst at the hot crossings with typical passives, 0.144 mV at fs_hot, and forced_minus sets it at every crossing.
- Of the op-amp's rows cm_settling has least room, 3.48 mV at ff_hot_rwcs_cbcs.

## Figures

From a `signoff run` at d0da9ee in a copy of the work tree on eight cores beside other runs, on the stage's schematic with four sub-units a capacitor. stage_offset_settling has the extracted op-amp inside the stage's schematic.

| Corner | settle_error (mV) | residue_error (mV) | recycled_error (mV) | sampled noise (mV) | amplify noise (mV) | total_noise (mV) | offset case, worse sign (mV) | input gate (kOhm) | feedback gate (kOhm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.057 | 0.053 | 0.456 | 0.145 | 0.271 | 0.308 | 0.072 | 1.06 | 0.70 |
| ss_hot | 0.246 | 0.362 | 0.790 | 0.152 | 0.270 | 0.310 | 0.294 | 2.01 | 1.34 |
| ss_cold | 0.105 | 0.131 | 0.480 | 0.132 | 0.245 | 0.278 | 0.131 | 2.65 | 1.76 |
| ff_cold | 0.016 | 0.046 | 0.555 | 0.145 | 0.294 | 0.328 | 0.039 | 0.73 | 0.49 |
| ff_hot | 0.185 | 0.282 | 0.720 | 0.152 | 0.272 | 0.312 | 0.227 | 1.04 | 0.69 |
| ff_hot_hv | 0.043 | 0.086 | 0.549 | 0.168 | 0.324 | 0.365 | 0.081 | 0.76 | 0.51 |

- The worst settling comes from a forced sequence's second amplify at every corner.
- settling_mc is met in every one of its 40 samples at tt, ss_hot and ff_hot, worst 0.295 mV at ss_hot (sample 18). The gain sigma is 3.60e-4 of the mean at tt.
- The first cut's single unit of 11.83 um a capacitor gave 0.249, 0.364, 0.793 and 0.366 mV for the four worst figures at c2f346c, and settling_mc 0.279 mV. The sub-units move each by less than 0.02 mV.
- Every row of the stage is met on the schematic. The stage's extraction meets them too (note "Residue stage layout").

Each run's time in seconds below is of the one-unit point at c2f346c on two cores, from each run folder's file times, with signoff running two at once.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_hv |
|---|---|---|---|---|---|---|
| residue | 23.8 | 20.5 | 21.4 | 23.2 | 21.3 | 24.2 |
| noise | 2.1 | 1.3 | 1.2 | 2.0 | 0.9 | 2.3 |
| stage_offset (extracted op-amp) | 89.0 | 88.4 | 113.4 | 105.6 | 87.8 | 91.1 |

## Weaknesses

- The summing node's common mode drifts 27 mV over ten cycles at tt and settles 14 mV above vcmi. The op-amp's output common mode sits about 20 mV below vcm there, and C1's outer plate carries that step from resample into amplify each cycle. The drift stops at a fixed point far inside the pair's range, but `tests/test_conversion.py` holds it to 5 mV and lists tt as a miss. At ss_hot it is 1.3 mV.
- A select held high through resample fails the bench through the zero and forced sequences, but not through plus, whose first residue equals its select's level. A select held only 3.3 ns into resample fails no row, since the resample gate restores C1 within the phase. Both are listed misses in `tests/test_residue.py`.
- The noise bench integrates to 100 GHz. Above it the integral still grows by 1 to 2 % a decade.
- The sampled noise counts the charge on C1 and C2 only. The op-amp's gate capacitance on the summing node holds kT·Cp more, about 2 to 3 % of the sampled part.
- With pae tied to pa the selects' 0.3 ns tail still lets C1 leave the summing node first, so the bench sees the early amplify end only through a fraction of a millivolt (section Early amplify end).
- The crossings read residue_error from the residue bench's short form, which gave up to 0.022 mV less than the whole bench (section Crossings).
- The load across the outputs and the output common mode were chosen on the schematic. The stage's wiring on the summing nodes lowers the feedback factor (review R21), and settling at ss_hot rises from 0.246 mV on the schematic to 0.375 mV on the extraction (note "Residue stage layout").
