# Residue stage layout

## Design

`bakgain/layout/mdac.py` draws `build/gds/mdac.gds` with KLayout and the kit's SG13_dev PCells. Sizes come from the sized point, the connections from the generated schematic `build/cells/mdac.spice`, and the op-amp is its own layout from `bakgain/layout/ota.py`, drawn again and copied in as the subcell `ota`. `make views` builds it beside the op-amp's. The generator refuses a netlist instance it has no place for, a size that differs from the sized point, a sub-unit count that the array can't hold common-centroid and wiring that is no mirror image, and then writes no GDS.

The cell is built in bands from the bottom up, with a routing channel between bands, as the op-amp is.

| Band | Rail | Holds |
|---|---|---|
| op-amp | its own | the op-amp's layout turned over, with a Metal5 riser from each port |
| inner NMOS | vss | the NMOS of the summing, summing_reset, plate_reset and plate_resample gates of both sides |
| inner PMOS | vdd | their PMOS |
| array | none | the 6 × 6 capacitor array, its spine and side trunks, the feedthroughs and the two load capacitors |
| plate NMOS | vss | the NMOS of the dac, input, resample and feedback gates of both sides, and the output short's on the centre line |
| plate PMOS | vdd | their PMOS and the short's |

- The summing node and C1's inner plate so run only between the op-amp and the array, and the plate nets (C1's and C2's outer plates, the inputs, the outputs and the references) only above the array.
- The op-amp is drawn upside down, so its transistor bands face the stage and its capacitors lie at the bottom. Each port's track takes a Via3 and Via4 to a Metal5 riser that runs up past the op-amp's top to a Metal2 bar, whose stub the router places. A pair's risers are mirror images, and a single port (vcm, ibias, rs, rsb) gets two, one each side, so both halves of the stage see it alike. The op-amp's own labels are dropped, since the stage names the nets it joins.
- The op-amp's single ports span at least 20 um either side of its centre line (`PORT_REACH` in `bakgain/layout/ota.py`), so that the risers find room beside the op-amp's trunks there.
- The router knows the nets below the array by other names, so none of its trunks crosses the array. The array's own feedthroughs join voutp on the left, voutn on the right and vcm on both sides to their namesakes above.
- Each switch row faces a channel of its own. Two rows of alike small devices facing one channel would put six stubs where a device's width holds three.
- The output short sits on the centre line in both plate rows. Its NMOS has voutp on the strap next to the channel and its PMOS, mirrored, voutn, and the PMOS's stubs stand a wire pitch further out.
- `pa` and `pab` reach no gate in the stage, so each has a Metal3 pad of its own at the lower left. Every port is labelled once on metal in the top cell.

## Array

The array is `pattern.arrangement`, shared with the netlist generator and the area model. The core is 2m × 2m units with m even. Its lower left quadrant is a checkerboard of C1 to C4 and the other quadrants are its mirror images, so each capacitor's m² units have their centroid on the core's centre, and a full ring of dummies surrounds it. A unit right of the centre line is the mirror image of its twin on the left, with the p and n nets exchanged. For the committed point the core is 4 × 4:

| Row | Columns 1 to 4 |
|---|---|
| 4 | C3 C4 C2 C1 |
| 3 | C1 C2 C4 C3 |
| 2 | C3 C4 C2 C1 |
| 1 | C1 C2 C4 C3 |

