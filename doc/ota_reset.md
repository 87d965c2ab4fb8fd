# Op-amp first-stage reset

## Design

During input sampling the residue stage shorts the op-amp's outputs together. That keeps the common-mode loop closed but leaves the differential loop open, so the op-amp's offset times its first-stage gain drives the first stage towards a rail (review R16). The op-amp therefore takes a first-stage reset, a transmission gate across `first_p` and `first_n`.

| Port | Direction | Meaning |
|---|---|---|
| rs | in | high from the start of input sampling until the rising edge of amplify |
| rsb | in | the complement of rs |

| Instance | Device | Drain | Gate | Source | Bulk | Size |
|---|---|---|---|---|---|---|
| reset_nmos | sg13_lv_nmos | first_p | rs | first_n | vss | 2 / 0.3 um, 1 finger |
| reset_pmos | sg13_lv_pmos | first_p | rsb | first_n | vdd | 4 / 0.3 um, 1 finger |

- The gate opens on the rising edge of amplify and not before. Opened earlier, the first stage builds its offset up again through the non-overlap gap (review R18).
- Both halves of the gate see the same nets, so its channel charge lands on `first_p` and `first_n` alike. The common-mode loop takes it out within amplify.
- The benches that judge the op-amp alone (loop, cmfb, saturation, start-up) hold rs at vss and rsb at vdd. The saturation check leaves the two switches out, since they are open there.

## Sizing the gate

The first-stage common mode sits at 0.535 V at ss_cold and 0.574 V at ss_hot in the step bench at the end of sampling, so the NMOS has about 0.55 V of gate drive at ss_cold and the PMOS little more than its threshold. We ran the step bench with the gate at several sizes and a fixed input offset of plus and minus 9 mV, about three sigma (section Offset), on the schematic of the sized point below. The runs used a script outside the project, not kept.

| Gate | Corner | first_p − first_n at the end of sampling, +9 mV (mV) | step_error at +9 mV (mV) | step_error at −9 mV (mV) |
|---|---|---|---|---|
| 0.15 um wide, 0.3 um long (almost none) | ss_cold | −116.8 | 0.074 | 0.175 |
| 0.15 um wide, 0.3 um long (almost none) | ss_hot | −76.1 | 0.217 | 0.346 |
| nmos 1 / 0.13 um, pmos 2 / 0.13 um | ss_cold | −57.1 | 0.094 | 0.134 |
| nmos 1 / 0.13 um, pmos 2 / 0.13 um | ss_hot | −13.7 | 0.275 | 0.269 |
| nmos 2 / 0.3 um, pmos 4 / 0.3 um (kept) | ss_cold | −6.0 | 0.116 | 0.107 |
| nmos 2 / 0.3 um, pmos 4 / 0.3 um (kept) | ss_hot | −4.4 | 0.285 | 0.259 |
| nmos 2 / 0.5 um, pmos 4 / 0.5 um | ss_cold | −6.0 | 0.117 | 0.107 |
| nmos 2 / 0.5 um, pmos 4 / 0.5 um | ss_hot | −5.3 | 0.284 | 0.260 |

- At minimum length and about the same W / L the gate leaves ten times more across the first stage at ss_cold, since the kit's threshold falls with length (Bakgain architecture, Specification).
- 0.3 um and 0.5 um hold the first stage within 6 mV. We keep 0.3 um for its smaller gate charge.

## Offset

`bakgain offset SIZING` prints the op-amp's input-referred offset sigma at each locked corner, with each group's part. It builds the sized point's netlist, takes gm and Id of each device from the loop bench's operating point, and refers each device's drain-current error to the input through gm of one input device.

- Each device's current error comes from the kit's mismatch parameters, read from the kit's own mismatch file: delvto through gm and factuo as a relative current, both over the square root of W L, and dw and dl as Id dw / W and Id dl / L.
- It takes the input pair, the folding sinks (`sink` and `cmfb_sink`) and the PMOS loads (`psource`), both halves of each. The cascodes, the tail, the second stage and the CMFB pair reach the input through a gain and are left out.
- On an extracted netlist each finger is its own device and is mapped to its instance as the saturation check does.

