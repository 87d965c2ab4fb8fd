# Requirement solver

## Design

The solver turns a converter specification under `specs/` into the least that the residue stage must reach. `bakgain/requirements.py` derives each minimum again in its docstring, citing the thesis, Section 4.3 (Different non-linearities). `make requirements` runs it on every specification and writes `build/requirements/NAME.toml` for the sizer.

| Minimum | Set by | Judged at |
|---|---|---|
| sampling capacitance and the unit capacitor for noise | the noise row, kT/C referred to the stage input | the hottest corner |
| unit capacitor area for matching | the gain sigma row, passed by a 40-sample estimate with 95 % confidence | every corner |
| DC gain | the finite-gain error of the largest residue against half an LSB of the next cycle | every corner |
| closed-loop time constant, bandwidth, GBW and slew rate | slewing plus linear settling of the largest step to the settling row within the phase | the slowest corner |

A corner set is judged by its worst corner. The corners are the four ends of the specification's supply and temperature ranges. The slowest is the lowest supply, then the highest temperature.

## Specifications

| File | Bits | Settling error | Noise (rms) | Gain sigma |
|---|---|---|---|---|
| `specs/adc8.toml` | 8 | 2 mV | 1.6 mV | 0.002 |
| `specs/adc10.toml` | 10 | 0.5 mV | 0.4 mV | 0.0005 |
| `specs/adc12.toml` | 12 | 0.125 mV | 0.1 mV | 0.000125 |

All three share the 1.0 V differential full scale, the 12 MHz clock, the 40 ns phase, 1.08 to 1.32 V and 0 to 85 C. The 10-bit budgets are the locked rows, and `tests/test_requirements.py` holds them to the locked limits. The other two scale the 10-bit budgets by their LSB.

The feedback factor is 0.41, not the ideal 0.5, because the first-cut input pair adds about 0.1 pF a side (Bakgain architecture, Budgets). The slewing knee takes the first cut's input pair at a gm/ID of 17 (Op-amp first cut, Hand calculation).

## Results

`make requirements` at commit c2c56f8 printed these minimums.

| Minimum | adc8 | adc10 | adc12 |
|---|---|---|---|
| sampling capacitance, C1 + C2 a side | 3.9 fF | 61.8 fF | 989.0 fF |
| unit capacitor for noise | 1.9 fF | 30.9 fF | 494.5 fF |
| unit capacitor area for matching | 8.7 um2 | 139.9 um2 | 2238.9 um2 |
| unit capacitor | 13.6 fF | 211.8 fF | 3365.9 fF |
| DC gain | 49.89 dB | 61.93 dB | 73.97 dB |
| closed-loop time constant | 7.007 ns | 5.638 ns | 4.716 ns |
| closed-loop bandwidth | 22.71 MHz | 28.23 MHz | 33.75 MHz |
| GBW | 55.40 MHz | 68.85 MHz | 82.31 MHz |
| slew rate | 41.0 V/us | 50.9 V/us | 60.8 V/us |

Matching sets the unit capacitor at every resolution. At 12 bits it asks for 3.4 pF a unit, seven times the kT/C minimum. The capacitor-scaling paper, Section II (Background), notes that above about 11 bits converters meet matching by calibration instead. The 12-bit point keeps its misses listed.

### Against the plan's budgets

| Figure | Plan or first cut | Solver, adc10 |
|---|---|---|
| unit capacitor area | at least 140 um2 (Bakgain architecture, Tool flow) | 139.9 um2 |
| unit capacitor | about 0.21 pF | 211.8 fF |
| DC gain | the locked row, at least 70 dB | 61.93 dB |
| time constant | at most 5.6 ns with the switches still to come (Bakgain architecture, Budgets) | 5.638 ns before the switches |
| GBW at ss_hot | 52.3 MHz on the first-cut schematic (Op-amp first cut, Results) | 68.85 MHz |

The first-cut op-amp is about a quarter short of the GBW minimum at its slowest corner. That agrees with the charge-transfer step that missed the settling limit at ss_hot (Bakgain architecture, Budgets). The second cut reaches 65.4 MHz at ss_hot after extraction, still below the minimum, and meets the step with a feedback factor of 0.447 where the solver takes 0.41 (Op-amp second cut, Results).

## The thesis's 12-bit gain

The thesis asks for 72 dB in one place and 74 dB in another (Section 5.4.2). We follow its derivation of Section 4.3.3. The gain error 1/(beta A) of the largest residue, Vref, stays within half an LSB of the next cycle, which gives A >= 2^(N-1)/beta. With the ideal beta of 1/2 that is 72.2 dB for 12 bits, the thesis's 72 dB. The same bound at the output is our residue_error row. The same formula gives 74.0 dB at beta = 0.41, but this copy of the thesis does not say what its 74 dB assumes. Its op-amp gives 77 dB at typical (the thesis, Abstract), 4.8 dB above the requirement, and 66 dB and 69 dB at its worst corners, below it. `tests/test_requirements.py::test_thesis_twelve_bit_gain` holds these numbers.

## Weaknesses

- The noise minimum gives the whole noise row to the sampled part. It is a true floor and no design value, since the amplify phase takes its own share, which only the noise bench judges.
- The noise minimum is a capacitance at typical. The cap_cmim bcs corner draws up to 10 % less for the same area.
- The slewing knee and the feedback factor come from the first-cut op-amp, not from the gm/ID tables. So the settling minimum is the same at every corner and is only named at the slowest one.
- A phase is refused as too short only when the closed-loop bandwidth it needs reaches the fT of the kit's fastest device, which is a generous bound.
