import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bakgain import gmid, requirements, spice
from bakgain.benches import offset
from bakgain.sizing import SizingError, area, load

TABLES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# OPERATING POINT
# Each NMOS cascode's bias holds the device below it this far above its saturation voltage
# (note "Op-amp first cut", the bias generator).
CASCODE_MARGIN = 0.1
CONVERGED = 1e-6
PASSES = 40

# NOISE
# Channel thermal noise 4 kT gamma gm of each transistor on the signal path, with the long-channel gamma.
GAMMA = 2 / 3

# BENCHES
LOOP_FEEDBACK = 1e-12
LOOP_LOAD = 2e-12
STEP = 0.5
PHASE = 40e-9
STAGE_GAIN = 2
FREQUENCIES = np.logspace(0, 11, 1101)

# KIT PASSIVES
# From the kit's resistors_mod.lib: the width offsets of the subcircuit and of the model (xw), the end
# resistance times width (rzspec) and the temperature coefficients of body and ends about 27 C.
RESISTORS = {
    "rhigh": {"sheet": "rsh_rhigh", "width": -0.08e-6, "end": 80e-6, "tc": (-2300e-6, 2.1e-6), "end_tc": (-2300e-6, 2.1e-6)},
    "rppd": {"sheet": "rsh_rppd", "width": 0.012e-6, "end": 35e-6, "tc": (170e-6, 0.4e-6), "end_tc": (-950e-6, 0.0)},
}
# cap_cmim from capacitors_mod.lib: perimeter capacitance per um and temperature coefficients.
CMIM_PERIMETER = 40e-18
CMIM_TC = (3.6e-6, 2e-9)
NOMINAL_TEMP = 27.0

AGREEMENT = {"dc_gain_db": ("dB", 3.0), "gbw_mhz": ("%", 0.25), "phase_margin_deg": ("deg", 8.0), "total_noise_mv": ("%", 0.25)}
LOOP = spice.ROOT / "benches" / "loop.sp"
NOISE = spice.ROOT / "benches" / "noise.sp"


class PredictError(Exception):
    pass


@dataclass(frozen=True)
class Operating:
    """One device of a group at its current and |VDS|, from the table."""
    group: str
    current: float
    width: float
    point: gmid.Point

    @property
    def gm(self):
        return self.point.gm_id * self.current

    @property
    def gds(self):
        return self.gm / self.point.gm_gds

    @property
    def cgg(self):
        return self.point.cgg_w * self.width

    @property
    def cdd(self):
        return self.point.cdd_w * self.width

    @property
    def vgs(self):
        return self.point.vgs


@dataclass(frozen=True)
class Figures:
    corner: str
    dc_gain_db: float
    gbw_mhz: float
    phase_margin_deg: float
    ugf_mhz: float
    slew_v_per_us: float
    stage_feedback_factor: float
    stage_gbw_mhz: float
    stage_tau_ns: float
    settle_error_mv: float
    noise_factor: float
    sampled_noise_mv: float
    amplify_noise_mv: float
    total_noise_mv: float
    offset_sigma_mv: float
    supply_ua: float
    area_um2: float
    devices: dict
    currents: dict
    nodes: dict


# Figure, column title, format and the sense of worse
COLUMNS = (
    ("dc_gain_db", "dc gain (dB)", "{:.2f}", "min"),
    ("gbw_mhz", "GBW (MHz)", "{:.1f}", "min"),
    ("phase_margin_deg", "phase margin (deg)", "{:.2f}", "min"),
    ("slew_v_per_us", "slew rate (V/us)", "{:.1f}", "min"),
    ("stage_gbw_mhz", "GBW in the stage (MHz)", "{:.1f}", "min"),
    ("stage_tau_ns", "stage tau (ns)", "{:.3f}", "max"),
    ("settle_error_mv", "settling at 40 ns (mV)", "{:.2e}", "max"),
    ("total_noise_mv", "noise (mV)", "{:.3f}", "max"),
    ("offset_sigma_mv", "offset sigma (mV)", "{:.3f}", "max"),
    ("supply_ua", "supply (uA)", "{:.1f}", "max"),
)
# The area model's estimate, the same at every corner
AREA = ("area_um2", "stage area (um2)", "{:.0f}", "max")

# LOCKED ROWS
# Each predicted figure that a locked row holds, and that row. The stage's area is the area model's
# estimate, the same at every corner.
ROWS = {"dc_gain_db": "dc_gain", "phase_margin_deg": "phase_margin", "supply_ua": "supply_current",
        "settle_error_mv": "settling", "total_noise_mv": "noise", "area_um2": "area"}

