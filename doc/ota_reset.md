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

The first-stage common mode sits at 0.535 V at ss_cold and 0.574 V at ss_hot in the step bench at the end of sampling, so the NMOS has about 0.55 V of gate drive at ss_cold and the PMOS little more than its threshold. We ran the step bench with the gate at several sizes and a fixed input offset of plus and minus 9 mV, about three sigma (section Offset), on the schematic of the sized point of ce39dad (Miller 16.5 um square, nulling resistor 18 um, 16 load fingers), changing only the reset groups. The runs used a script outside the project, not kept.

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
- On an extracted netlist each finger is its own device and is mapped to its instance as the saturation check does. Each finger then draws its own dl and dw, so the dl term averages down and the dw term grows, and the sigma differs a little from the schematic's.
- `bakgain offset SIZING --samples 40` compares the estimate at tt with `benches/offset.sp`, the loop bench's DC circuit with its 1/2 feedback, run once for each of the seeds 1 to 40 with the kit's MOS, resistor and capacitor mismatch on the schematic. On the sized point of c12f053 the 40 samples gave a sigma of 3.037 mV (mean −0.314 mV) against the estimate's 3.312 mV, 9.0 % high. A 40-sample sigma is itself uncertain by about 11 %. `tests/test_offset.py` holds the two within 25 %.
- `cmfb_sink` dominates, at 2.67 mV of the 3.31 mV at tt. It is 2 / 0.5 um in 4 fingers, 1 um2, and carries part of the folding current at the kit's larger NMOS mismatch. This is the hazard of review R19, where an area objective shrinks exactly these sinks.

## Offset case

`bakgain offset SIZING --case` runs the step bench at plus and minus three sigma of input offset and keeps the worse sign. Under signoff it runs as the command bench `offset` on the extracted netlist at each locked corner, and our own row offset_step_error holds the worse sign to 0.35 mV, the step bench's own row. The sizer will use the same case.

We ran the case once on the schematic of c12f053 with two copies of the step bench, one that opens the reset 10 ns before amplify and one that holds it open (a script outside the project, not kept). `tests/test_offset.py` holds the held-open copy to a miss of the row at ss_hot.

| Corner | Bench | 3 sigma (mV) | step_error, no offset (mV) | +3 sigma (mV) | −3 sigma (mV) |
|---|---|---|---|---|---|
| tt | as built | 9.94 | 0.064 | 0.067 | 0.061 |
| tt | opened 10 ns early | 9.94 | 0.064 | 0.056 | 0.073 |
| tt | held open | 9.94 | 0.064 | 0.006 | 0.464 |
| ss_hot | as built | 9.27 | 0.292 | 0.307 | 0.278 |
| ss_hot | opened 10 ns early | 9.27 | 0.291 | 0.268 | 0.317 |
| ss_hot | held open | 9.27 | 0.291 | 0.045 | 1.883 |

- Opened 10 ns early, the reset lets the offset build up again and costs 0.010 mV at ss_hot on the worse sign, as review R18 foresaw for a node of this capacitance.
- Held open, the first stage rails and the worse sign misses the row six times over at ss_hot.

## Phase margin over mismatch

At ff, 85 C, 1.32 V with res wcs and cap bcs (now the locked corner ff_hot_hv) 12 of 40 fresh samples of the second cut fell below 60 deg (review R17). Our own row phase_margin_mc runs the loop bench over 40 fixed-seed samples at ff_cold and ff_hot_hv and holds every sample to 60 deg.

We mended the compensation within the current budget. Each line changes the sized point of 9d559d8 (the second cut with the reset) and gives the schematic at the corners named, one ngspice run a bench and corner through `bakgain.spice.run`, with the sized point edited by a script outside the project, not kept.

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
- The layout's reset costs the margin about 0.8 deg at ff_hot_hv, since `first_p` and `first_n` now also run down to the loads band (note "Op-amp layout", section Reset). With the Miller and nulling change alone the extracted op-amp kept 60.45 deg at ff_hot_hv and its least sample 60.07 deg (signoff run at 533adff). We so added a 17th load finger for 11 uA, which gives the least sample a degree of room.

| Group | Second cut | This release |
|---|---|---|
| miller | 17 um square | 16.5 um square |
| nulling | 1 / 14 um | 1 / 18 um |
| load | 48 / 2 um, 16 fingers | 51 / 2 um, 17 fingers |
| reset_nmos | | 2 / 0.3 um, 1 finger |
| reset_pmos | | 4 / 0.3 um, 1 finger |

## Feedback-factor probe

The step bench's feedback-factor probe used to take its operating point with only 1 GOhm from each summing node to vcmi, so the op-amp ran open at DC and an offset railed it. The probe now gives each capacitor a resistor of the same time constant (1 ms) and each summing node its sampled charge as a current. The DC point is then the amplify phase's own, with the differential loop closed. The resistors are 1e15 Ohm and the currents 0 A during the transient.

