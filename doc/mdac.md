# Residue stage

## Design

The residue stage `mdac` is not built yet. The Bakgain architecture plan (section "Residue stage") describes it. This note holds the rules that the second review of the plan added, so that the stage and its benches are built to them.

## DAC selects

The stage does not gate its DAC selects. Its driver does.

| Port | Direction | Meaning |
|---|---|---|
| dp, dpb, dz, dzb, dn, dnb | in | one-hot DAC select (+1, 0, -1), gated by the driver |

- During each amplify phase exactly one of dp, dz and dn is high.
- That select opens just after pa ends, and before pr or ps closes.
- Outside amplify all three are low, so C1's outer plate never sees a DAC level while it samples.
- The residue bench drives the selects this way, and a case that holds a select high into pr must fail the bench.

## Residue bench

- The second amplify must move C1. Besides the three largest in-range steps, the bench runs sequences with a zero first residue (vin = +0.25 V with D = +1) and then forces the second code to +1 and to -1. Each gives a 0.5 V step, and both count in settle_error_mv.
- residue_error_mv gets a binding row against the ideal residue, at most 0.98 mV after the first amplify and 1.95 mV after the second.
- The capacitors start from the opposite full scale (held at -0.5 V before a +0.5 V input), never from an operating point taken in the sample phase, which would charge them fully.
- The sizer applies the residue_error_mv row to the input and resample switches.
