# Op-amp second cut

## Design

The second cut keeps the first cut's circuit (note "Op-amp first cut") and changes sizes only. Two things sent it back. The PMOS cascode left saturation at ff_hot, where the gain fell to 67.3 dB. And at the residue stage's own load the loop settled as a single pole too slowly, 2.77 mV short of its final value 40 ns after a 0.5 V step at ss_hot.

| Group | First cut | Second cut | Why |
|---|---|---|---|
| input | 24 / 0.5 um, 8 fingers | 16 / 0.3 um, 8 fingers | less gate capacitance on the summing node, so a higher feedback factor |
| miller | 19 um square, 0.545 pF | 17 um square, 0.436 pF | a higher GBW |
| pcascode | 20 / 1 um, 4 fingers | 40 / 1 um, 8 fingers | a lower saturation voltage |
| bias_pcascode_diode | 1 / 2 um | 2.4 / 2 um | a higher cascode gate, which splits the PMOS headroom between source and cascode |
| driver | 60 / 0.3 um, 12 fingers | 40 / 0.3 um, 10 fingers | a larger Vsg, which lowers the first-stage output and so widens the PMOS headroom |
| bias_ncascode_diode | 1 / 8 um | 1.4 / 8 um | lower folding nodes, which gives the NMOS cascode back what the driver took |
| cmfb_pair | 4 / 1 um, 2 fingers | 8 / 1 um, 4 fingers | a smaller Vgs, so `cmfb_tail` stays saturated at ss_cold |
| cmfb_load, cmfb_mirror | 3 and 6 / 0.5 um | 1.8 and 3.6 / 0.3 um | less gate capacitance on `reference_drain` |
| cmfb_diode, cmfb_sink | 4 / 1 um | 2 / 0.5 um | less gate capacitance on `cmfb_gate` |

Currents are unchanged, and the input pair has an off dummy finger at each end (note "Op-amp layout"). Indirect compensation through the folding node was not tried, since the direct form met every row within 312 uA.

## Benches

- `benches/step.sp` is the charge transfer of the residue stage's amplify phase on `ota`. Cs and Cf are cap_cmim capacitors of 0.21 pF on each side (the bench parameter `unit_side`, 11.78 um, until the residue stage's sized point holds the unit), each output has 0.5 pF, and the switches are ideal and live in the bench only. The inner plates open 2 ns before amplify and the input switches 1 ns before. A 0.25 V differential input with the DAC at vcm steps the output from 0 V to 0.5 V.
- It prints step_error_mv, the error 40 ns into amplify against the value at the end of a 400 ns amplify phase. The fitted time constant comes from the error at 15 ns and 35 ns. The feedback factor is the ratio of summing-node to output voltage in an AC run with the switches held in amplify and the outputs driven through zero sources at the op-amp pins.
- `bakgain saturation` reads each transistor at the loop bench's operating point and prints |Vds| − Vdsat, with Vdsat as PSP's `vdss`. Every transistor is meant to be saturated except one whose gate is tied to its source. On the extracted netlist each finger is matched to its schematic instance by its nets, and an instance takes its worst finger. signoff runs it as the bench `saturation`.
- Our own configuration holds three rows beside the locked ones. step_error is at most 0.35 mV, which leaves 0.15 mV of the settling row for the real stage's switches. saturation_margin is at least 0 mV. wiring_match holds the wiring of each differential pair of nets within 5 % (note "Op-amp layout").

`tests/test_step.py` checks the bench at tt against a hand reading of its own waveform, the feedback factor against C / (2C + Cgg) with the input device's total gate capacitance from an operating point (0.455 against 0.460), and the time constant against 1 / (2 pi beta GBW) with the loop bench's GBW (4.15 ns against 4.02 ns), all on the sized point of commit 96a9a55.

## Steps

Each step below was run on the schematic at the five locked corners (loop, cmfb and step benches and the saturation margins, one ngspice run a bench and corner through `bakgain.spice.run`), with the sized point edited by a script that was not kept. Each line adds to the one above. The figures are the worst over the corners.

| Step | dc_gain (dB) | phase_margin (deg) | step_error (mV) | saturation margin (mV) | supply (uA) |
|---|---|---|---|---|---|
| first cut | 67.26 ff_hot | 70.51 ff_hot | 2.770 ss_hot | −104.6 pcascode ff_hot | 311.7 |
| input pair 16 / 0.3 um | 67.03 ff_hot | 70.94 ff_hot | 1.730 ss_hot | −104.6 pcascode ff_hot | 311.7 |
| Miller 17 um square | 67.03 ff_hot | 63.72 ff_hot | 0.307 ss_hot | −104.6 pcascode ff_hot | 311.7 |
| pcascode 40 um, its bias diode 2 um | 72.72 ff_hot | 64.52 ff_cold | 0.313 ss_hot | −19.6 pcascode ff_hot | 311.1 |
| driver 40 um, bias_ncascode_diode 2 um, cmfb_pair 8 um | 74.16 ff_hot | 63.09 ff_cold | 0.248 ss_hot | 9.1 pcascode ff_hot | 312.8 |
| driver in 10 fingers, bias_ncascode_diode 1.4 um, bias_pcascode_diode 2.4 um | 74.01 ss_hot | 63.08 ff_cold | 0.247 ss_hot | 21.1 psource ff_hot | 311.8 |

