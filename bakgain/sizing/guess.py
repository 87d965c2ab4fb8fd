import math
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from bakgain import gmid, requirements, spice
from bakgain.sizing import MDAC_CAPACITORS, MDAC_SWITCHES, MINIMUM, OTA_GROUPS, SUB_UNITS, SizingError
from bakgain.sizing import load as load_point
from bakgain.sizing import predict

BOLTZMANN = requirements.BOLTZMANN
KELVIN = requirements.KELVIN


class GuessError(Exception):
    pass


# CORNERS
# The op-amp is designed at the slowest corner, where GBW is lowest. The switches are sized at ss_cold,
# where a mid-rail gate has the least overdrive.
DESIGN_CORNER = "ss_hot"
SWITCH_CORNER = "ss_cold"

# DRAWING
FINGER_MOST = 5.0
LARGEST = 1000.0
FINGER_GRID = 0.01
CMIM_GRID = 0.01
NULLING_WIDTH = 1.0

# OPERATING CONDITIONS
REFERENCE = 10e-6
VCMI = 0.3

# MIRRORS
# The NMOS sinks share the ibias gate and the PMOS sources the bias_p gate. Each family is drawn in units of
# one current, as in the first cut (5 uA a 3 / 2 um NMOS finger, 2.5 uA a 3 / 1 um PMOS finger), so that
# mirror ratios are whole numbers of fingers. gm/ID is read at ss_hot.


@dataclass(frozen=True)
class Mirror:
    kind: str
    l: float
    gm_id: float
    vds: float
    unit: float


NMOS_MIRROR = Mirror("nmos", 2e-6, 10.0, 0.4, 5e-6)
PMOS_MIRROR = Mirror("pmos", 1e-6, 10.5, 0.5, 2.5e-6)

# DEVICES OF THEIR OWN
# gm/ID at ss_hot, L and |VDS| at the loop bench's operating point. The cascodes keep the second cut's
# gm/ID, which its bias diodes were set for, and the driver its larger Vsg (doc/ota_second_cut.md).
INPUT_LENGTH = 0.3e-6
CASCODE_GM_ID = {"ncascode": 12.5, "pcascode": 13.5}
DRIVER_GM_ID = 11.5
START_LENGTHS = {"ncascode": 1e-6, "pcascode": 1e-6, "pmos_mirror": 1e-6, "driver": 0.3e-6}
DRAIN = {"input": 0.4, "tail": 0.3, "sink": 0.3, "cmfb_sink": 0.3, "ncascode": 0.3, "pcascode": 0.3,
         "psource": 0.2, "driver": 0.5, "load": 0.5}

# A gain short of its target lengthens these in turn, each to the next length of the table's grid, the
# cheapest first. The PMOS output resistance is already high, and a longer driver adds to the first stage's node.
LENGTH_STEPS = (("ncascode", 2e-6), ("driver", 0.5e-6), ("pcascode", 2e-6), ("pmos_mirror", 2e-6))

# HAND GROUPS
# These groups carry currents that do not follow the specification, so they keep the hand point's sizes
# (doc/ota_first_cut.md, doc/ota_second_cut.md). The cascode bias diodes are set by the cascodes' gm/ID,
# which the guess keeps, and the CMFB sense network by the output common mode.
HAND = {
    "bias_pcascode_diode": {"kind": "pmos", "w": 2.4, "l": 2.0, "fingers": 1},
    "bias_ncascode_diode": {"kind": "nmos", "w": 1.4, "l": 8.0, "fingers": 1},
    "sense_resistor": {"kind": "rhigh", "w": 0.5, "l": 37.0},
    "sense_capacitor": {"kind": "cmim", "w": 8.0, "l": 8.0},
}

# The CMFB follows the hand point scaled by the current it steers, in half steps so that every finger count
# stays whole: per step its pair, load, mirror and diode fingers (finger width, L) and 10 uA in its tail and
# its mirror. Its sink takes a quarter of the folding current, about the hand point's share.
CMFB_FINGERS = {"cmfb_pair": ("nmos", 2.0, 1.0, 4), "cmfb_load": ("pmos", 0.9, 0.3, 2),
                "cmfb_mirror": ("pmos", 0.9, 0.3, 4), "cmfb_diode": ("nmos", 0.5, 0.5, 4)}
CMFB_STEP = 10e-6
CMFB_TAIL_UNITS = 2
CMFB_SHARE = 0.25

# FIRST STAGE
# Each cascode branch carries more than half the tail, so the first stage slews at the tail current over Cc
# (Bakgain architecture, Op-amp).
CASCODE_SHARE = 1.15

# Cc is at least three times the first stage's own output capacitance, so that the poles split.
SPLIT = 3.0

# SECOND STAGE
# The loop bench's load: 2 pF and the 1 pF - 1 pF feedback pair on each output.
BENCH_LOAD = 2.5e-12
BENCH_FEEDBACK = 1e-12