## Offset case

`bakgain offset SIZING --case` runs the step bench at plus and minus three sigma of input offset and keeps the worse sign. Under signoff it runs as the command bench `offset` on the extracted netlist at each locked corner, and our own row offset_step_error holds the worse sign to 0.35 mV, the step bench's own row. The sizer will use the same case.

## Phase margin over mismatch

At ff, 85 C, 1.32 V with res wcs and cap bcs (now the locked corner ff_hot_hv) 12 of 40 fresh samples of the second cut fell below 60 deg (review R17). Our own row phase_margin_mc runs the loop bench over 40 fixed-seed samples at ff_cold and ff_hot_hv and holds every sample to 60 deg.

We mended the compensation within the current budget. Each line is the schematic at the worst corner, one ngspice run a bench and corner through `bakgain.spice.run`, with the sized point edited by a script outside the project, not kept.

| Change | phase_margin at ff_hot_hv (deg) | phase_margin at ff_cold (deg) | step_error at ss_hot (mV) | supply at ff_cold (uA) |
|---|---|---|---|---|
| second cut with the reset | 61.03 | 62.88 | 0.250 | 312.0 |
| nulling resistor 15 um | 62.03 | 63.98 | 0.295 | 312.0 |
| nulling resistor 16 um | 63.00 | 65.04 | 0.345 | 312.0 |
| Miller 17.5 um square | 63.04 | 64.98 | 0.428 | 312.0 |
| 17 load fingers | 62.14 | 63.92 | 0.272 | 323.2 |
| 18 load fingers | 63.17 | 64.90 | 0.294 | 334.3 |
| Miller 16.5 um square, 18 load fingers, nulling 15 um | 62.05 | 63.77 | 0.196 | 334.3 |
| Miller 16.5 um square, nulling 17 um | 61.74 | 63.74 | 0.232 | 312.0 |
| Miller 16 um square, nulling 18 um | 60.31 | 62.24 | 0.150 | 312.0 |
| Miller 16.5 um square, nulling 18 um (kept) | 62.62 | 64.66 | 0.271 | 312.0 |

- The nulling resistor buys phase margin and costs settling, and a smaller Miller capacitor buys settling and costs phase margin. Together they move the margin by 1.6 deg at the cost of 0.02 mV of step error, with no more current.
- More second-stage current raises the margin too, but 18 load fingers take 22 uA of the 38 uA left under the supply row.

## Feedback-factor probe

The step bench's feedback-factor probe used to take its operating point with only 1 GOhm from each summing node to vcmi, so the op-amp ran open at DC and an offset railed it. The probe now gives each capacitor a resistor of the same time constant (1 ms) and each summing node its sampled charge as a current. The DC point is then the amplify phase's own, with the differential loop closed. The resistors are 1e15 Ohm and the currents 0 A during the transient.

`tests/test_step.py` holds the probe's output to the transient's end value within 1 mV at tt. With 20 mV of offset the transient's output moves by the offset over the feedback factor and the probe's by twice the offset, since the gate capacitance keeps no charge at DC, and the feedback factor stays within 0.5 %.

## Resistor bodies

signoff's extraction leaves each resistor body as a floating node tied off by 1e15 Ohm, so no bench sees its capacitance. This stays open in `signoff/pending` as a fault of the tool. `bakgain bodies NETLIST --output FOLDER` stands in. It writes a copy of the extracted netlist in which each body's capacitors go to its resistor's two terminals, half to each, and runs the loop and cmfb benches at ff_cold and ss_hot on both netlists.

- A body belongs to the free resistor that couples most to it, settled one to one with the strongest claim first, and only when that coupling is at least 1.2 times the next free resistor's. The simpler rule of the strongest coupling alone gave one nulling resistor two bodies, since the `zero_n` wiring runs beside a sense resistor's body.
- A body's capacitor to one of its own resistor's terminals becomes half its value between the two terminals. The other half would join a net to itself and is dropped.