The smaller input pair raised the feedback factor from 0.407 to 0.454 at tt. The first cut's 0.41 came from about 0.1 pF of gate capacitance a side, and the new pair has 0.037 pF.

Tried and not kept, each on the last line's sized point unless it says otherwise.

| Change | Effect |
|---|---|
| Miller 16 um square (on the input-pair step) | step_error 0.091 mV, phase margin 59.6 deg at ff_hot |
| Miller 14 um square (on the input-pair step) | phase margin 49.8 deg at ff_cold |
| nulling resistor 17 um and 20 um long (on the driver 40 um step with bias_pcascode_diode 2.4 um) | phase margin up 3 and 6 deg, step_error 0.397 and 0.584 mV at ss_hot |
| 17 and 18 load fingers | phase margin up 1.0 and 2.0 deg at ff_cold for 11 and 22 uA, step_error 0.268 and 0.289 mV at ss_hot |
| bias_pcascode_diode 2.2 um | least margin 23.0 mV at the locked corners but 15.8 mV at the crossing ff_hot_1v32_rwcs_cbcs, while 2.4 um gives 21.1 mV at the locked corners and 21.3 mV at the worst crossing |

A larger nulling resistor or more second-stage current buys phase margin into 2 pF and costs settling at 0.5 pF, so the two loads pull the compensation apart, as the plan's settling budget says (Bakgain architecture, Budgets).

## Common-mode loop

The sizes above, with the CMFB mirror and diodes of the first cut, left the common-mode loop underdamped after extraction. On the extracted netlist of 09ca605 the cmfb bench's output common mode overshot by 34 % at tt and 44 % at the crossing ff_hot_1v32_rwcs_cbcs, where cm_settling missed with 5.96 mV (`bakgain crossings` at 09ca605). We opened the loop at the gate of `cmfb_sense` with a voltage injection in a copy of the netlist and read its phase margin from an AC run in the loop bench's circuit (a script outside the project, not kept).

| Netlist | tt | ss_hot | ff_hot_1v32_rwcs_cbcs |
|---|---|---|---|
| first cut, schematic | 69.5 deg | 68.8 deg | 64.2 deg |
| 09ca605, schematic | 59.2 deg | | 54.1 deg |
| 09ca605, extracted | 46.6 deg | | 40.1 deg |
| df15bd7, schematic | 66.8 deg | 65.6 deg | 62.2 deg |
| df15bd7, extracted | 54.3 deg | 52.9 deg | 48.1 deg |

- The second cut's sizes raised the loop's crossover from 18 MHz to 23 MHz at tt and cost 10 deg on the schematic. The CMFB pair back at 4 / 1 um gave back 2 deg of it.
- Extraction costs another 12 to 14 deg. Removing the wiring capacitors of one net at a time from the extracted netlist of 09ca605 gave back 6 deg on `cmfb_gate`, 5 deg on `reference_drain`, 3 deg on `bias_p` and 2 deg or less on each of the 13 other nets we tried.
- Shorter and narrower CMFB loads, mirror, diode and sinks keep their currents and lower the gate capacitance on those two nets. This gave back 8 deg and took the overshoot to 26 % at tt and 35 % at the crossing.
- On top of that, a CMFB pair of 8 / 2 um gave 59 deg after extraction at tt but settled too slowly, 6.95 mV at ss_hot. Larger sense capacitors (11 um square) cost the differential phase margin, 59.5 deg at the crossing.
- A lower loop gain through a smaller share of the folding current in `cmfb_sink` lost the operating point at tt and ff_cold (31 dB of loop-bench gain at tt, no crossover at ff_cold).

## Results

From one `signoff run signoff/mdac.toml` on this machine at commit df15bd7, on the extracted netlist.