# The output pole gm2/CL sits at 2.2 times the loop's crossover, beta times GBW, as in the first cut's hand
# calculation. The nulling resistor is 1/gm2 and a little more, which puts a left-half-plane zero at ten
# times the crossover for about 6 degrees. The first cut's zero near the output pole kept 73 degrees on the
# 10-bit guess but left a doublet that missed the settling row at the stage's light load (doc/first_guess.md).
POLE_RATIO = 2.2
ZERO_RATIO = 10.0

# STAGE
# 20 fF of wiring on each summing node (Bakgain architecture, Sizer).
WIRING = 20e-15

# The load capacitors bring each output's load in amplify to the hand point's 0.73 pF (doc/mdac.md), which
# damps the op-amp at the stage's light load. A feedback network that reaches it alone takes the smallest load.
STAGE_LOAD = 0.73e-12

# The DC gain target holds 6 dB above the solver's minimum for the corners, the table's VSB = 0 reading of
# the cascodes and extraction.
GAIN_MARGIN_DB = 6.0

# PREDICTED FIGURES
# The rules read the drawn point's figures as bakgain predict gives them at the design corner. A stage time
# constant above the solver's raises the first stage's gm by the excess and draws the point again.
SPEED_PASSES = 8

# NOISE
# The amplify-phase noise of a Miller op-amp in a loop of feedback factor beta, referred to the stage input,
# is gamma n kT / (2 beta Cc), where n is one plus the sinks' and sources' gm over gm1. With gamma taken as one
# it leaves out the second stage and the switches, so it gets only this share of what the sampled part leaves.
AMPLIFY_SHARE = 0.7

# SWITCHES
# A gate's conductance is read as the table's saturation gm at the same gate voltage, the square-law channel
# conductance at zero VDS. The table has VSB = 0, so the body effect of a mid-rail NMOS is not in it.
# Sampling (input, resample, short) settles the largest step to a tenth of the residue_error row within the
# phase, the input gate taking three quarters of the network's resistance and the gate to vcmi the rest.
# The gates in the amplify loop (feedback, dac, summing) each hold R C to a tenth of the solver's time constant.
# The first-stage reset holds gm1 R to one half, so that an offset does not build up across it.
# The table has no body effect, which costs a short mid-rail NMOS most (doc/mdac.md, First cut), so gates
# that pass mid-rail levels start at 0.3 um.
SAMPLING_SHARE = 0.1
INPUT_PART = 0.75
LOOP_SHARE = 0.1
RESET_GAIN = 0.5
SIGNAL_PMOS = 2.0
VCMI_PMOS = 0.5
SIGNAL_LENGTHS = (0.3e-6, 0.5e-6)
VCMI_LENGTHS = (0.13e-6, 0.2e-6, 0.3e-6, 0.5e-6)


@dataclass
class Tables:
    folder: Path
    design: dict
    switching: dict

    @classmethod
    def load(cls, folder, kit=requirements.KIT):
        try:
            design = {kind: gmid.load(f"sg13_lv_{kind}", DESIGN_CORNER, folder, kit) for kind in ("nmos", "pmos")}
            switching = {kind: gmid.load(f"sg13_lv_{kind}", SWITCH_CORNER, folder, kit) for kind in ("nmos", "pmos")}
        except gmid.TableError as error:
            raise GuessError(str(error)) from None
        return cls(Path(folder), design, switching)


@dataclass
class Guess:
    spec: requirements.Spec
    minimums: requirements.Requirements
    lengths: dict
    unit: float
    unit_binds: str
    beta: float
    loop_beta: float
    cc: float
    cc_noise: float
    first_node: float
    load: float
    gbw_target: float
    scale: float
    gain_target_db: float
    gm1: float
    gm2: float
    nulling: float
    currents: dict
    resistances: dict = field(default_factory=dict)
    point: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    knobs: object = None

    @property
    def design(self):
        if DESIGN_CORNER not in self.predicted:
            raise GuessError(f"the guess is not predicted at {DESIGN_CORNER}")
        return self.predicted[DESIGN_CORNER]

    @property
    def gbw(self):
        return self.design.stage_gbw_mhz * 1e6

    @property
    def tau(self):
        return self.design.stage_tau_ns * 1e-9

    @property
    def gain_db(self):
        return self.design.dc_gain_db

    @property
    def supply(self):
        return self.design.supply_ua * 1e-6


# TABLES
def at(table, gm_id, l, vds):
    try:
        return table.at(gm_id, l, vds)
    except gmid.TableError as error:
        raise GuessError(str(error)) from None


