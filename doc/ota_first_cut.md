# Op-amp first cut

## Design

The op-amp `ota` is a fully differential two-stage amplifier on sg13_lv devices. The sized point is `designs/adc10/sizing.toml`, and `bakgain/circuits/ota.py` turns it into `build/cells/ota.spice`. This note records the first cut. The sized point has since moved on, and the note "Op-amp second cut" gives what changed.

- First stage: a PMOS input pair (`input_p`, `input_n`) in its own well tied to `tail`, a long-channel PMOS tail, and a folded cascode with NMOS sinks, NMOS cascodes and a PMOS cascode load.
- Second stage: a class-A PMOS common-source driver on each side with an NMOS current-source load.
- Compensation: Miller capacitors on cap_cmim from each first-stage output to its output, each in series with an rppd nulling resistor.
- CMFB: two rhigh resistors, each bypassed by a cap_cmim capacitor, take the output average. An NMOS pair compares it with `vcm`, and a PMOS mirror and an NMOS diode drive a part of the folding sinks (`cmfb_sink`). One loop so sets the common mode of both stages. The mirror runs at twice the pair's branch current into a diode of twice the width, which puts the pole at `cmfb_gate` twice as high for the same loop gain.
- Bias: the 10 uA `ibias` current runs into an NMOS diode. Mirrors make the PMOS bias and the two cascode biases. The cascode gates come from long-channel diodes, so the devices under the cascodes keep about 0.1 V above their saturation voltage.

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | in | differential input |
| outp, outn | out | differential output |
| vcm | in | output common-mode reference |
| ibias | in | 10 uA reference current, sunk by the cell |
| vdd, vss | supply | 1.2 V and ground |

The input common mode `vcmi` is 0.3 V, recorded in the sized point. It leaves 0.3 V across the tail at ss_cold, where the PMOS pair needs the most gate voltage.

## Hand calculation

Currents are set in units. An NMOS finger of 3 um by 2 um carries 5 uA and a PMOS finger of 3 um by 1 um carries 2.5 uA, both at a gm/ID of about 12.

| Branch | Current (uA) |
|---|---|
| tail | 30 |
| PMOS cascode branches, 2 x 17.5 | 35 |
| second stage, 2 x 80 | 160 |
| CMFB tail and mirror | 20 |
| bias branches from vdd | 20 |
| reference into ibias | 10 |
| total | 275 |

Speed. The input pair runs at 15 uA a side at a gm/ID of about 17, so gm1 is about 255 uS. Each Miller capacitor is 19 um square, 1.5 fF/um2 times 361 um2 plus 40 aF/um times 76 um, which is 0.545 pF. The open-loop GBW is then gm1 / (2 pi Cc) = 74 MHz, and the loop crossover at a feedback factor of 0.49 is about 36 MHz.

Phase margin. Each output drives 2 pF plus the 0.5 pF of the feedback pair, about 2.6 pF with wiring. For 60 degrees with room for the folding pole we place the output pole at 2.2 times the crossover, so gm2 = 2 pi x 2.2 x 36 MHz x 2.6 pF = 1.29 mS. At a gm/ID of 15 that takes 86 uA, and we take 16 load fingers (80 uA). The margin binds at ff_cold, where gm rises and cap_cmim is 10 % low.

Nulling resistor. 1/gm2 is 0.77 kOhm. We add 2.9 kOhm to put the left-half-plane zero near 100 MHz, close to the output pole. The rppd resistor is 1 um wide and 14 um long (3.6 kOhm plus its heads).

DC gain. We read gm/gds of each device from one operating point of the schematic at tt (an `op` through `bakgain.spice.run`, not kept). On the NMOS side of the first-stage output the cascode has a gm/gds of 24 over about 65 kOhm below it, about 1.5 MOhm, and the PMOS side is higher. So the first stage gives about 300 (50 dB). The second stage gives 1.3 mS times 57 kOhm, 39 kOhm and the 100 kOhm sense resistors in parallel, about 24 (28 dB). The total of about 78 dB leaves room for the 70 dB row at ss_hot, where the output resistances fall.

## Hazards of the plan

- Bias lines. All NMOS mirror gates share the `ibias` line, about 2 pF behind the 8 kOhm of the reference diode. The outputs reach it only through the gate-drain capacitance of the loads, and the cmfb bench shows it recovering within the row. No bypass capacitor was needed.
- Cascode current. Each PMOS cascode branch carries 7 units (17.5 uA) against half the tail (15 uA), so the first stage slews at the tail current over Cc.
- Nulling resistor. The rppd resistor above is in series with each Miller capacitor.
- Tail length. The tail is 1 um long, nearly eight times the minimum.
- Second DC state. The case `tests/cases/startup.sp` starts every node at 0 V and at vdd, at each corner, and `tests/test_startup.py` checks that both runs end at the operating point.

## Results

Schematic figures, from `signoff sim signoff/mdac.toml loop --schematic --corner C` and the same for `cmfb`, on this machine.

| Corner | dc_gain (dB) | phase_margin (deg) | supply_current (uA) | cm_settling (mV) | gbw (MHz) | loop crossover (MHz) | first-stage CM (V) |
|---|---|---|---|---|---|---|---|
| tt | 78.3 | 73.5 | 297.2 | 0.74 | 69.3 | 31.8 | 0.741 |
| ss_hot | 73.5 | 73.3 | 284.8 | 1.26 | 52.3 | 23.9 | 0.606 |
| ss_cold | 77.8 | 75.9 | 282.0 | 0.73 | 63.3 | 29.4 | 0.562 |
| ff_cold | 79.5 | 71.9 | 311.7 | 0.43 | 86.3 | 39.6 | 0.896 |

The supply current runs 8 to 13 % above the unit count, since the mirrors' drains sit higher than their diodes. The figures after extraction are in `doc/ota_layout.md`.

### The CMFB mirror leg

The first layout, with the mirror leg at the pair's branch current, took cm_settling at ss_hot from 1.5 mV on the schematic to 4.0 mV after extraction (a whole `signoff run` on that layout), with 11 % overshoot. A common-mode loop probe on that extracted netlist (a voltage injection at the gate of `cmfb_sense`, run by hand and not kept) gave 58 degrees at 13 MHz against 68 degrees without the wiring capacitance. No single net held the loss, and `cmfb_gate` held the most (5 degrees). We tried changes by editing that extracted netlist by hand. Doubling the mirror and the diode gave 3.0 mV for 5 uA more supply current, and larger sense capacitors added little (2.8 mV with both at 12 um square). We took the doubling, and the sign-off run after it is in `doc/ota_layout.md`.

## Weaknesses

- The loop crossover at ss_hot is 24 MHz, below the 34 MHz that the plan's settling budget assumes. The settling row belongs to the residue stage, which is not built, so the sizer must revisit the speed there.
- At ff_cold the first-stage outputs sit at 0.9 V, and the PMOS cascode has 0.16 V across it against a saturation voltage of 0.165 V.
- The CMFB leaves a static output common-mode offset, from 29 mV below `vcm` at ff_cold to 14 mV above it at ss_hot (the loop bench's output_cm_v), as the plan expects of this loop.