- Each unit is the op-amp's capacitor part, a cap_cmim with both plates brought down to Metal2 pins below it. The top plate, on TopMetal1 and so furthest from the substrate, is on the summing side (C1's inner plate, C2's summing node).
- Each row drops its pins to Metal3 tracks in a channel below it. A top plate's track runs to a spine of Metal4 trunks between the two middle columns, which leaves at the bottom towards the inner gates. A bottom plate's track runs to a Metal4 trunk at the array's side, which leaves at the top towards the plate gates. Each net so has a trunk on either side, and the channel beyond the array joins the two.
- A channel holds, from the bottom, a vss track, an empty track, the top plates' tracks, an empty track, a vss track, the bottom plates' tracks and a vss track that also takes the dummies' pins. The vss tracks run across the whole array. The lower one keeps the top plates' tracks from the plates of the row below, the middle one keeps C1's inner-plate track from C2's outer-plate track, which runs beside it the other way, and the upper one keeps the bottom plates' tracks from the top plates' strips above.
- Every channel is as tall as the fullest, so the rows stand at one pitch and the core's centroid is the centre of the whole array.
- The spine holds, from the centre out, a vss trunk, the p side's two top-plate nets, a vss trunk and the n side's two, at twice the trunk pitch, and its mirror image on the other side.
- The load capacitors stand at the upper corners, turned over so that their pins face up. Below the array each output would cross to the other side next to the spine's tracks.

## Mirror check

The generator gathers every wire it draws of each net, the router's and its own, and refuses the layout where a pair's wiring is no mirror image about the centre line to the database unit (`asymmetry`). On each layer the mirror image of one half's wires must stand where the other half's do, each horizontal wire with the same length and each vertical wire at the same x, with the same total length of vertical wire. A track's height is not held, since the two halves of a pair that crosses the centre line lie on tracks of their own, and neither is a single stub's length, since the output short gives each half one long and one short stub. The pairs are the stage's nets that end in p and n (vin, vout, vref, summing, inner, outer, fed), less the selects.

## Results

From `signoff run signoff/mdac.toml --out build/signoff-full5` at 5380e9b on this machine's eight cores, beside a run of the tests, which ended in SIGNOFF PASS with the rows of `signoff/pending` its own. The same run at 379280e, before the stage offset case moved onto the stage's extraction, gave every other figure below to the last digit. The schematic's figures are the note "Residue stage", section Figures (d0da9ee). A schematic run of the residue and noise benches at 379280e gave the same worst figures, 0.246, 0.362, 0.790 and 0.365 mV.

| Check | Result |
|---|---|
| drc | no violation of the kit's deck on mdac or ota (antenna and density rules not run) |
| lvs | mdac matches with 124 devices and 56 nets, after parallel devices are merged and the shorted dummies dropped, and its 31 ports |
| pex | 1528.7 fF of wiring capacitance in mdac, 500.8 fF in ota |
| area | 118.96 um by 203.83 um, 24248 um2, against the area row's 40000 um2 |
| array | its 36 units' MIMs span 68.34 um by 77.32 um, and the array band with its trunks, feedthroughs and load capacitors 113.36 um by 86.97 um |
| area model | `bakgain area designs/adc10/sizing.toml --drawn build/gds/mdac.gds` estimates 13339 um2, 45.0 % under the drawn box and outside the proof's 30 %. The op-amp's estimate of 5926 um2 lies 4.9 % under its drawn 6234 um2 |

Each figure is in mV, extracted and then on the schematic. The stage offset case on the schematic is the extracted op-amp inside the stage's schematic.

| Corner | settling | residue_error | recycled_error | noise | offset case | settling, schematic | residue_error, schematic | recycled_error, schematic | noise, schematic | offset case, schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.099 | 0.249 | 1.118 | 0.305 | 0.119 | 0.057 | 0.053 | 0.456 | 0.308 | 0.072 |
| ss_hot | 0.375 | 0.598 | 1.677 | 0.310 | 0.452 | 0.246 | 0.362 | 0.790 | 0.310 | 0.294 |
| ss_cold | 0.166 | 0.329 | 1.249 | 0.277 | 0.175 | 0.105 | 0.131 | 0.480 | 0.278 | 0.131 |
| ff_cold | 0.035 | 0.137 | 1.048 | 0.321 | 0.057 | 0.016 | 0.046 | 0.555 | 0.328 | 0.039 |
| ff_hot | 0.297 | 0.521 | 1.522 | 0.311 | 0.358 | 0.185 | 0.282 | 0.720 | 0.312 | 0.227 |
| ff_hot_hv | 0.084 | 0.274 | 1.225 | 0.360 | 0.124 | 0.043 | 0.086 | 0.549 | 0.365 | 0.081 |