def gm_id_at(table, id_w, l, vds):
    """gm/ID of a device carrying id_w per width, interpolated on a scan of the table's gm/ID."""
    low, high = 1.0, 40.0
    valid = []
    for step in range(400):
        value = low + (high - low) * step / 399
        try:
            valid.append((table.at(value, l, vds).id_w, value))
        except gmid.TableError:
            continue
    if not valid:
        raise GuessError(f"{table.name}: no point at L = {l * 1e6:g} um, VDS = {vds:g} V")
    least, most = min(point[0] for point in valid), max(point[0] for point in valid)
    if not least <= id_w <= most:
        raise GuessError(f"{table.name}: ID/W = {id_w:.3g} A/m at L = {l * 1e6:g} um is outside the table's "
                         f"{least:.3g} to {most:.3g} A/m")
    valid.sort()
    for (low_w, low_g), (high_w, high_g) in zip(valid, valid[1:]):
        if low_w <= id_w <= high_w:
            weight = 0.0 if high_w == low_w else (math.log(id_w) - math.log(low_w)) / (math.log(high_w) - math.log(low_w))
            return low_g + weight * (high_g - low_g)
    return valid[-1][1]


def conductance(table, l, vgs):
    """Channel conductance per metre of width at a gate voltage, from the branch at the table's lowest VDS."""
    try:
        branch = table.branch(l, gmid.DRAIN_VOLTAGES[0])
    except gmid.TableError as error:
        raise GuessError(str(error)) from None
    gates = branch["vgs"]
    if vgs <= gates[0]:
        return 0.0
    values = branch["gm_id"] * branch["id_w"]
    return float(values[-1] if vgs >= gates[-1] else _interpolate(vgs, gates, values))


def _interpolate(x, xs, ys):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            weight = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + weight * (ys[index] - ys[index - 1])
    return ys[-1]


# DRAWING
def up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def fingers_for(width, even=False):
    """A width in um as whole fingers no wider than FINGER_MOST, each on the finger grid."""
    width = max(width, MINIMUM["nmos"]["w"])
    count = max(1, math.ceil(round(width / FINGER_MOST, 6)))
    if even:
        count += count % 2
    finger = up(width / count, FINGER_GRID)
    return round(finger * count, 6), count


def mos(kind, width, length, even=False):
    w, count = fingers_for(width * 1e6, even)
    return {"kind": kind, "w": w, "l": round(length * 1e6, 6), "fingers": count}


def cmim(capacitance):
    side = up(math.sqrt(requirements.cmim_area(capacitance)), CMIM_GRID)
    side = max(side, MINIMUM["cmim"]["w"])
    return {"kind": "cmim", "w": side, "l": side}


def sub_unit(capacitance, area):
    """The sub-unit, SUB_UNITS of which make a capacitor of at least capacitance and, for matching, area um2."""
    sides = (math.sqrt(requirements.cmim_area(capacitance / SUB_UNITS)), math.sqrt(area / SUB_UNITS))
    side = max(max(up(side, CMIM_GRID) for side in sides), MINIMUM["cmim"]["w"])
    return {"kind": "cmim", "w": side, "l": side}


def cmim_value(device):
    return requirements.cmim_capacitance(device["w"] * device["l"])


def mirror_unit(tables, mirror, l):
    """The unit's fingers and finger width in um: the unit current at the family's gm/ID over as many
    fingers as keep each within FINGER_MOST."""
    point = at(tables.design[mirror.kind], mirror.gm_id, l, mirror.vds)
    width = mirror.unit / point.id_w * 1e6
    count = max(1, math.ceil(round(width / FINGER_MOST, 6)))
    return count, up(width / count, FINGER_GRID)


def member(kind, units, unit, l):
    count, finger = unit
    return {"kind": kind, "w": round(finger * count * units, 6), "l": round(l * 1e6, 6), "fingers": count * units}


def units(current, size):
    return max(1, math.ceil(round(current / size, 6)))


