# Op-amp layout

## Design

`bakgain/layout/ota.py` draws `build/gds/ota.gds` with KLayout and the kit's SG13_dev PCells. Sizes come from the sized point through `bakgain.sizing`, and the connections from the generated schematic `build/cells/ota.spice`. The generator refuses a netlist instance it has no place for and a size that differs from the sized point, and then writes no GDS.

The cell is built in bands from the bottom up, each a row of devices on either side of a supply rail, with a routing channel between bands.

| Band | Rail | Devices |
|---|---|---|
| loads | vss | `load_p`, `load_n` |
| mirrors | vss | the folding and CMFB sinks, the bias mirrors and the CMFB pair below the rail; the NMOS cascodes, the input pair and the bias diodes above it |
| sources | vdd | the drivers, the PMOS cascodes and the CMFB loads below the rail; the PMOS sources, the tail and the bias sources above it |
| passives | vss | the two rhigh sense resistors end to end, then the Miller and sense capacitors with the rppd nulling resistors between them |

- The input pair is interdigitated ABBA in its own NWell. A ring of well ties holds the well on `tail`, and a ring of substrate ties on vss surrounds it.
- An off dummy finger stands at each end of the pair's row, at the spacing of the units, so that the end units see a gate beside them as the inner ones do. Each dummy is one finger of the input's width and length. Its gate, drain and source join the well ring on Metal1, so it needs no stub.
- The netlist generator writes the dummies as `input_dummy_left` and `input_dummy_right` from the `input` group, with every terminal on `tail`. The saturation check leaves them out as off devices, and the layout generator stops when a dummy has a terminal off the pair's well.
- Each `_p` and `_n` half is the mirror image of the other about the cell's centre line.
- Mirror devices of one group share the finger width and length of their unit.
- Each channel carries one Metal3 track per net, reached by Metal2 stubs from the device pins. Metal4 trunks join channels.
- A transistor's source strap runs out under its gate contacts, so a short device still has room for its source stub beside the drain stub.
- A stub with no room first moves the stubs in its way along their pins. If that fails, its device's slot (both halves of a pair together) grows by one wire pitch and the cell is drawn again, up to eight pitches. Past that the generator stops and names the device.
- A PMOS active may lie at most 20 um from its well tie, the kit's latch-up distance. A wider PMOS finger stops the generator with the device's name, since the sources band has no tie at the far end of a device.
- Capacitor plates come down through via stacks 0.8 um clear of the Metal5 plate edge.
- Each port is labelled once in the top cell, vdd and vss on Metal2 and the others on Metal3.

## Wiring balance

We hold the wiring capacitance of the two halves of each differential pair of nets equal by construction, so that a new sized point keeps the balance. A net's total is the sum of every wiring capacitor of the extracted netlist that touches it. The mismatch is the difference of the two totals over the smaller one.

- The halves of a pair whose spans stay on their own sides share one track as mirror images, with mirror-image stubs and trunks.
- The nets of the ABBA pair (`inp` and `inn`, `fold_p` and `fold_n`) cross the centre line and need a track each. Their tracks run symmetric about the centre line, nested as `fold_p`, `inp`, `inn`, `fold_n` between two flanking tracks that run the block's whole width. Each half so has neighbours of the same length.
- The block lies next to the input pair's band, so its stubs cross no other track. As the flank next to the pair we take a net with no stub from the far band, and as the far flank one with no stub from the pair's band, where the channel has them. No other stub then runs beside the block's stubs.
- Each stub and trunk of a nested pair runs on to the farther of its pair's two tracks, so both halves have the same lengths and cross the same tracks.
- Each unit of the input pair has its stubs at the same fixed points, with source and drain a wire pitch apart about its middle. The gate stubs of an A unit and its B neighbour meet in the gap between them.
- Every other net's track runs symmetric about the centre line, and its trunk lies as near the centre line as it can. An unpaired bias net so never runs beside one half of a pair only.
- A supply track fills in as a flank where a channel has too few other nets.

`bakgain wiring` (`bakgain/wiring.py`) reads an extracted netlist and prints the mismatch of each of the six pairs below, the worst as `wiring_mismatch_pct`, and both totals. It refuses a missing file, a netlist without `ota`, a garbled wiring capacitor and a net of a pair without wiring capacitance. Sign-off runs it as the bench `wiring` for the row `wiring_match`, whose limit is in `signoff/mdac.toml`.

## Results

From one `signoff run signoff/mdac.toml` on this machine at commit df15bd7, on the sized point of this release.

| Check | Result |
|---|---|
| drc | no violation of the kit's deck (antenna and density rules not run) |
| lvs | 41 devices and 8 ports match |
| pex | 468.2 fF of wiring capacitance |
| area | 84.66 um by 64.99 um, 5502 um2 |

| Pair | p total (fF) | n total (fF) | Mismatch (%) | Mismatch at 96a9a55 (%) |
|---|---|---|---|---|
| inp, inn | 11.73 | 11.76 | 0.24 | 29.21 |
| fold_p, fold_n | 32.77 | 31.94 | 2.59 | 6.11 |
| first_p, first_n | 21.01 | 20.93 | 0.36 | 0.27 |
| outp, outn | 29.60 | 29.55 | 0.15 | 2.39 |
| top_p, top_n | 13.46 | 13.49 | 0.22 | 5.10 |
| zero_p, zero_n | 10.36 | 10.34 | 0.19 | 0.82 |

At 3e148e6, before the CMFB devices were resized, fold_p and fold_n were within 0.53 % and every other pair within 0.88 %. With the resized devices the fold pair runs 0.8 fF apart. We have not traced which stub moved. The rows of this run are in the note "Op-amp second cut".

The dummies and the balanced routing cost some speed. On the sized point of 96a9a55 the phase margin at ff_cold fell from 62.29 to 62.03 deg and the step error at ss_hot rose from 0.238 to 0.267 mV (sign-off runs at 96a9a55 and 3e148e6). The dummies alone (at cf4c118) take 0.13 deg and 0.009 mV of that. The rest comes from the wiring that the balanced routing adds, 406.9 fF at 96a9a55 against 457.1 fF at 3e148e6.

The extracted netlist has each finger as its own device (169 transistors against 33 in the schematic), so a transient on it runs about five times longer than on the schematic (4.7 s against 1.0 s for the cmfb bench at ss_hot, each run once through `bakgain.spice.run` on one core of this machine at 3e148e6).

## Special cases

- The planted faults of the sized point (`tests/faults/`) are drawn by the same generator in sign-off's copy, and `tests/test_layout.py` draws each of them.
- A unit of the input pair too narrow for the fixed stub points keeps its pins' whole ranges and balances less well. Drawn and extracted once each while the balanced router was written (no simulation, runs not kept and their commit not recorded), the two planted faults, the first cut and six changed sizes of the input pair, the drivers and the PMOS sources all stayed within 2 %, the narrowest units included.
- The extraction leaves each resistor body as a floating node (`net_...`, 15.0 fF to vss in all in the extraction of the sign-off run at df15bd7), so the simulations miss that capacitance. `bakgain wiring` counts their couplings to the pairs like any other.