- settling_mc is met in every one of 40 samples at tt, ss_hot and ff_hot. The worst is 0.462 mV at ss_hot (sample 9), against 0.295 mV on the schematic. The worst of each corner is 0.114 mV at tt and 0.335 mV at ff_hot.
- The gain sigma is 3.76e-4 of the mean at tt over 40 samples (stretch row, 5e-4), against 3.60e-4 on the schematic.
- The stage offset case runs on the stage's extraction, with the source before the gates of the input pair's positive half. Its nominal run at each corner gives the residue bench's settling to the last digit, 0.3753 mV at ss_hot, which shows it runs the extraction.
- Every op-amp row holds as before, the wiring balance at 1.28 % and the phase margin at 61.37 deg at ff_hot_hv.
- Each summing node joined to C1's inner plate carries 78.0 fF of wiring as it settles, 7.4 fF of it to the other side's, which loads it twice. The eight nets that the sizer will take read as below (`bakgain.benches.wiring.stage`).

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| summing_p | 55.57 | summing_n | 55.52 |
| inner_p | 56.45 | inner_n | 56.44 |
| outer_p | 129.01 | outer_n | 128.81 |
| voutp | 114.43 | voutn | 113.07 |

## Layout attempts

The first layout met settling but missed the residue rows by tens of times, and five steps took it to every row. Each was drawn and extracted on this machine, its couplings read from the extracted netlist with a script outside the project (not kept), and the benches run on it. "C1 extra" is the wiring from the summing node and C1's inner plate to C1's outer plate less that to the other side's, which acts as more C1, and "C2 extra" the same to C2's outer plate. Their difference sets the stage's gain error.

| Step | Tree | Layout | Joined load (fF) | C1 extra, C2 extra (fF) | Worst figures (mV) |
|---|---|---|---|---|---|
| 1 | b23421c with the dummies of 0a6cf9a, whole run | array at the bottom, op-amp on top, all of a side's trunks side by side at the array's edge | 210.8 | 34.05, 90.00 | residue_error 60.7, recycled_error 189.8, settling 0.098, settling_mc 0.145 |
| 2 | not committed, residue bench at tt | a vss track and trunk beside every signal track and trunk of the array | 147.7 on summing_p alone | not read | residue_error 15.5, recycled_error 50.1, settling 0.460 at tt |
| 3 | b52d4e2, whole run | op-amp turned over at the bottom, inner gates and the array's spine between it and the array, plate gates above, load capacitors at the upper corners, vss between the top and bottom plates' tracks | 98.6 | 2.81, 2.67 | residue_error 0.830, recycled_error 1.923, settling 0.588, settling_mc 0.684 with 37 of 120 samples over |
| 4 | b3b33fc, whole run | rows at one pitch, the spine's p and n groups parted by vss trunks at twice the trunk pitch | 91.0 | 2.81, 2.67 | residue_error 0.657, recycled_error 1.749, settling 0.443, settling_mc 0.532 with 4 of 120 over |
| 5 | 379280e, whole run | an empty track between the top plates' tracks and the vss tracks beside them | 78.0 | 2.84, 2.70 | residue_error 0.598, recycled_error 1.677, settling 0.375, settling_mc 0.462 |