OFFSET_NOTE = (f"offset sigma is bakgain offset's sum over the {', '.join(offset.GROUPS)} pairs with each device's gm and ID "
               "read from the tables at the predicted operating point. bakgain offset, and signoff's offset bench, take them "
               "from ngspice's operating point of the loop bench.")


# KIT
def models():
    return spice.kit() / "libs.tech" / "ngspice" / "models"


def corner_parameter(path, section, name):
    """A .param of one .LIB section of a kit corner file, written as a number or a product of numbers."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path}: no kit corner file")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".LIB", section]:
            inside = True
        elif words[:1] == [".ENDL"]:
            inside = False
        elif inside:
            match = re.match(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    return math.prod(float(factor) for factor in match[1].split("*"))
                except ValueError:
                    raise PredictError(f"{path}: {name} in {section} is {match[1]!r}, not a number") from None
    raise PredictError(f"{path}: no {name} in section {section}")


def temperature_factor(coefficients, temp):
    rise = temp - NOMINAL_TEMP
    return 1 + coefficients[0] * rise + coefficients[1] * rise ** 2


def sheet(kind, res):
    """The sheet resistance in Ohm per square of rhigh or rppd at the kit's resistor corner res."""
    return corner_parameter(models() / "cornerRES.lib", f"res_{res}", RESISTORS[kind]["sheet"])


def resistance(device, corner):
    if device.kind not in RESISTORS:
        raise PredictError(f"{device.name} is a {device.kind}, not a resistor of {', '.join(RESISTORS)}")
    model = RESISTORS[device.kind]
    sheet_resistance = sheet(device.kind, corner.res)
    width = device.w * 1e-6 + model["width"]
    body = sheet_resistance * device.l * 1e-6 / width * temperature_factor(model["tc"], corner.temp)
    ends = 2 * model["end"] / (device.w * 1e-6) * temperature_factor(model["end_tc"], corner.temp)
    return body + ends


def capacitance(device, corner):
    if device.kind != "cmim":
        raise PredictError(f"{device.name} is a {device.kind}, not a cmim capacitor")
    area = corner_parameter(models() / "cornerCAP.lib", f"cap_{corner.cap}", "cap_carea")
    value = area * device.w * device.l + CMIM_PERIMETER * 2 * (device.w + device.l)
    return value * temperature_factor(CMIM_TC, corner.temp)


# TABLE LOOK-UP
LOADED = {}


