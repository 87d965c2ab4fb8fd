# Op-amp layout

## Design

`bakgain/layout/ota.py` draws `build/gds/ota.gds` with KLayout and the kit's SG13_dev PCells. Sizes come from the sized point through `bakgain.sizing`, and the connections from the generated schematic `build/cells/ota.spice`. The generator refuses a netlist instance it has no place for and a size that differs from the sized point, and then writes no GDS.

The cell is built in bands from the bottom up, each a row of devices on either side of a supply rail, with a routing channel between bands.

| Band | Rail | Devices |
|---|---|---|
| loads | vss | `load_p`, `load_n`, and the reset's NMOS between them |
| mirrors | vss | the folding and CMFB sinks, the bias mirrors and the CMFB pair below the rail; the NMOS cascodes, the input pair and the bias diodes above it |
| sources | vdd | the drivers, the PMOS cascodes, the CMFB loads and the reset's PMOS below the rail; the PMOS sources, the tail and the bias sources above it |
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

## Reset

The first-stage reset is a transmission gate across `first_p` and `first_n`: `reset_nmos` with its gate on `rs` and `reset_pmos` with its gate on `rsb`, sized by the groups `[ota.reset_nmos]` and `[ota.reset_pmos]`.

- Each device joins the two halves of a pair, so neither can be the mirror image of a device on the other side. Each sits with its middle on the centre line instead, and a half that runs to it runs the same way on the other side.
- `reset_pmos` sits in the sources band's lower row and reaches the channel between the mirrors and sources bands, which carries `first_p` and `first_n` from the NMOS and PMOS cascodes and the drivers. It stands among the CMFB loads, with `cmfb_load_sense` and `cmfb_load_reference` on its left and `cmfb_mirror` on its right. Those three are not one width on both sides, so the narrower side gets the room it lacks next to the reset, and the rest of the row stays symmetric.
- The input pair holds the centre line of the mirrors band's upper row, the one substrate row that faces that channel. `reset_nmos` so sits in the loads row, between `load_p` and `load_n`, and reaches the channel between the loads and mirrors bands. `first_p` and `first_n` so run in that channel too, and their Metal4 trunks run on down to it.
- Each device is drawn as a switch part (`switch` in `bakgain/layout/cells.py`). Its drain strap rises clear of the gate contacts, and the drain and source straps both run out past the gate contacts to stub points one wire pitch beyond them, the drain's on the left and the source's on the right. The two stubs so lie on either side of the centre line as mirror images, and each half keeps its own shared track. The gate's stub lands on the drain's side.
- The drain strap lies next to the channel and the source strap next to the rail, so the source's stub is longer by about a finger's width. `reset_nmos` has `first_p` on its drain strap and `reset_pmos` has `first_n` on its (it is drawn mirrored), so each half has one short and one long stub, one gate stub beside it and one strap beside a rail. What is left is the difference between the two devices' finger widths, and with an even number of fingers the source strap's one strip more.
- A stub of a switch with no room moves both of its stub points out by half a wire pitch, so the part grows about its middle and stays on the centre line.
- The generator stops when a reset device does not join the two halves of a differential net.

## Wiring balance

We hold the wiring capacitance of the two halves of each differential pair of nets equal by construction, so that a new sized point keeps the balance. A net's total is the sum of every wiring capacitor of the extracted netlist that touches it. The mismatch is the difference of the two totals over the smaller one.