- In step 1 the trunks of C1's inner plate and C2's outer plate lay side by side for 60 um on each side. The extraction put 41.3 fF between them, which acts as feedback capacitance, and 49.3 fF across C2 against 41.4 fF across C1. The stage's gain came out at 1.77.
- Step 2 cut those couplings to 6 to 8 fF, but the vss tracks put 115 fF from each summing node to vss, and the slower loop took settling at tt from 0.02 to 0.46 mV.
- Within step 3, three residue runs at tt traced the rest. With the load capacitors at the lower corners, each output crossed the centre line beside C1's inner-plate track, 2.0 fF of feedback, and residue_error read 5.35 mV. With them at the top it read 0.909 mV. A vss track between the top and bottom plates' tracks, since C1's inner-plate track runs beside C2's outer-plate one between their columns, and 2 um more from the spine to the array took it to 0.332 mV.
- Within step 4, the spine's vss trunks at one trunk pitch gave a joined load of 99.4 fF, and at two pitches 91.0 fF.
- Trying the spine at three trunk pitches instead of two moved the joined load by less than 1 fF, and 0.6 um between units instead of 2 um took 1 fF off but raised recycled_error at ss_hot from 1.68 to 2.09 mV. Neither is kept.

## Special cases

- The op-amp inside the stage is drawn by the same generator as `build/gds/ota.gds`, with the same sizes, so the two are the same layout.
- The planted fault `cmim_finger` (`tests/faults/cmim_finger.patch`) draws the first sub-unit of C1 a tenth taller. C1 grows from 214.07 to 219.37 fF (2.48 %, `tests/test_faults.py`), and signoff's lvs reports "xc1_0 is cap_cmim area=140.19 in the schematic and area=143.68 in the layout".
- A sized point with 16 sub-units a capacitor draws an 8 × 8 core in a 10 × 10 array, and its capacitors share the centre too (`tests/test_mdac_layout.py`). That point was drawn and extracted only in the test, not simulated.

## Weaknesses

- The extraction slows the stage. Settling at ss_hot rises from 0.246 to 0.375 mV and settling_mc's worst sample from 0.295 to 0.462 mV, so the row keeps 8 % over signoff's samples. The summing node's wiring lowers the feedback factor, and the sizer's 20 fF a summing node understates it (review R21, R27).
- Fresh samples find the edge. `signoff sim signoff/mdac.toml gain_mc --corner ss_hot --seed 2` at 5380e9b put 2 of 40 samples over settling_mc's 0.5 mV, 0.502 and 0.525 mV, and `--seed 3` kept all 40 under it, worst 0.465 mV. The gain sigma of those draws at ss_hot was 4.50e-4 and 5.02e-4, where the stretch row is judged at tt. The miss stands in `signoff/pending` under the study row, since the row itself is met on signoff's seeds.
- recycled_error keeps 14 % at ss_hot, 1.677 mV against 1.95, and the row is not run over mismatch. By hand, a gain sigma of 3.76e-4 moves a forced sequence's first residue by 0.19 mV and its second by about 0.75 mV, one sigma each. Three sigma of that alone, 2.2 mV, is past the row on any layout, the schematic's included, so the locked rows leave capacitor mismatch of the second amplify to the stretch row gain_sigma.
- The area model takes the op-amp's routing factor for the stage's own parts. The drawn stage less its op-amp band is about six times its devices' area, so the estimate lies 45 % under the drawn box.
- The selects couple to the outer plates unevenly, dp 9.17 fF to outer_p and 0.32 fF to outer_n and dn the other way round, since each select's track runs beside one side's DAC gates. The outer plate is driven or floating then, and no row moves, but a select's edge kicks one side only.
- The outputs' wiring differs. voutp carries 25.2 fF to vss and 18.1 fF to the select dz, voutn 43.8 fF to vss and 0.2 fF to dz, since single nets' tracks and trunks in the plate channels stand nearer one output's. The summing nodes see vcm and vdd unevenly too, 2.94 and 0.68 fF on summing_p against 0.53 and 3.24 fF on summing_n. These are static or driven nodes, and no row moves, but the mirror check holds only the pairs' own wires and not the single nets beside them.
- The stage's wiring balance is not held by a row yet, the stage's crossings are not run on its extraction, and no guard-ring check guards its input pair. These are the next issue's work.