# OP-AMP
def amplifier(spec, minimums, tables, lengths, scale=1.0):
    """The op-amp and capacitors at the design corner for the given lengths, as a Guess without switches.
    scale multiplies the first stage's gm over what the solver's GBW asks of it."""
    gbw = minimums.gbw
    temperature = minimums.sampling_condition.temp + KELVIN
    pmos_mirror = replace(PMOS_MIRROR, l=lengths["pmos_mirror"])
    points = operating_points(spec, tables, lengths)
    cmfb_gm_id = cmfb_sink_gm_id(tables)
    sense = HAND["sense_capacitor"]
    sense_c = cmim_value(sense)

    # FIXED POINT
    # Cc sets gm1 and the input pair, the pair's gate sets beta and Cu, the load sets gm2 and the driver,
    # and the driver sets the first stage's node and so Cc again. The loop settles in a few passes.
    cc = SPLIT * 0.1e-12
    for _ in range(100):
        gm1 = 2 * math.pi * gbw * cc * scale
        i1 = gm1 / spec.input_gm_id
        cascode = CASCODE_SHARE * i1
        fold = i1 + cascode
        cmfb_sink = CMFB_SHARE * fold
        input_w = i1 / points["input"].id_w
        input_cgg = points["input"].cgg_w * input_w

        # The unit keeps the solver's feedback factor against the pair's gate and the wiring.
        floor = spec.feedback_factor * (input_cgg + WIRING) / (1 - 2 * spec.feedback_factor)
        unit = max(minimums.unit, floor)
        beta = unit / (2 * unit + input_cgg + WIRING)
        network = unit * (1 - beta)
        sampled = requirements.sampled_noise(2 * unit, minimums.sampling_condition.temp)
        amplify = AMPLIFY_SHARE * math.sqrt(max(spec.noise ** 2 - sampled ** 2, 0.0))
        if amplify <= 0:
            raise GuessError(f"{spec.path}: the sampled noise alone, {sampled * 1e3:.3f} mV, takes the whole noise row")
        load = max(cmim_value(cmim(0)), (STAGE_LOAD - network) / 4)
        loop_beta = BENCH_FEEDBACK / (2 * BENCH_FEEDBACK + input_cgg)

        # Output pole at POLE_RATIO times the loop's crossover
        i2 = 0.0
        for _ in range(20):
            driver_w = i2 / points["driver"].id_w
            load_w = i2 / points["load"].id_w
            output = points["driver"].cdd_w * driver_w + points["load"].cdd_w * load_w + sense_c
            cl = max(BENCH_LOAD, network + 4 * load) + output
            gm2 = 2 * math.pi * POLE_RATIO * loop_beta * gbw * cl
            i2 = gm2 / DRIVER_GM_ID
        driver_w = i2 / points["driver"].id_w

        first = (points["driver"].cgg_w * driver_w + points["ncascode"].cdd_w * cascode / points["ncascode"].id_w
                 + points["pcascode"].cdd_w * cascode / points["pcascode"].id_w)
        excess = 1 + (NMOS_MIRROR.gm_id * (fold - cmfb_sink) + cmfb_gm_id * cmfb_sink + pmos_mirror.gm_id * cascode) / gm1
        cc_noise = excess * BOLTZMANN * temperature / (2 * beta * amplify ** 2)
        settled = max(cc_noise, SPLIT * first)
        if abs(settled - cc) <= 1e-6 * cc:
            break
        cc = settled
    else:
        raise GuessError(f"{spec.path}: the compensation capacitor did not settle, {cc * 1e12:.4f} pF last")

    binds = minimums.unit_binds if unit == minimums.unit else "feedback factor"
    nulling = 1 / gm2 + 1 / (2 * math.pi * ZERO_RATIO * loop_beta * gbw * cc)
    currents = {"input": i1, "cascode": cascode, "fold": fold, "cmfb_sink": cmfb_sink, "second_side": i2}
    return Guess(spec, minimums, dict(lengths), unit, binds, beta, loop_beta, cc, cc_noise, first, load,
                 gbw, scale, minimums.dc_gain_db + GAIN_MARGIN_DB, gm1, gm2, nulling, currents)


def operating_points(spec, tables, lengths):
    """Each group's table point at the design corner."""
    nmos, pmos = tables.design["nmos"], tables.design["pmos"]
    return {
        "input": at(pmos, spec.input_gm_id, INPUT_LENGTH, DRAIN["input"]),
        "load": at(nmos, NMOS_MIRROR.gm_id, NMOS_MIRROR.l, DRAIN["load"]),
        "ncascode": at(nmos, CASCODE_GM_ID["ncascode"], lengths["ncascode"], DRAIN["ncascode"]),
        "pcascode": at(pmos, CASCODE_GM_ID["pcascode"], lengths["pcascode"], DRAIN["pcascode"]),
        "driver": at(pmos, DRIVER_GM_ID, lengths["driver"], DRAIN["driver"]),
    }


def cmfb_sink_gm_id(tables):
    """gm/ID of the CMFB sink, drawn with the CMFB diode's fingers at its current a finger."""
    kind, finger, length, count = CMFB_FINGERS["cmfb_diode"]
    return gm_id_at(tables.design[kind], CMFB_STEP / (count * finger * 1e-6), length * 1e-6, DRAIN["cmfb_sink"])


def square(kind, res):
    """A resistor's sheet resistance from the kit's corner file, as the predicted figures read it."""
    try:
        return predict.sheet(kind, res)
    except (predict.PredictError, spice.SimulationError) as error:
        raise GuessError(str(error)) from None


def corner(name):
    try:
        return spice.corners()[name]
    except (KeyError, OSError, spice.SimulationError) as error:
        raise GuessError(f"no locked corner {name}: {error}") from None


# SWITCHES
def gate(tables, levels, lengths, resistance, pmos_ratio, vdd, name):
    """A transmission gate of at most resistance over the levels it passes, at the length of least gate area,
    and its resistance as drawn."""
    nmos, pmos = tables.switching["nmos"], tables.switching["pmos"]
    best = None
    for length in lengths:
        per_width = min(conductance(nmos, length, vdd - level) + pmos_ratio * conductance(pmos, length, level)
                        for level in levels)
        if per_width <= 0:
            continue
        width = 1 / (resistance * per_width)
        area = width * (1 + pmos_ratio) * length
        if best is None or area < best[0]:
            best = (area, length, width)
    if best is None:
        raise GuessError(f"the {name} gate conducts at no length at {SWITCH_CORNER}")
    _, length, width = best
    nmos_side = mos("nmos", width, length)
    sides = {"nmos": nmos_side, "pmos": mos("pmos", pmos_ratio * nmos_side["w"] * 1e-6, length)}
    drawn = min(sides["nmos"]["w"] * 1e-6 * conductance(nmos, length, vdd - level)
                + sides["pmos"]["w"] * 1e-6 * conductance(pmos, length, level) for level in levels)
    return sides, 1 / drawn


