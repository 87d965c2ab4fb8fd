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
- Capacitor plates come down through via stacks 0.8 um clear of the Metal5 plate edge.
- Each port is labelled once in the top cell, vdd and vss on Metal2 and the others on Metal3.

## Results
