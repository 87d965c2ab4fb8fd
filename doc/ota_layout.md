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
- Each `_p` and `_n` half is the mirror image of the other about the cell's centre line, and so are their routes.
- Mirror devices of one group share the finger width and length of their unit.
- Each channel carries one Metal3 track per net, reached by Metal2 stubs from the device pins. Metal4 trunks join channels.
- A transistor's source strap runs out under its gate contacts, so a short device still has room for its source stub beside the drain stub.
- A stub with no room first moves the stubs in its way along their pins. If that fails, its device's slot (both halves of a pair together) grows by one wire pitch and the cell is drawn again, up to eight pitches. Past that the generator stops and names the device.
- A PMOS active may lie at most 20 um from its well tie, the kit's latch-up distance. A wider PMOS finger stops the generator with the device's name, since the sources band has no tie at the far end of a device.
- Capacitor plates come down through via stacks 0.8 um clear of the Metal5 plate edge.
- Each port is labelled once in the top cell, vdd and vss on Metal2 and the others on Metal3.

## Results

From one `signoff run signoff/mdac.toml` on this machine, on the sized point of this release.

| Check | Result |
|---|---|
| drc | no violation of the kit's deck (antenna and density rules not run) |
| lvs | 39 devices and 8 ports, circuits match uniquely |
| pex | 404.8 fF of wiring capacitance |
| area | 84.66 um by 65.96 um, 5584 um2 |

| Corner | dc_gain (dB) | phase_margin (deg) | supply_current (uA) | cm_settling (mV) |
|---|---|---|---|---|
| tt | 78.26 | 73.05 | 297.2 | 1.36 |
| ss_hot | 73.48 | 72.84 | 284.8 | 2.97 |
| ss_cold | 77.77 | 75.40 | 282.0 | 1.61 |
| ff_cold | 79.52 | 71.48 | 311.7 | 0.66 |

The extracted netlist has each finger as its own device (159 transistors against 39 in the schematic), so a transient on it runs about five times longer than on the schematic (12.3 s against 2.7 s for the cmfb bench at ss_hot, each run once through `bakgain.spice.run` on one core of this machine).

## Special cases

- The planted faults of the sized point (`tests/faults/`) are drawn by the same generator in sign-off's copy, and `tests/test_layout.py` draws each of them.
- The input pair has no dummy fingers.
- Wiring does not balance every differential net. Summing the extracted capacitances of the run above, inp carries 12.2 fF against 14.3 fF on inn, fold_p 26.1 fF against 28.8 fF on fold_n and first_p 23.9 fF against 22.4 fF on first_n. Unpaired bias nets run beside one half's track.