def switches(guess, tables, driver_id_w):
    """Every gate of the stage and the op-amp's first-stage reset, at the switch corner."""
    spec, minimums = guess.spec, guess.minimums
    vdd = corner(SWITCH_CORNER).vdd
    middle = vdd / 2
    signal = [middle + spec.full_scale / 4 * step / 5 for step in range(-5, 6)]
    row = spec.reference / 2 ** (spec.resolution - 1)
    error = SAMPLING_SHARE * row / 4
    sampling = spec.phase / math.log(spec.full_scale / 2 / error)
    plate = guess.unit + WIRING
    across = 2 * cmim_value(cmim(guess.load)) + WIRING
    loop = LOOP_SHARE * minimums.time_constant / plate

    # The first stage's outputs sit one driver Vsg below vdd.
    driver = tables.switching["pmos"]
    length = guess.lengths["driver"]
    first = vdd - at(driver, gm_id_at(driver, driver_id_w, length, DRAIN["driver"]), length, DRAIN["driver"]).vgs

    mid_rail = (signal, SIGNAL_LENGTHS, SIGNAL_PMOS)
    at_vcmi = ([VCMI], VCMI_LENGTHS, VCMI_PMOS)
    plan = {
        "input": (mid_rail, INPUT_PART * sampling / plate),
        "summing_reset": (at_vcmi, (1 - INPUT_PART) * sampling / plate),
        "resample": (mid_rail, INPUT_PART * sampling / plate),
        "short": (mid_rail, sampling / across),
        "feedback": (mid_rail, loop),
        "dac": (mid_rail, loop),
        "summing": (at_vcmi, loop),
        "reset": (([first], SIGNAL_LENGTHS, SIGNAL_PMOS), RESET_GAIN / guess.gm1),
    }
    gates, resistances = {}, {}
    for name, ((levels, lengths, ratio), resistance) in plan.items():
        gates[name], resistances[name] = gate(tables, levels, lengths, resistance, ratio, vdd, name)
        resistances[name + "_limit"] = resistance
    return gates, resistances


# DRAWING THE POINT
@dataclass(frozen=True)
class Knobs:
    """What a drawn point follows from: the mirror families, each own group's gm/ID and L, the branch
    currents in mirror units, the passives and the gates. The guess sets them by its rules, the sizer by
    its trials."""
    nmos_mirror: Mirror
    pmos_mirror: Mirror
    gm_ids: dict
    lengths: dict
    tail_units: int
    cascode_units: int
    cmfb_share: float
    load_units: int
    cc: float
    nulling: float
    sense_resistor: dict
    sense_capacitor: dict
    unit: dict
    load: dict
    gates: dict