def read_table(device, corner, folder):
    """A table read once for each file as it stands, since the guess predicts many points."""
    source = gmid.path(device, corner, folder)
    try:
        stamp = source.stat()
    except OSError:
        return gmid.load(device, corner, folder)
    key = (device, corner, str(source.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in LOADED:
        LOADED[key] = gmid.load(device, corner, folder)
    return LOADED[key]


class Lookup:
    """The tables of one corner, read at a device's current or gate voltage by solving for its gm/ID."""

    def __init__(self, corner, folder):
        self.corner = corner
        try:
            self.tables = {kind: read_table(device, corner.name, folder) for kind, device in TABLES.items()}
        except gmid.TableError as error:
            raise PredictError(str(error)) from None

    def table(self, device):
        if device.kind not in self.tables:
            raise PredictError(f"ota.{device.name} is a {device.kind!r}, and only {', '.join(TABLES)} have tables")
        return self.tables[device.kind]

    def where(self, device, vds):
        return f"ota.{device.name} at {self.corner.name} (L = {device.l:g} um, VDS = {vds:.3f} V)"

    def span(self, device, vds):
        """The gm/ID range that every grid curve around the device's L and VDS covers."""
        table = self.table(device)
        try:
            lower, upper, _ = gmid.bracket(device.l * 1e3, table.lengths, "L", "nm", table.name, log=True)
            low, high, _ = gmid.bracket(vds * 1e3, table.drain_voltages, "VDS", "mV", table.name)
            branches = [table.branch(length * 1e-9, drain * 1e-3)["gm_id"] for length in {lower, upper} for drain in {low, high}]
        except gmid.TableError as error:
            raise PredictError(f"{self.where(device, vds)}: {error}") from None
        return max(branch[-1] for branch in branches), min(branch[0] for branch in branches)

    def point(self, device, gm_id, vds):
        try:
            return self.table(device).at(gm_id, device.l * 1e-6, vds)
        except gmid.TableError as error:
            raise PredictError(f"{self.where(device, vds)}: {error}") from None

    def solve(self, device, vds, column, target, name, unit):
        """The point whose column, falling as gm/ID rises, equals target."""
        low, high = self.span(device, vds)
        ends = [self.point(device, gm_id, vds) for gm_id in (low, high)]
        values = [getattr(point, column) for point in ends]
        if target > values[0]:
            raise PredictError(f"{self.where(device, vds)}: {name} = {target:.4g} {unit} is above the table's "
                               f"{values[0]:.4g} {unit} at full VGS")
        if target < values[1]:
            raise PredictError(f"{self.where(device, vds)}: {name} = {target:.4g} {unit} is below the table's "
                               f"{values[1]:.4g} {unit} at its gm/ID peak of {high:.2f} /V")
        # Illinois false position on gm/ID
        scale = math.log if column == "id_w" else float
        low_error, high_error = (scale(value) - scale(target) for value in values)
        kept = 0
        for _ in range(100):
            guess = (low * high_error - high * low_error) / (high_error - low_error)
            middle = self.point(device, guess, vds)
            error = scale(getattr(middle, column)) - scale(target)
            if abs(error) < 1e-10 or high - low < 1e-12 * high:
                return middle
            if error > 0:
                low, low_error = guess, error
                high_error = high_error / 2 if kept == 1 else high_error
                kept = 1
            else:
                high, high_error = guess, error
                low_error = low_error / 2 if kept == -1 else low_error
                kept = -1
        raise PredictError(f"{self.where(device, vds)}: no gm/ID gives {name} = {target:.6g} {unit}")

    def at_current(self, device, current, vds):
        width = device.w * 1e-6
        point = self.solve(device, vds, "id_w", current / width, "ID/W", "A/m")
        return Operating(device.name, current, width, point)

    def at_gate(self, device, vgs, vds):
        width = device.w * 1e-6
        point = self.solve(device, vds, "vgs", vgs, "|VGS|", "V")
        return Operating(device.name, point.id_w * width, width, point)

    def diode(self, device, current, guess=0.4):
        """A diode-connected device, |VDS| = |VGS|."""
        vds = guess
        for _ in range(PASSES):
            found = self.at_current(device, current, vds)
            if abs(found.vgs - vds) < CONVERGED:
                return found
            vds = found.vgs
        raise PredictError(f"ota.{device.name} at {self.corner.name}: the diode's VGS does not settle")

    def copy(self, reference, device, vds):
        """The current of a mirror's copy at the reference's VGS. The table gives it at |VDS| = |VGS|, and
        its own VDS moves it by gds/ID from the same point, so a copy above the swept VDS stays readable."""
        equal = self.at_gate(device, reference.vgs, reference.vgs)
        return equal.current * (1 + (vds - reference.vgs) * equal.point.gm_id / equal.point.gm_gds)


# OPERATING POINT
def operating_point(sizing, lookup):
    """Each op-amp group's current, one device of a pair, and the operating point of each group that a
    figure reads, at the loop bench's quiescent point. Each step's comment gives the node voltages it takes."""
    corner = lookup.corner
    ota = sizing.devices
    vdd = corner.vdd
    output = vdd / 2
    reference = lookup.diode(ota["bias_reference"], sizing.ibias_ua * 1e-6)
    nodes = {"bias_p": vdd - 0.5, "bias_pcascode": vdd - 0.6, "fold": 0.3, "first": vdd - 0.5, "top": vdd - 0.2,
             "tail": sizing.vcmi + 0.45, "bias_ncascode": 0.65, "cmfb_tail": output - 0.3}
    for _ in range(PASSES):
        found = {"bias_reference": reference}
        currents = {"bias_reference": reference.current}
        before = dict(nodes)

        # BIAS
        # Each PMOS diode carries a copy of the reference, whose drain sits at the diode's gate.
        currents["bias_pmos_sink"] = lookup.copy(reference, ota["bias_pmos_sink"], nodes["bias_p"])
        found["bias_pmos_diode"] = lookup.diode(ota["bias_pmos_diode"], currents["bias_pmos_sink"], vdd - nodes["bias_p"])
        nodes["bias_p"] = vdd - found["bias_pmos_diode"].vgs
        currents["bias_pcascode_sink"] = lookup.copy(reference, ota["bias_pcascode_sink"], nodes["bias_pcascode"])
        found["bias_pcascode_diode"] = lookup.diode(ota["bias_pcascode_diode"], currents["bias_pcascode_sink"],
                                                    vdd - nodes["bias_pcascode"])
        nodes["bias_pcascode"] = vdd - found["bias_pcascode_diode"].vgs
        source = found["bias_pmos_diode"]

        # FOLDING NODE
        # The folding node sits a cascode margin above the sink's saturation voltage.
        currents["sink"] = lookup.copy(reference, ota["sink"], nodes["fold"])
        found["sink"] = lookup.at_current(ota["sink"], currents["sink"], nodes["fold"])
        nodes["fold"] = found["sink"].point.vdsat + CASCODE_MARGIN

        # SECOND STAGE
        # The CMFB holds the outputs at vdd/2, and the first stage's output sits one driver VSG below vdd.
        currents["load"] = currents["driver"] = lookup.copy(reference, ota["load"], output)
        found["load"] = lookup.at_current(ota["load"], currents["load"], output)
        found["driver"] = lookup.at_current(ota["driver"], currents["driver"], vdd - output)
        nodes["first"] = vdd - found["driver"].vgs

        # CASCODE BRANCH
        # The PMOS cascode's source sits one VSG above its gate, and the NMOS cascode's gate one VGS above
        # the folding node. Both are read at VSB = 0 like every device.
        branch = lookup.copy(source, ota["psource"], vdd - nodes["top"])
        currents.update(psource=branch, pcascode=branch, ncascode=branch)
        found["psource"] = lookup.at_current(ota["psource"], branch, vdd - nodes["top"])
        found["pcascode"] = lookup.at_current(ota["pcascode"], branch, nodes["top"] - nodes["first"])
        nodes["top"] = nodes["bias_pcascode"] + found["pcascode"].vgs
        found["ncascode"] = lookup.at_current(ota["ncascode"], branch, nodes["first"] - nodes["fold"])
        nodes["bias_ncascode"] = nodes["fold"] + found["ncascode"].vgs
        currents["bias_ncascode_source"] = lookup.copy(source, ota["bias_ncascode_source"], vdd - nodes["bias_ncascode"])

        # INPUT PAIR
        # The pair's well sits on the tail, so its VSB is zero as in the tables.
        currents["tail"] = lookup.copy(source, ota["tail"], vdd - nodes["tail"])
        currents["input"] = currents["tail"] / 2
        found["input"] = lookup.at_current(ota["input"], currents["input"], nodes["tail"] - nodes["fold"])
        nodes["tail"] = sizing.vcmi + found["input"].vgs

        # CMFB
        # The CMFB sink takes what the folding node leaves over, and its diode and the mirror follow. The
        # pair is taken balanced, with the output common mode at vcm.
        leftover = branch + currents["input"] - currents["sink"]
        if leftover <= 0:
            raise PredictError(f"ota.sink at {corner.name}: the folding sink takes {currents['sink'] * 1e6:.2f} uA, "
                               f"more than the {(branch + currents['input']) * 1e6:.2f} uA of the input device and the "
                               f"cascode branch, so the CMFB sink has no current to act with")
        currents["cmfb_sink"] = leftover
        found["cmfb_sink"] = lookup.at_current(ota["cmfb_sink"], leftover, nodes["fold"])
        gate = found["cmfb_sink"].vgs
        found["cmfb_diode"] = lookup.at_gate(ota["cmfb_diode"], gate, gate)
        currents["cmfb_diode"] = currents["cmfb_mirror"] = found["cmfb_diode"].current
        currents["cmfb_tail"] = lookup.copy(reference, ota["cmfb_tail"], nodes["cmfb_tail"])
        currents["cmfb_pair"] = currents["cmfb_load"] = currents["cmfb_tail"] / 2
        found["cmfb_load"] = lookup.diode(ota["cmfb_load"], currents["cmfb_load"])
        drain = vdd - found["cmfb_load"].vgs
        found["cmfb_pair"] = lookup.at_current(ota["cmfb_pair"], currents["cmfb_pair"], drain - nodes["cmfb_tail"])
        nodes["cmfb_tail"] = output - found["cmfb_pair"].vgs

        if all(abs(nodes[name] - before[name]) < CONVERGED for name in nodes):
            return found, currents, nodes
    raise PredictError(f"the op-amp's operating point at {corner.name} does not settle in {PASSES} passes")


def supply(sizing, currents):
    """Current from vdd with the reference current, as the loop bench's supply_ua takes it."""
    single = ("bias_pmos_sink", "bias_pcascode_sink", "bias_ncascode_source", "tail", "cmfb_tail", "cmfb_mirror")
    pairs = ("psource", "driver")
    return sizing.ibias_ua * 1e-6 + sum(currents[group] for group in single) + 2 * sum(currents[group] for group in pairs)


# SMALL-SIGNAL MODEL
# Nodes of the half circuit
FOLD, FIRST, ZERO, OUTPUT, TOP = range(5)


@dataclass(frozen=True)
class HalfCircuit:
    """One side of the op-amp in differential mode. Its nodes are the folding node, the first stage's
    output, the node between Miller capacitor and nulling resistor, the output and the PMOS cascode's source.
    Every cascode's gate is at AC ground."""
    gm1: float
    fold_conductance: float
    fold_capacitance: float
    ncascode_gm: float
    ncascode_gds: float
    pcascode_gm: float
    pcascode_gds: float
    source_conductance: float
    top_capacitance: float
    first_capacitance: float
    miller: float
    nulling: float
    gm2: float
    output_conductance: float
    output_capacitance: float

    def matrix(self, frequencies):
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        matrix = np.zeros((len(s), 5, 5), dtype=complex)
        matrix[:, FOLD, FOLD] = self.fold_conductance + s * self.fold_capacitance + self.ncascode_gm + self.ncascode_gds
        matrix[:, FOLD, FIRST] = -self.ncascode_gds
        matrix[:, FIRST, FOLD] = -(self.ncascode_gm + self.ncascode_gds)
        matrix[:, FIRST, FIRST] = self.ncascode_gds + self.pcascode_gds + s * (self.first_capacitance + self.miller)
        matrix[:, FIRST, ZERO] = -s * self.miller
        matrix[:, FIRST, TOP] = -(self.pcascode_gm + self.pcascode_gds)
        matrix[:, ZERO, FIRST] = -s * self.miller
        matrix[:, ZERO, ZERO] = s * self.miller + 1 / self.nulling
        matrix[:, ZERO, OUTPUT] = -1 / self.nulling
        matrix[:, OUTPUT, FIRST] = self.gm2
        matrix[:, OUTPUT, ZERO] = -1 / self.nulling
        matrix[:, OUTPUT, OUTPUT] = self.output_conductance + s * self.output_capacitance + 1 / self.nulling
        matrix[:, TOP, FIRST] = -self.pcascode_gds
        matrix[:, TOP, TOP] = self.source_conductance + self.pcascode_gm + self.pcascode_gds + s * self.top_capacitance
        return matrix

    def output(self, frequencies, currents):
        """The output voltage at each frequency for each column of currents injected into the nodes."""
        currents = np.asarray(currents, dtype=complex).reshape(5, -1)
        drive = np.broadcast_to(currents, (len(np.atleast_1d(frequencies)), *currents.shape))
        return np.linalg.solve(self.matrix(np.atleast_1d(frequencies)), drive)[:, OUTPUT, :]

    def gain(self, frequencies):
        """Open-loop gain at each frequency, signed so that it is positive at DC."""
        drive = np.zeros(5)
        drive[FOLD] = self.gm1
        return -self.output(frequencies, drive)[:, 0]

    def dc_gain(self):
        gain = float(self.gain([0.0])[0].real)
        if gain <= 0:
            raise PredictError(f"the half circuit's DC gain is {gain:g}, not an amplifier's")
        return gain


def half_circuit(devices, sizing, corner, load):
    """The half circuit with load (F) on each output beside the op-amp's own capacitance."""
    ota = sizing.devices
    d = devices
    return HalfCircuit(
        gm1=d["input"].gm,
        fold_conductance=d["input"].gds + d["sink"].gds + d["cmfb_sink"].gds,
        fold_capacitance=d["input"].cdd + d["sink"].cdd + d["cmfb_sink"].cdd + d["ncascode"].cgg,
        ncascode_gm=d["ncascode"].gm,
        ncascode_gds=d["ncascode"].gds,
        pcascode_gm=d["pcascode"].gm,
        pcascode_gds=d["pcascode"].gds,
        source_conductance=d["psource"].gds,
        top_capacitance=d["psource"].cdd + d["pcascode"].cgg,
        first_capacitance=d["driver"].cgg + d["ncascode"].cdd + d["pcascode"].cdd,
        miller=capacitance(ota["miller"], corner),
        nulling=resistance(ota["nulling"], corner),
        gm2=d["driver"].gm,
        output_conductance=d["driver"].gds + d["load"].gds + 1 / resistance(ota["sense_resistor"], corner),
        output_capacitance=d["driver"].cdd + d["load"].cdd + capacitance(ota["sense_capacitor"], corner) + load,
    )


def noise_sources(devices, circuit, kelvin):
    """Each noise source of one side as (the nodes it drives, current density in A2/Hz): the channel noise
    4 kT gamma gm of each transistor on the signal path between its drain and source, and the nulling
    resistor's 4 kT/R. The tail and the CMFB carry only common mode, and the sense resistors' noise is left out."""
    thermal = 4 * requirements.BOLTZMANN * kelvin
    places = {
        "input": {FOLD: 1}, "sink": {FOLD: 1}, "cmfb_sink": {FOLD: 1}, "psource": {TOP: 1},
        "ncascode": {FIRST: 1, FOLD: -1}, "pcascode": {FIRST: 1, TOP: -1}, "driver": {OUTPUT: 1}, "load": {OUTPUT: 1},
    }
    sources = []
    for group, nodes in places.items():
        sources.append((nodes, thermal * GAMMA * devices[group].gm))
    sources.append(({ZERO: 1, OUTPUT: -1}, thermal / circuit.nulling))
    return sources


def output_noise(circuit, feedback, sources, frequencies):
    """Differential output noise density in V2/Hz of the closed loop. A source on one side is half a
    differential source, so the two sides together give twice one side's output power."""
    injection = np.zeros((5, len(sources)))
    for column, (nodes, _) in enumerate(sources):
        for node, sign in nodes.items():
            injection[node, column] = sign
    densities = np.array([density for _, density in sources])
    loop = 1 + feedback * circuit.gain(frequencies)
    outputs = circuit.output(frequencies, injection) / loop[:, None]
    return 2 * (np.abs(outputs) ** 2 @ densities)


def crossover(frequencies, loop):
    """The first frequency where the loop gain falls through 1, interpolated in log frequency."""
    magnitude = np.log(np.abs(loop))
    below = np.nonzero(magnitude < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise PredictError("the loop gain does not cross 1 between 1 Hz and 100 GHz")
    index = below[0]
    weight = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logs = np.log(frequencies)
    return float(math.exp(logs[index - 1] + weight * (logs[index] - logs[index - 1])))


def loop_figures(circuit, feedback):
    """Loop crossover, phase margin and GBW as the loop bench reads them: GBW is the open-loop gain times
    the frequency a decade below the crossover."""
    gain = circuit.gain(FREQUENCIES)
    phase = np.unwrap(np.angle(gain))
    unity = crossover(FREQUENCIES, feedback * gain)
    margin = 180 + math.degrees(float(np.interp(math.log(unity), np.log(FREQUENCIES), phase)))
    decade = unity / 10
    gbw = abs(circuit.gain([decade])[0]) * decade
    return unity, margin, gbw


# FIGURES
def figures(sizing, corner, folder=gmid.FOLDER, kit=None):
    """The predicted figures of a sized point at one corner. kit holds the mismatch parameters of
    offset.parameters(), read from the kit when not given."""
    lookup = Lookup(corner, folder)
    devices, currents, nodes = operating_point(sizing, lookup)
    stage = sizing.mdac
    input_capacitance = devices["input"].cgg

    # LOOP BENCH
    # Each output drives 2 pF and the 1 pF feedback capacitor into 1 pF and the input gate.
    shunt = LOOP_FEEDBACK + input_capacitance
    series = LOOP_FEEDBACK * shunt / (LOOP_FEEDBACK + shunt)
    loop = half_circuit(devices, sizing, corner, LOOP_LOAD + series)
    unity, margin, gbw = loop_figures(loop, LOOP_FEEDBACK / (LOOP_FEEDBACK + shunt))

    # RESIDUE STAGE
    # Each load capacitor lies across the outputs and counts twice on each side's half circuit.
    unit = capacitance(stage.unit, corner)
    sampling = stage.units["c1"] * unit
    feedback = stage.units["c2"] * unit
    beta = feedback / (sampling + feedback + input_capacitance)
    series = feedback * (sampling + input_capacitance) / (sampling + feedback + input_capacitance)
    load = 2 * 2 * capacitance(stage.load, corner) + series
    amplify = half_circuit(devices, sizing, corner, load)
    _, _, stage_gbw = loop_figures(amplify, beta)
    tau = 1 / (2 * math.pi * beta * stage_gbw)

    # SLEWING
    # Each first-stage output gets the smaller of half the tail and the cascode branch into its Miller
    # capacitor, and each output sinks at most its load current from its load and Miller capacitor.
    miller = amplify.miller
    first = 2 * min(currents["input"], currents["psource"]) / miller
    second = 2 * currents["load"] / (amplify.output_capacitance + miller)
    slew = min(first, second)
    error = requirements.settled_error(STEP, PHASE, tau, slew * tau)

    # NOISE
    # Each transistor's channel noise and the nulling resistor's noise enter the half circuit at their own
    # nodes and run through the stage's closed loop over the whole band. The output noise is referred to
    # the stage input by its gain of two.
    kelvin = corner.temp + requirements.KELVIN
    density = output_noise(amplify, beta, noise_sources(devices, amplify, kelvin), FREQUENCIES)
    amplified = math.sqrt(float(np.trapezoid(density, FREQUENCIES))) / STAGE_GAIN
    sampled = requirements.sampled_noise(sampling + feedback, corner.temp)

    return Figures(
        corner=corner.name,
        dc_gain_db=20 * math.log10(loop.dc_gain()),
        gbw_mhz=gbw / 1e6,
        phase_margin_deg=margin,
        ugf_mhz=unity / 1e6,
        slew_v_per_us=slew / 1e6,
        stage_feedback_factor=beta,
        stage_gbw_mhz=stage_gbw / 1e6,
        stage_tau_ns=tau * 1e9,
        settle_error_mv=error * 1e3,
        noise_factor=noise_factor(devices),
        sampled_noise_mv=sampled * 1e3,
        amplify_noise_mv=amplified * 1e3,
        total_noise_mv=math.hypot(sampled, amplified) * 1e3,
        offset_sigma_mv=offset_sigma(sizing, devices, kit),
        supply_ua=supply(sizing, currents) * 1e6,
        area_um2=area.mdac(sizing).area,
        devices=devices,
        currents=currents,
        nodes=nodes,
    )


def noise_factor(devices):
    """The folded cascode's noise factor at low frequency, where the cascodes add nothing: 1 + (gm of sink,
    cmfb_sink and psource) / gm of the input device."""
    return 1 + sum(devices[group].gm for group in ("sink", "cmfb_sink", "psource")) / devices["input"].gm


def mismatch():
    try:
        return offset.parameters()
    except offset.OffsetError as error:
        raise PredictError(str(error)) from None


def offset_sigma(sizing, devices, kit=None):
    """bakgain offset's estimate, with each device's gm and Id from the tables instead of a simulation."""
    kit = kit or mismatch()
    found, points = {}, {}
    for group in offset.GROUPS:
        device = sizing[group]
        for side in offset.SIDES:
            name = f"x{group}_{side}"
            found[name] = offset.Finger(name, name, device.kind, device.w * 1e-6, device.l * 1e-6)
            points[name] = (devices[group].gm, devices[group].current)
    return offset.combine(found, points, kit).sigma_mv


def predict(sizing_path, folder=gmid.FOLDER):
    """{corner: Figures} at every locked corner."""
    sizing = load(sizing_path)
    kit = mismatch()
    return {name: figures(sizing, corner, folder, kit) for name, corner in spice.corners().items()}


def worst(results, name):
    """The corner and value of one figure at its worst corner, the first of equals."""
    senses = {column[0]: column[3] for column in COLUMNS}
    if name not in senses:
        raise PredictError(f"{name} is no predicted figure")
    if not results:
        raise PredictError("no corner to judge")
    sign = 1 if senses[name] == "max" else -1
    corner = max(results, key=lambda key: sign * getattr(results[key], name))
    return corner, getattr(results[corner], name)


# REPORT
def table(results):
    head = ["corner", *(column[1] for column in COLUMNS)]
    rows = [[name, *(column[2].format(getattr(figures, column[0])) for column in COLUMNS)] for name, figures in results.items()]
    worsts = [worst(results, column[0]) for column in COLUMNS]
    rows.append(["worst", *(f"{column[2].format(value)} {corner}" for column, (corner, value) in zip(COLUMNS, worsts))])
    return markdown(head, rows)


def markdown(head, rows):
    widths = [max(len(str(row[index])) for row in [head, *rows]) for index in range(len(head))]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |" for row in [head, *rows]]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


# ROWS
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bound: str
    limit: float
    unit: str


@dataclass(frozen=True)
class Judgement:
    row: Row
    corner: str
    value: float

    @property
    def margin(self):
        return self.value - self.row.limit if self.row.bound == "min" else self.row.limit - self.value

    @property
    def met(self):
        return self.margin >= 0


def rows(path=None):
    """The locked rows that the predicted figures are held to, each checked to bound its figure the way the
    figure worsens."""
    path = Path(path or spice.LIMITS)
    try:
        data = spice.limits(path, "no row can be judged")
    except spice.SimulationError as error:
        raise PredictError(str(error)) from None
    entries = data.get("spec")
    if not isinstance(entries, list):
        raise PredictError(f"{path}: no [[spec]] rows")
    named = {entry.get("name"): entry for entry in entries if isinstance(entry, dict)}
    senses = {column[0]: column[3] for column in (*COLUMNS, AREA)}
    found = []
    for figure, name in ROWS.items():
        entry = named.get(name)
        if entry is None:
            raise PredictError(f"{path}: no row {name}, which the predicted {figure} is held to")
        bounds = [key for key in ("min", "max") if key in entry]
        if len(bounds) != 1:
            raise PredictError(f"{path}: row {name} has {' and '.join(bounds) or 'neither min nor max'}, not one bound")
        bound, limit = bounds[0], entry[bounds[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise PredictError(f"{path}: row {name} has {bound} = {limit!r}, not a number")
        if bound != senses[figure]:
            raise PredictError(f"{path}: row {name} sets a {bound} on {figure}, which worsens as it goes to its {senses[figure]}")
        found.append(Row(name, figure, bound, float(limit), str(entry.get("unit", ""))))
    return found


def judge(results, locked):
    """Each row against its figure at the figure's worst corner."""
    found = []
    for row in locked:
        if row.figure == AREA[0]:
            if not results:
                raise PredictError("no corner to judge")
            found.append(Judgement(row, "every corner", getattr(next(iter(results.values())), row.figure)))
        else:
            found.append(Judgement(row, *worst(results, row.figure)))
    return found


def verdict(judgements):
    formats = {column[0]: column[2] for column in (*COLUMNS, AREA)}
    lines = []
    for found in judgements:
        row, shown = found.row, formats[found.row.figure]
        margin = ("+" if found.margin >= 0 else "") + shown.format(found.margin)
        lines.append([row.name, f"{row.bound} {row.limit:g} {row.unit}".rstrip(), shown.format(found.value), found.corner,
                      f"{margin} {row.unit}".rstrip(), "met" if found.met else "missed"])
    text = markdown(["row", "limit", "worst", "at", "margin", ""], lines)
    missed = [found.row.name for found in judgements if not found.met]
    summary = f"rows missed: {', '.join(missed)}" if missed else "every row met"
    return f"{text}\n{summary}"


# AGREEMENT
@dataclass(frozen=True)
class Agreement:
    corner: str
    predicted: dict
    simulated: dict

    def difference(self, name):
        unit, _ = AGREEMENT[name]
        if unit == "%":
            return self.predicted[name] / self.simulated[name] - 1
        return self.predicted[name] - self.simulated[name]

    def holds(self, name):
        return abs(self.difference(name)) <= AGREEMENT[name][1]

    def table(self):
        rows = []
        for name, (unit, bound) in AGREEMENT.items():
            difference = self.difference(name)
            shown = f"{difference:+.1%}" if unit == "%" else f"{difference:+.2f} {unit}"
            limit = f"{bound:.0%}" if unit == "%" else f"{bound:g} {unit}"
            rows.append([name, f"{self.predicted[name]:.3f}", f"{self.simulated[name]:.3f}", shown, limit,
                         "yes" if self.holds(name) else "miss"])
        return markdown(["figure", "predicted", "ngspice", "difference", "bound", "within"], rows)


def run_folder(sizing_path):
    return spice.ROOT / "build" / "predict" / spice.run_name(sizing_path)


def agreement(sizing_path, corner="tt", folder=None, tables=gmid.FOLDER):
    """Predicted and simulated dc gain, GBW and phase margin (loop bench) and noise (noise bench) of a sized
    point at one corner, on netlists generated from the point into folder."""
    sizing = load(sizing_path)
    locked = spice.corners()
    if corner not in locked:
        raise PredictError(f"{corner} is not a locked corner: {', '.join(locked)}")
    predicted = figures(sizing, locked[corner], tables)
    folder = Path(folder) if folder is not None else run_folder(sizing.path)
    try:
        ota = offset.generate(sizing, folder / "netlist", "ota")
        mdac = offset.generate(sizing, folder / "netlist", "mdac")
        conditions = ota.with_name("ota_conditions.spice")
        loop = spice.run(offset.conditioned(LOOP.read_text(), conditions), locked[corner], folder / corner / "loop", [ota])
        noise = spice.run(offset.conditioned(NOISE.read_text(), conditions), locked[corner], folder / corner / "noise", [ota, mdac])
    except offset.OffsetError as error:
        raise PredictError(str(error)) from None
    simulated = {**loop, **noise}
    missing = [name for name in AGREEMENT if name not in simulated]
    if missing:
        raise PredictError(f"the benches at {corner} printed no {', '.join(missing)}")
    return Agreement(corner, {name: getattr(predicted, name) for name in AGREEMENT},
                     {name: simulated[name] for name in AGREEMENT})


# COMMAND
def command(sizing_path, tables=gmid.FOLDER, compare=False, output=None, strict=False):
    """bakgain predict: the table at every locked corner and each locked row at its worst corner, or with
    compare the agreement at tt as well. Exits 2 on any error with nothing printed but the message, and 1
    when an agreement misses its bound, or with strict when a row is missed."""
    try:
        results = predict(sizing_path, tables)
        judgements = judge(results, rows())
        found = agreement(sizing_path, folder=output, tables=tables) if compare else None
    except (PredictError, SizingError, offset.OffsetError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(table(results))
    print(OFFSET_NOTE)
    print(f"\nlocked rows\n{verdict(judgements)}")
    failed = strict and not all(judgement.met for judgement in judgements)
    if found is not None:
        print(f"\nagreement at {found.corner}\n{found.table()}")
        failed |= not all(found.holds(name) for name in AGREEMENT)
    return 1 if failed else 0