- The halves of a pair whose spans stay on their own sides share one track as mirror images, with mirror-image stubs and trunks.
- The nets of the ABBA pair (`inp` and `inn`, `fold_p` and `fold_n`) cross the centre line and need a track each. Their tracks run symmetric about the centre line, nested as `fold_p`, `inp`, `inn`, `fold_n` between two flanking tracks that run the block's whole width. Each half so has neighbours of the same length.
- The block lies next to the input pair's band, so its stubs cross no other track. As the flank next to the pair we take a net with no stub from the far band, and as the far flank one with no stub from the pair's band, where the channel has them. No other stub then runs beside the block's stubs.
- Each stub and trunk of a nested pair runs on to the farther of its pair's two tracks, so both halves have the same lengths and cross the same tracks.
- Each unit of the input pair has its stubs at the same fixed points, with source and drain a wire pitch apart about its middle. The gate stubs of an A unit and its B neighbour meet in the gap between them.
- Every other net's track runs symmetric about the centre line, and its trunk lies as near the centre line as it can. An unpaired bias net so never runs beside one half of a pair only.
- The reset's devices balance each other, as in the section "Reset".
- A supply track fills in as a flank where a channel has too few other nets.

`bakgain wiring` (`bakgain/benches/wiring.py`) reads an extracted netlist and prints the mismatch of each of the six pairs below, the worst as `wiring_mismatch_pct`, and both totals. It refuses a missing file, a netlist without `ota`, a garbled wiring capacitor and a net of a pair without wiring capacitance. Sign-off runs it as the bench `wiring` for the row `wiring_match`, whose limit is in `signoff/mdac.toml`.

## Results

From `make views`, `signoff run signoff/mdac.toml --only drc,lvs,pex --out build/signoff-layout` and `.venv/bin/python -m bakgain wiring build/signoff-layout/netlists/ota.spice` on this machine at commit 30c4307, on the sized point of this release (reset NMOS 2/0.3 um and PMOS 4/0.3 um, one finger each). The right-hand column is from the whole `signoff run` at df15bd7, before the reset.

| Check | Result | At df15bd7 |
|---|---|---|
| drc | no violation of the kit's deck (antenna and density rules not run) | the same |
| lvs | 43 devices and 10 ports match | 41 devices and 8 ports |
| pex | 479.9 fF of wiring capacitance | 468.2 fF |
| area | 88.17 um by 67.07 um, 5914 um2 | 84.66 um by 64.99 um, 5502 um2 |

| Pair | p total (fF) | n total (fF) | Mismatch (%) | Mismatch at df15bd7 (%) |
|---|---|---|---|---|
| inp, inn | 8.46 | 8.45 | 0.16 | 0.24 |
| fold_p, fold_n | 28.41 | 28.50 | 0.32 | 2.59 |
| first_p, first_n | 41.10 | 41.06 | 0.09 | 0.36 |
| outp, outn | 27.53 | 27.61 | 0.28 | 0.15 |
| top_p, top_n | 14.18 | 14.01 | 1.18 | 0.22 |
| zero_p, zero_n | 9.49 | 9.51 | 0.17 | 0.19 |

- The reset roughly doubles the wiring of `first_p` and `first_n`, from 21.0 to 41.1 fF each. Each half now runs to the centre line in two channels, and its trunk runs on down through the mirrors band.
- The input pair's nets and the fold nets have less wiring than at df15bd7 because the input pair is no longer spread. Without the reset, the gate stubs of the CMFB loads meet the input pair's fixed stubs in the channel above the pair. The CMFB loads then widen to the limit of eight pitches (4.16 um) and the input pair spreads by 3.12 um. With the reset PMOS beside them, the loads widen by 3.12 um and the pair not at all. We found this with a build of the generator of da49ebb on the netlist without the reset, which printed the widening of each pass (run by hand, not kept).
- top_p and top_n are 0.17 fF apart. `cmfb_gate` alone couples 0.39 fF to `top_p` against 0.09 fF to `top_n`: its stub from `cmfb_diode`, which stands left of the NMOS cascodes only, now crosses the track of `top_p`, since the reset PMOS moved the PMOS cascodes out. Its coupling to vss offsets some of that.

The layout follows the reset's sizes from the sized point. These runs used the same commands at 30c4307, each with a copy of the sized point that differs only in the reset groups, given as `make views SIZING=...`, and each with its own `--out`:

