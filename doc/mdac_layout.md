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

From `signoff run signoff/mdac.toml --out build/signoff-full4` at 379280e on this machine's eight cores, with nothing else running but a schematic run of the residue and noise benches.

| Check | Result |
|---|---|
| drc | no violation of the kit's deck on mdac or ota (antenna and density rules not run) |
| lvs | mdac matches with 124 devices and 56 nets after parallel devices are merged and the shorted dummies dropped, and 31 ports |
| pex | FILL_PEX |
| area | FILL_AREA |

FILL_ROWS

## Layout attempts

The first layouts met settling but missed the residue rows by tens of times. Each step below is a layout drawn and extracted on this machine, its couplings read from the extracted netlist and the residue bench run on it.

FILL_ATTEMPTS

## Special cases

- The op-amp inside the stage is drawn by the same generator as `build/gds/ota.gds`, with the same sizes, so the two are the same layout.
- The planted fault `cmim_finger` (`tests/faults/cmim_finger.patch`) draws the first sub-unit of C1 a tenth taller. C1 grows from 214.07 to 219.37 fF (2.48 %, `tests/test_faults.py`), and signoff's lvs reports "xc1_0 is cap_cmim area=140.19 in the schematic and area=143.68 in the layout".
- A sized point with 16 sub-units a capacitor draws an 8 × 8 core in a 10 × 10 array, and its capacitors share the centre too (`tests/test_mdac_layout.py`). That point was drawn and extracted only in the test, not simulated.

## Weaknesses

FILL_WEAK