| Corner | dc_gain (dB) | phase_margin (deg) | supply_current (uA) | cm_settling (mV) | step_error (mV) | saturation_margin (mV) |
|---|---|---|---|---|---|---|
| tt | 77.48 | 63.60 | 297.5 | 0.85 | 0.053 | 26.68 psource_p |
| ss_hot | 73.69 | 64.36 | 284.9 | 1.57 | 0.284 | 23.37 psource_p |
| ss_cold | 75.96 | 65.92 | 282.2 | 0.32 | 0.110 | 20.81 cmfb_tail |
| ff_cold | 79.91 | 61.97 | 312.0 | 0.61 | 0.012 | 28.30 psource_p |
| ff_hot | 73.76 | 64.36 | 297.2 | 0.86 | 0.211 | 21.09 psource_p |

| Corner | GBW (MHz) | loop crossover (MHz) | feedback factor | step time constant (ns) | first-stage CM (V) | CM overshoot (%) |
|---|---|---|---|---|---|---|
| tt | 85.9 | 37.2 | 0.441 | 4.23 | 0.713 | 25.8 |
| ss_hot | 65.4 | 28.7 | 0.447 | 5.05 | 0.574 | 21.4 |
| ss_cold | 78.6 | 34.7 | 0.447 | 4.51 | 0.535 | 19.3 |
| ff_cold | 106.7 | 45.5 | 0.434 | 3.71 | 0.870 | 30.9 |
| ff_hot | 68.6 | 30.0 | 0.446 | 4.90 | 0.673 | 24.5 |

The extracted netlist's feedback factor at tt is 0.441 against 0.455 on the schematic, with 11.7 fF of wiring on each input net.

## Crossings

`bakgain crossings` on the extracted netlist of the same run (df15bd7), one ngspice run a bench and crossing. res and cap are the rhigh and rppd and the cmim corners.

| Crossing | MOS | vdd (V) | T (C) | res | cap | dc_gain (dB) | phase_margin (deg) | supply_current (uA) | cm_settling (mV) | step_error (mV) | saturation_margin (mV) | first-stage CM (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 | 0 | typ | typ | 79.20 | 64.00 | 298.4 | 0.169 | 0.034 | 29.63 psource_p | 0.775 |
| ff_hot_1v32_rwcs_cbcs | ff | 1.32 | 85 | wcs | bcs | 76.91 | 60.09 | 310.1 | 2.75 | 0.036 | 24.66 psource_p | 0.913 |
| ss_hot_rwcs_cbcs | ss | 1.08 | 85 | wcs | bcs | 74.56 | 60.44 | 284.9 | 0.038 | 0.077 | 23.37 psource_p | 0.574 |
| ff_cold_rbcs_cwcs | ff | 1.32 | 0 | bcs | wcs | 79.21 | 65.86 | 312.0 | 0.894 | 0.047 | 28.30 psource_p | 0.870 |
| sf_cold | sf | 1.08 | 0 | typ | typ | 76.72 | 64.19 | 287.9 | 0.094 | 0.050 | 24.59 psource_p | 0.607 |
| sf_hot | sf | 1.08 | 85 | typ | typ | 74.35 | 62.56 | 289.9 | 0.200 | 0.133 | 21.32 psource_p | 0.649 |
| fs_cold | fs | 1.08 | 0 | typ | typ | 76.65 | 64.48 | 290.4 | 0.863 | 0.051 | 26.17 psource_p | 0.557 |
| fs_hot | fs | 1.08 | 85 | typ | typ | 74.55 | 62.79 | 292.1 | 0.766 | 0.139 | 23.63 psource_p | 0.597 |
| tt_hot_1v08 | tt | 1.08 | 85 | typ | typ | 74.49 | 62.68 | 291.0 | 0.315 | 0.136 | 22.64 psource_p | 0.623 |

Every row holds at every crossing. The phase margin has least room where the passives cross the transistors, 60.09 deg at ff_hot_1v32_rwcs_cbcs and 60.44 deg at ss_hot_rwcs_cbcs, since the bcs cmim corner is the least Miller capacitance. The first-stage common mode at sf and fs stays between 0.557 V and 0.649 V (review R7).

## Weaknesses

- The common-mode loop keeps 48 to 54 deg of phase margin after extraction and overshoots by up to 35 %. cm_settling holds, but the CMFB nets' wiring is the next lever (a shorter route for `cmfb_gate` and `reference_drain`).
- The phase margin at the crossings with bcs cmim is 0.1 to 0.5 deg above the row. A change that adds output load or wiring on the Miller path can break it there first.
- The step bench's switches are ideal. The real stage's switches and their 0.15 mV of the settling row are judged by the residue bench, which is not built yet.
- The input pair is smaller, so its offset is larger. The note "Op-amp first-stage reset" gives the offset, the reset that keeps it from railing the first stage, and the sizes that changed since this cut. The stage's settling under mismatch waits for the gain_mc bench.
- The solver's settling minimum still takes the first cut's feedback factor of 0.41, where the second cut measures 0.441 after extraction.