`tests/test_step.py` holds the probe's output to the transient's end value within 1 mV at tt. With 20 mV of offset the transient's output moves by the offset over the feedback factor and the probe's by twice the offset, since the gate capacitance keeps no charge at DC, and the feedback factor stays within 0.5 %.

## Resistor bodies

signoff's extraction leaves each resistor body as a floating node tied off by 1e15 Ohm, so no bench sees its capacitance. This stays open in `signoff/pending` as a fault of the tool. `bakgain bodies NETLIST --output FOLDER` stands in. It writes a copy of the extracted netlist in which each body's capacitors go to its resistor's two terminals, half to each, and runs the loop and cmfb benches at ff_cold and ss_hot on both netlists.

- A body belongs to the free resistor that couples most to it, settled one to one with the strongest claim first, and only when that coupling is at least 1.2 times the next free resistor's. The simpler rule of the strongest coupling alone gave one nulling resistor two bodies, since the `zero_n` wiring runs beside a sense resistor's body.
- A body's capacitor to one of its own resistor's terminals becomes half its value between the two terminals. The other half would join a net to itself and is dropped.

`bakgain bodies build/signoff/mdac/netlists/ota.spice --output build/bodies/final` on the extraction of the signoff run in `make` at c12f053 gave these figures.

| Corner | dc_gain (dB) | phase_margin (deg) | cm_settling (mV) | supply_current (uA) |
|---|---|---|---|---|
| ff_cold, as extracted | 79.80 | 63.24 | 0.69 | 323.2 |
| ff_cold, bodies split | 79.80 | 63.19 | 0.72 | 323.2 |
| ss_hot, as extracted | 73.58 | 66.05 | 0.92 | 295.4 |
| ss_hot, bodies split | 73.58 | 66.03 | 1.14 | 295.4 |

The bodies moved are 3.61 fF on each rppd and 5.60 fF on each rhigh. They cost 0.05 deg of phase margin and at most 0.22 mV of cm_settling, with the CM overshoot up from 33 % to 35 % at ff_cold.

## Results

From the `signoff run signoff/mdac.toml` in `make` on this machine at commit c12f053, on the extracted netlist.

| Corner | dc_gain (dB) | phase_margin (deg) | least phase_margin of 40 samples (deg) | supply_current (uA) | cm_settling (mV) | step_error (mV) | offset sigma (mV) | offset step_error +3 sigma (mV) | offset step_error −3 sigma (mV) | saturation_margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 77.36 | 65.31 | | 308.3 | 1.36 | 0.069 | 3.265 | 0.073 | 0.066 | 26.72 |
| ss_hot | 73.58 | 66.05 | | 295.4 | 0.92 | 0.307 | 3.026 | 0.323 | 0.292 | 23.42 |
| ss_cold | 75.83 | 67.85 | | 292.6 | 0.25 | 0.129 | 3.128 | 0.135 | 0.123 | 20.79 |
| ff_cold | 79.80 | 63.24 | 62.59 | 323.2 | 0.69 | 0.018 | 3.447 | 0.020 | 0.017 | 28.35 |
| ff_hot | 73.77 | 66.14 | | 308.0 | 1.58 | 0.235 | 3.154 | 0.249 | 0.223 | 21.19 |
| ff_hot_hv | 76.94 | 61.48 | 61.02 | 321.2 | 3.35 | 0.050 | 3.291 | 0.053 | 0.048 | 24.78 |

- wiring_match is 1.28 % (top), and the cell is 6234 um2 (note "Op-amp layout").
- Two more draws of the 40 samples, `signoff sim signoff/mdac.toml loop --seed 101` and `--seed 202` on the same netlist, gave least samples of 61.22 and 61.00 deg at ff_hot_hv.

## Weaknesses

- The step bench under mismatch misses our own 0.35 mV row. `signoff sim tests/cases/samples.toml step` on the extracted netlist of the sized point of c12f053, 40 samples at tt, ss_hot and ff_hot, gave 0.394 mV at ss_hot (sample 33), with 4 of the 40 samples at ss_hot over 0.35 mV, 0.302 mV at ff_hot and 0.092 mV at tt. The spread follows the time constant (5.15 to 5.41 ns at ss_hot) and not the offset, which the offset case covers. We take it to come from mismatch in the bias mirrors that set the tail current, but have not traced it. The miss stands in the pending row of settling_mc, which will judge the whole stage.
- The same case held cm_settling to 3.85 mV at ff_hot_hv over 40 samples (`signoff sim tests/cases/samples.toml cmfb`), against 3.35 mV without mismatch.
- The offset case keeps only 0.028 mV of room at ss_hot.
- The reset's NMOS sits in the loads band and doubles the wiring of `first_p` and `first_n`. A place in the channel the two nets already use would give back about 0.8 deg.
- The offset estimate leaves out the kit's threshold change with length, so its dl term is likely high.
- The body of each resistor goes to its owner by the strongest coupling, with a clear margin of 1.2 that is our own choice. The closest call on this netlist is 0.362 against 0.274 fF.