def drawn(knobs, tables):
    """The sized point of the knobs as {"ota": ..., "mdac": ...}, and its branch currents."""
    design = tables.design
    nmos_mirror, pmos_mirror = knobs.nmos_mirror, knobs.pmos_mirror
    nmos_unit = mirror_unit(tables, nmos_mirror, nmos_mirror.l)
    pmos_unit = mirror_unit(tables, pmos_mirror, pmos_mirror.l)

    # CURRENTS
    tail_units = knobs.tail_units
    i1 = tail_units * pmos_mirror.unit / 2
    cascode = knobs.cascode_units * pmos_mirror.unit
    fold = i1 + cascode
    sink_units = max(1, round((1 - knobs.cmfb_share) * fold / nmos_mirror.unit))
    if fold - sink_units * nmos_mirror.unit <= 0:
        sink_units -= 1
    if sink_units < 1:
        raise GuessError(f"a folding current of {fold * 1e6:g} uA leaves no whole sink unit beside the CMFB sink")
    cmfb_sink = fold - sink_units * nmos_mirror.unit
    steps = max(2, math.ceil(round(2 * cmfb_sink / CMFB_STEP, 6)))
    i2 = knobs.load_units * nmos_mirror.unit

    ota = {}
    nmos_units = {"bias_reference": REFERENCE / nmos_mirror.unit, "bias_pmos_sink": 4 * pmos_mirror.unit / nmos_mirror.unit,
                  "bias_pcascode_sink": 1, "sink": sink_units, "load": knobs.load_units, "cmfb_tail": CMFB_TAIL_UNITS * steps / 2}
    pmos_units = {"bias_pmos_diode": 4, "bias_ncascode_source": 2, "tail": tail_units, "psource": knobs.cascode_units}
    for name, count in nmos_units.items():
        ota[name] = member("nmos", round(count), nmos_unit, nmos_mirror.l)
    for name, count in pmos_units.items():
        ota[name] = member("pmos", count, pmos_unit, pmos_mirror.l)
    ota.update({name: dict(table) for name, table in HAND.items() if name.startswith("bias")})

    # FIRST STAGE
    lengths, gm_ids = knobs.lengths, knobs.gm_ids
    ota["input"] = mos("pmos", i1 / at(design["pmos"], gm_ids["input"], lengths["input"], DRAIN["input"]).id_w,
                       lengths["input"], even=True)
    for name, kind in (("ncascode", "nmos"), ("pcascode", "pmos")):
        point = at(design[kind], gm_ids[name], lengths[name], DRAIN[name])
        ota[name] = mos(kind, cascode / point.id_w, lengths[name])
    kind, finger, length, count = CMFB_FINGERS["cmfb_diode"]
    sink_fingers = round(cmfb_sink / (CMFB_STEP / count))
    if sink_fingers < 1:
        raise GuessError(f"a CMFB sink of {cmfb_sink * 1e6:.3g} uA is less than one finger")
    ota["cmfb_sink"] = {"kind": kind, "w": round(finger * sink_fingers, 6), "l": length, "fingers": sink_fingers}

    # SECOND STAGE
    driver = at(design["pmos"], gm_ids["driver"], lengths["driver"], DRAIN["driver"])
    ota["driver"] = mos("pmos", i2 / driver.id_w, lengths["driver"])

    # COMPENSATION
    ota["miller"] = cmim(knobs.cc)
    ota["nulling"] = {"kind": "rppd", "w": NULLING_WIDTH,
                      "l": max(MINIMUM["rppd"]["l"], up(knobs.nulling / square("rppd", "typ") * NULLING_WIDTH, FINGER_GRID))}

    # CMFB
    ota["sense_resistor"], ota["sense_capacitor"] = dict(knobs.sense_resistor), dict(knobs.sense_capacitor)
    for name, (kind, finger, length, count) in CMFB_FINGERS.items():
        fingers = count * steps // 2
        ota[name] = {"kind": kind, "w": round(finger * fingers, 6), "l": length, "fingers": fingers}

    # SWITCHES
    gates = dict(knobs.gates)
    ota["reset_nmos"], ota["reset_pmos"] = gates.pop("reset").values()
    mdac = {"unit": dict(knobs.unit), "units": {name: SUB_UNITS for name in MDAC_CAPACITORS}, "load": dict(knobs.load)}
    for name, sides in gates.items():
        for side, device in sides.items():
            mdac[f"{name}_{side}"] = device

    currents = {"tail": tail_units * pmos_mirror.unit, "sources": 2 * cascode, "second": 2 * i2,
                "cmfb": 2 * CMFB_STEP * steps / 2, "bias": 6 * pmos_mirror.unit + nmos_mirror.unit,
                "reference": REFERENCE, "input": i1, "cascode": cascode, "fold": fold, "sink": sink_units * nmos_mirror.unit,
                "cmfb_sink": cmfb_sink, "second_side": i2}
    return {"ota": ota, "mdac": mdac}, currents


def draw(guess, tables):
    """The sized point of a planned guess, with currents in whole units."""
    planned = guess.currents

    # CURRENTS
    # The tail takes an even number of PMOS units, so that each input device and the folding node carry
    # whole CMFB sink fingers.
    tail_units = units(2 * planned["input"], PMOS_MIRROR.unit)
    tail_units += tail_units % 2
    i1 = tail_units * PMOS_MIRROR.unit / 2
    cascode_units = max(units(planned["cascode"], PMOS_MIRROR.unit), units(CASCODE_SHARE * i1, PMOS_MIRROR.unit))

    # SWITCHES
    driver = at(tables.design["pmos"], DRIVER_GM_ID, guess.lengths["driver"], DRAIN["driver"])
    gates, resistances = switches(guess, tables, driver.id_w)

    knobs = Knobs(
        nmos_mirror=NMOS_MIRROR,
        pmos_mirror=replace(PMOS_MIRROR, l=guess.lengths["pmos_mirror"]),
        gm_ids={"input": guess.spec.input_gm_id, **CASCODE_GM_ID, "driver": DRIVER_GM_ID},
        lengths={"input": INPUT_LENGTH, **{name: guess.lengths[name] for name in ("ncascode", "pcascode", "driver")}},
        tail_units=tail_units,
        cascode_units=cascode_units,
        cmfb_share=CMFB_SHARE,
        load_units=units(planned["second_side"], NMOS_MIRROR.unit),
        cc=guess.cc,
        nulling=guess.nulling,
        sense_resistor=HAND["sense_resistor"],
        sense_capacitor=HAND["sense_capacitor"],
        unit=sub_unit(guess.unit, guess.minimums.matching_area),
        load=cmim(guess.load),
        gates=gates,
    )
    point, currents = drawn(knobs, tables)
    return replace(guess, currents=currents, resistances=resistances, point=point, predicted={}, knobs=knobs)