| reset_nmos | reset_pmos | drc | lvs | Area (um2) | first mismatch (%) | Worst pair (%) |
|---|---|---|---|---|---|---|
| 2/0.3 um, 1 finger | 4/0.3 um, 1 finger | clean | 43 devices and 10 ports match | 5914 | 0.09 | top 1.18 |
| 4/0.5 um, 2 fingers | 8/0.5 um, 2 fingers | clean | 43 devices and 10 ports match | 5940 | 2.32 | first 2.32 |
| 1/0.13 um, 1 finger | 2/0.13 um, 1 finger | clean | 43 devices and 10 ports match | 5902 | 0.46 | top 0.93 |

With two fingers, the source strap has two strips against the drain strap's one, and the PMOS's fingers are twice the NMOS's. `first_p` then couples 5.38 fF to vdd against 3.72 fF for `first_n`, and `first_n` 6.94 fF to vss against 6.12 fF. We tried drawing both switches with the drain strap at the height of the wider finger: that brought the two-finger case only to 1.9 %, made the one-finger cases worse (0.27 and 0.98 %) and added about 2 % of area, so it is not in the generator. At the two-finger size the PMOS's stubs first met the input pair's fixed stubs, and the switch grew by 2.6 um, its stubs 1.3 um further out each.

From the whole `signoff run signoff/mdac.toml --out build/signoff-full` at 30c4307, the extracted op-amp's phase margin at ff_hot_hv is 59.14 deg, under its 60. We ran that run's loop deck again with ngspice by hand at ff_hot_hv (runs not kept). With every wiring capacitor of `first_p` and `first_n` scaled so that each net totals 21.0 fF, as before the reset, the margin is 59.92 deg. On the schematic it is 61.03 deg. The reset's wiring so costs about 0.8 deg at that corner.

On the final sized point of this release (Miller 16.5 um square, nulling resistor 18 um, 17 load fingers, note "Op-amp first-stage reset") the whole `signoff run signoff/mdac.toml` in `make` at c12f053 gave clean drc, 43 devices and 10 ports matched by lvs, 484.1 fF of wiring, 92.93 um by 67.08 um (6234 um2), and a worst pair of 1.28 % (top, 13.42 against 13.25 fF). `first_p` and `first_n` carry 41.15 and 41.11 fF.

The dummies and the balanced routing cost some speed. On the sized point of 96a9a55 the phase margin at ff_cold fell from 62.29 to 62.03 deg and the step error at ss_hot rose from 0.238 to 0.267 mV (sign-off runs at 96a9a55 and 3e148e6). The dummies alone (at cf4c118) take 0.13 deg and 0.009 mV of that. The rest comes from the wiring that the balanced routing adds, 406.9 fF at 96a9a55 against 457.1 fF at 3e148e6.

The extracted netlist has each finger as its own device (169 transistors against 33 in the schematic), so a transient on it runs about five times longer than on the schematic (4.7 s against 1.0 s for the cmfb bench at ss_hot, each run once through `bakgain.spice.run` on one core of this machine at 3e148e6).

## Special cases

- The planted faults of the sized point (`tests/faults/`) are drawn by the same generator in sign-off's copy, and `tests/test_layout.py` draws each of them.
- `tests/test_layout.py` checks that each reset device's active has its middle on the centre line, on the sized point and on the two other reset sizes of the table above.
- A unit of the input pair too narrow for the fixed stub points keeps its pins' whole ranges and balances less well. Drawn and extracted once each while the balanced router was written (no simulation, runs not kept and their commit not recorded), the two planted faults, the first cut and six changed sizes of the input pair, the drivers and the PMOS sources all stayed within 2 %, the narrowest units included.
- The extraction leaves each resistor body as a floating node (`net_...`, 15.0 fF to vss in all in the extraction of the sign-off run at df15bd7), so the simulations miss that capacitance. `bakgain wiring` counts their couplings to the pairs like any other, and `bakgain bodies` runs the loop and cmfb benches with each body split onto its resistor's terminals (note "Op-amp first-stage reset", section Resistor bodies).

