# gm/ID tables

## Design

The tables hold what the first guess and the sizer read of the kit's two core devices, sg13_lv_nmos and sg13_lv_pmos. `make tables` sweeps each device with ngspice at every locked corner and writes one table a device and corner into `build/gmid/`, with a figure of each device at tt. `bakgain/gmid/` reads them.

| Sweep | Values |
|---|---|
| L | 0.13, 0.2, 0.3, 0.5, 1 and 2 um |
| VDS, a magnitude | 0.1 to 0.8 V in steps of 0.1 V |
| VGS, a magnitude | 0 V to the corner's supply in steps of 10 mV |
| VSB | 0 |
| W | 5 um, one finger |
| corners | the locked corners, each with its model section, supply and temperature |

Each length at each corner is one ngspice run with its own folder under `build/gmid/runs/`, on one thread. The runs are spread over the cores the process may use.

| Column | Quantity | Unit |
|---|---|---|
| `id_w` | ID/W | A/m |
| `gm_id` | gm/ID | 1/V |
| `gm_gds` | gm/gds | |
| `ft` | gm / (2 pi Cgg) | Hz |
| `cgg_w` | Cgg/W with Cgg = cgg + cgsol + cgdol | F/m |
| `cdd_w` | Cdd/W with Cdd = cdd + cgdol + cjd | F/m |
| `vgs`, `vth`, `vdsat` | VGS, threshold, saturation voltage | V |

- Cgg includes both overlaps, because at L = 0.13 um they outweigh the intrinsic part (IHP SG13G2 notes, ngspice).
- Cdd is the drain's load with the gate and source at AC ground. Its junction part takes the kit's drain area of a single finger, so a shared drain of several fingers has less.
- PMOS figures are magnitudes. The kit reports PMOS ids, gm, vth and vdss as magnitudes, and `bakgain/gmid/sweep.py` turns the node voltages in one place.

## Reading a table

`gmid.load(device, corner).at(gm_id, l, vds)` gives every column at one point. On each swept curve it reads only the branch from the gm/ID peak upward in VGS, where gm/ID falls steadily. Between grid values it interpolates linearly in VDS and in log L. ID/W, gm/gds, fT, Cgg/W and Cdd/W are interpolated as logarithms, since they scale as powers of L. A point outside the swept L or VDS, or a gm/ID above the curve's peak or below its value at full VGS, is refused with an error that names the limit. A table that is missing, garbled, short of a curve, or made for another kit, device or corner is refused whole.

`bakgain lookup DEVICE --gm-id 12 --length 0.5e-6 --vds 0.6` prints one point.

## Results

`make tables` at commit dc7a927 gave these figures at tt, |VDS| = 0.6 V and gm/ID = 12 /V.

| Device | L | VGS | gm/gds | fT |
|---|---|---|---|---|
| sg13_lv_nmos | 0.13 um | 0.536 V | 17.6 | 15.9 GHz |
| sg13_lv_nmos | 0.5 um | 0.390 V | 26.4 | 2.98 GHz |
| sg13_lv_nmos | 1 um | 0.362 V | 32.6 | 0.88 GHz |
| sg13_lv_pmos | 0.13 um | 0.531 V | 17.7 | 9.07 GHz |
| sg13_lv_pmos | 0.5 um | 0.492 V | 96.7 | 0.75 GHz |
| sg13_lv_pmos | 1 um | 0.483 V | 160 | 0.21 GHz |

The same run at L = 0.5 um, |VDS| = 0.4 V and gm/ID = 12 /V over the corners:

| Corner | NMOS VGS | NMOS gm/gds | NMOS fT | PMOS VGS | PMOS gm/gds | PMOS fT |
|---|---|---|---|---|---|---|
| tt | 0.398 V | 21.5 | 2.92 GHz | 0.493 V | 61.9 | 0.73 GHz |
| ss_hot | 0.384 V | 19.5 | 2.02 GHz | 0.486 V | 69.9 | 0.57 GHz |
| ss_cold | 0.472 V | 22.0 | 3.41 GHz | 0.559 V | 58.2 | 0.82 GHz |
| ff_cold | 0.379 V | 22.5 | 3.47 GHz | 0.466 V | 58.7 | 0.82 GHz |
| ff_hot | 0.290 V | 20.3 | 2.04 GHz | 0.393 V | 70.7 | 0.58 GHz |

At L of 0.3 um and longer the PMOS gm/gds is three to five times the NMOS one at the same L. The IHP SG13G2 notes warn that simulators disagree on the IHP PMOS output resistance, so a gain margin should not rest on it.

## Checks

`tests/test_gmid.py` holds these.

- One point of each device at tt is simulated again as a single device at the table's VGS, the PMOS with its source and bulk at 1.2 V. gm/ID, ID/W, gm/gds and fT agree within 1 %.
- The tables agree with the six points of the IHP SG13G2 notes (ngspice) within 10 mV in VGS, 2 % in gm/gds and 3 % in fT.
- The fastest device at tt, sg13_lv_nmos at L = 0.13 um, agrees within 1 % with the fT that the requirement solver takes from the notes to refuse too fast a loop.
- gm agrees within 2 % with the slope of ID over VGS, on both devices.
- A hand-made table in `tests/cases/gmid/` checks the interpolation against values worked by hand, the peak pick with the peak first and second on its curve, each limit just inside and just outside, and garbled, short, foreign and missing tables.
- The kit name `nokit` is refused by both the loader and `bakgain tables`, which then writes nothing.

## Limits

- The sweep has VSB = 0 only. A device with its source above its bulk, such as an NMOS cascode, is read as if its source were at the bulk.
- Every figure is per unit of drawn width at W = 5 um and one finger. Narrow fingers and many fingers are not swept.