# PREDICTED FIGURES
def sized(guess):
    """The drawn point as the sized-point reader gives it."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "first_guess.toml"
        path.write_text(toml(guess))
        try:
            return load_point(path)
        except SizingError as error:
            raise GuessError(f"the guess does not read as a sized point: {error}") from None


def predicted(guess, folder, kit, names=None):
    """The guess with bakgain predict's figures at the named locked corners, or at every one."""
    point = sized(guess)
    try:
        locked = spice.corners()
        found = {name: predict.figures(point, locked[name], folder, kit) for name in names or locked}
    except (predict.PredictError, spice.SimulationError) as error:
        raise GuessError(str(error)) from None
    return replace(guess, predicted=found)


def planned(spec, minimums, tables, lengths, folder, kit):
    """The drawn point at the given lengths whose predicted stage time constant at the design corner is within
    the solver's, or the last of SPEED_PASSES tries. None when a device outgrows the reader's largest size."""
    scale = 1.0
    for _ in range(SPEED_PASSES):
        drawn = draw(amplifier(spec, minimums, tables, lengths, scale), tables)
        if not drawable(drawn):
            return None
        found = predicted(drawn, folder, kit, [DESIGN_CORNER])
        if found.tau <= minimums.time_constant:
            break
        scale *= found.tau / minimums.time_constant
    return found


# GUESS
def first_guess(spec, folder=gmid.FOLDER):
    """The hand-style first guess of a specification, lengthening the gain devices in turn until its
    predicted DC gain at the design corner reaches its target or the steps run out, with bakgain predict's
    figures at every locked corner."""
    try:
        minimums = requirements.solve(spec)
    except requirements.RequirementError as error:
        raise GuessError(str(error)) from None
    tables = Tables.load(folder)
    kit = mismatch()
    lengths = dict(START_LENGTHS)
    guess = planned(spec, minimums, tables, lengths, folder, kit)
    if guess is None:
        raise GuessError(f"{spec.path}: a device of the guess is wider or longer than the reader's {LARGEST:g} um")
    for name, length in LENGTH_STEPS:
        if guess.gain_db >= guess.gain_target_db:
            break
        longer = planned(spec, minimums, tables, {**lengths, name: length}, folder, kit)
        if longer is not None and longer.gain_db > guess.gain_db:
            lengths[name] = length
            guess = longer
    return predicted(guess, folder, kit)


def mismatch():
    try:
        return predict.mismatch()
    except (predict.PredictError, spice.SimulationError) as error:
        raise GuessError(str(error)) from None


def drawable(guess):
    """Whether every device of the guess lies within the sized-point reader's largest size."""
    devices = [*guess.point["ota"].values(), *(value for value in guess.point["mdac"].values() if "kind" in value)]
    return all(device["w"] <= LARGEST and device["l"] <= LARGEST for device in devices)


def output_for(spec_path):
    return spice.ROOT / "build" / "sizer" / Path(spec_path).stem / "first_guess.toml"


# WRITING
def figures(guess):
    """(name, value, unit, target, note) of the guess, its figures read from bakgain predict at the design
    corner. A target is (bound, value) in the figure's unit."""
    currents = guess.currents
    design = guess.design
    at_design = f"predicted at {DESIGN_CORNER}"
    return [
        ("capacitor", SUB_UNITS * cmim_value(guess.point["mdac"]["unit"]) * 1e15, "fF", None,
         f"{SUB_UNITS} sub-units each, {guess.unit_binds} binds"),
        ("feedback factor", guess.beta, "", None, "stage, with the input pair and 20 fF of wiring"),
        ("stage time constant", guess.tau * 1e9, "ns", ("max", guess.minimums.time_constant * 1e9), f"{at_design}, the solver's as target"),
        ("gbw in the stage", guess.gbw / 1e6, "MHz", None,
         f"{at_design}, the solver asks {guess.gbw_target / 1e6:.2f} MHz at feedback factor {guess.spec.feedback_factor:g}"),
        ("dc gain", guess.gain_db, "dB", ("min", guess.gain_target_db),
         f"{at_design}, the solver's minimum plus {GAIN_MARGIN_DB:g} dB as target"),
        ("compensation capacitor", cmim_value(guess.point["ota"]["miller"]) * 1e12, "pF", None,
         f"noise asks {guess.cc_noise * 1e12:.3f} pF, the first stage's node {guess.first_node * 1e15:.0f} fF"),
        ("nulling resistor", guess.nulling / 1e3, "kOhm", None, f"zero at {ZERO_RATIO:g} times the loop's crossover"),
        ("gm1", design.devices["input"].gm * 1e6, "uS", None, at_design),
        ("gm2", design.devices["driver"].gm * 1e3, "mS", None,
         f"{at_design}, output pole planned at {POLE_RATIO:g} times the loop's crossover"),
        ("tail current", currents["tail"] * 1e6, "uA", None, "drawn"),
        ("cascode branch current", currents["cascode"] * 1e6, "uA", None, "drawn, each side"),
        ("second stage current", currents["second_side"] * 1e6, "uA", None, "drawn, each side"),
        ("cmfb current", currents["cmfb"] * 1e6, "uA", None, "drawn, tail and mirror"),
        ("supply current", guess.supply * 1e6, "uA", None, f"{at_design}, with the bias branches and the reference"),
        ("load capacitor", cmim_value(guess.point["mdac"]["load"]) * 1e15, "fF", None, "each of two across the outputs"),
    ]


def met(bound, value, limit):
    return value >= limit if bound == "min" else value <= limit


def table(guess):
    words = {"min": "at least", "max": "at most"}
    rows = []
    for name, value, unit, target, note in figures(guess):
        wanted, verdict = "", ""
        if target is not None:
            wanted = f"{words[target[0]]} {target[1]:.4g} {unit}"
            verdict = "met" if met(target[0], value, target[1]) else "missed"
        rows.append((name, f"{value:.4g} {unit}".strip(), wanted, verdict, note))
    for name, value in guess.resistances.items():
        if not name.endswith("_limit"):
            limit = guess.resistances[name + "_limit"]
            rows.append((f"{name} gate", f"{value / 1e3:.3g} kOhm", f"at most {limit / 1e3:.3g} kOhm",
                         "met" if value <= limit * (1 + 1e-9) else "missed", f"at {SWITCH_CORNER}"))
    return predict.markdown(["Figure", "Value", "Target", "", "Note"], rows)


def missed(guess):
    """The guess's own targets that its figures miss."""
    names = [name for name, value, _, target, _ in figures(guess) if target is not None and not met(target[0], value, target[1])]
    names += [f"{name} gate" for name, value in guess.resistances.items()
              if not name.endswith("_limit") and value > guess.resistances[name + "_limit"] * (1 + 1e-9)]
    return names


SECTIONS = {
    "bias_reference": "BIAS", "tail": "FIRST STAGE", "reset_nmos": "RESET", "driver": "SECOND STAGE",
    "miller": "COMPENSATION", "sense_resistor": "CMFB",
}


def entry(name, device):
    lines = [f"[{name}]", f"kind = \"{device['kind']}\"", f"w = {device['w']!r}", f"l = {device['l']!r}"]
    if "fingers" in device:
        lines.append(f"fingers = {device['fingers']}")
    return "\n".join(lines) + "\n"


def toml(guess):
    lines = [f"# Written by bakgain guess from {guess.spec.path} and the gm/ID tables; do not edit.",
             "# Widths and lengths are in um and w is the total over all fingers."]
    if DESIGN_CORNER in guess.predicted:
        lines.append(f"# Its sizes, its figures predicted at {DESIGN_CORNER} as bakgain predict gives them, and its targets:")
        for name, value, unit, target, _ in figures(guess):
            wanted = f", target {target[0]} {target[1]:.4g}" if target is not None else ""
            lines.append(f"# {name} = {value:.4g} {unit}{wanted}".rstrip())
    return "\n".join([*lines, body(guess.point)])


def body(point):
    """A drawn point's tables as a sized point holds them."""
    lines = ["", "[ota]", f"vcmi = {VCMI!r}", f"ibias_ua = {REFERENCE * 1e6:g}", ""]
    for name in OTA_GROUPS:
        if name in SECTIONS:
            lines.append(f"# {SECTIONS[name]}")
        lines.append(entry(f"ota.{name}", point["ota"][name]))
    mdac = point["mdac"]
    lines += ["# RESIDUE STAGE", entry("mdac.unit", mdac["unit"]), "[mdac.units]"]
    lines += [f"{name} = {count}" for name, count in mdac["units"].items()]
    lines += ["", "# Two of these sit across the outputs, one each way round.", entry("mdac.load", mdac["load"])]
    for name in MDAC_SWITCHES:
        for side in ("nmos", "pmos"):
            lines.append(entry(f"mdac.{name}_{side}", mdac[f"{name}_{side}"]))
    return "\n".join(lines)


def write(guess, output):
    """Write the guess whole, and only once it reads as a sized point."""
    output = Path(output)
    made = not output.parent.exists()
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(toml(guess))
    try:
        load_point(partial)
    except SizingError as error:
        partial.unlink()
        if made:
            output.parent.rmdir()
        raise GuessError(f"the guess does not read as a sized point: {error}") from None
    partial.replace(output)
    return output


def command(spec_path, output=None, folder=gmid.FOLDER, strict=False):
    """bakgain guess. A guess that misses a target or a locked row is still written, and exits 1 only with strict."""
    try:
        spec = requirements.load(spec_path)
        guess = first_guess(spec, folder)
        judgements = predict.judge(guess.predicted, predict.rows())
        written = write(guess, output or output_for(spec_path))
    except (GuessError, predict.PredictError, requirements.RequirementError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(table(guess))
    short = missed(guess)
    print(f"targets missed: {', '.join(short)}" if short else "every target met")
    print(f"\npredicted at every locked corner\n{predict.table(guess.predicted)}")
    print(predict.OFFSET_NOTE)
    print(f"\nlocked rows\n{predict.verdict(judgements)}")
    print(f"wrote {written}")
    return 1 if strict and not all(judgement.met for judgement in judgements) else 0
