import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15

# KIT
KIT = "ihp-sg13g2"

# cap_cmim density, perimeter term and mismatch, from the IHP SG13G2 notes (ngspice).
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_MISMATCH_UM = 0.01

# The fastest core device: sg13_lv_nmos at L = 0.13 um reaches fT = 15.9 GHz at gm/ID = 12
# (IHP SG13G2 notes, ngspice). No loop on this kit closes faster than that.
FASTEST_FT_HZ = 15.9e9

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(f|p|n|u|µ|m|k|M|G)?(V|A|s|Hz|degC|/V)\s*$")


class RequirementError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.vdd:g} V, {self.temp:g} C"


@dataclass(frozen=True)
class Spec:
    path: Path
    resolution: int
    full_scale: float
    clock: float
    phase: float
    feedback_factor: float
    supply: tuple
    temperature: tuple
    settling_error: float
    noise: float
    gain_sigma: float
    samples: int
    confidence: float
    input_gm_id: float
    supply_current: float = None

    @property
    def reference(self):
        """Vref = Vrefp - Vrefn, half the differential full scale, and the largest residue step."""
        return self.full_scale / 2

    @property
    def conditions(self):
        return [Condition(vdd, temp) for vdd in self.supply for temp in self.temperature]


# READER
SCHEMA = {
    None: {"kit"},
    "converter": {"resolution", "full_scale", "clock", "phase", "feedback_factor", "supply", "temperature"},
    "budget": {"settling_error", "noise", "gain_sigma", "samples", "confidence"},
    "opamp": {"input_gm_id"},
}

# A specification may set a current limit of its own, which the sizer holds where it is below the locked
# supply_current row.
OPTIONAL = {"budget": {"supply_current"}}


def quantity(value, unit, where):
    """A string such as '40 ns' as a number in the base unit, refused in any other unit."""
    if not isinstance(value, str):
        raise RequirementError(f"{where} must be a quantity in {unit} written as a string, such as \"1 {unit}\", not {value!r}")
    match = QUANTITY.match(value)
    if not match:
        raise RequirementError(f"{where} = {value!r} is not a number with a unit")
    number, prefix, found = match.groups()
    if found != unit:
        raise RequirementError(f"{where} = {value!r} is in {found}, not in {unit}")
    if unit in ("degC", "/V") and prefix:
        raise RequirementError(f"{where} = {value!r} takes no prefix")
    result = float(number) * PREFIXES[prefix or ""]
    if not math.isfinite(result):
        raise RequirementError(f"{where} = {value!r} is not finite")
    return result


def number(value, where, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (whole and not isinstance(value, int)):
        raise RequirementError(f"{where} must be a {'whole number' if whole else 'plain number'}, not {value!r}")
    if not math.isfinite(value):
        raise RequirementError(f"{where} is not finite")
    return value


def span(value, unit, where):
    if not isinstance(value, list) or len(value) != 2:
        raise RequirementError(f"{where} must be a list of the lowest and highest value")
    low, high = (quantity(item, unit, f"{where}[{index}]") for index, item in enumerate(value))
    if low > high:
        raise RequirementError(f"{where} runs from {value[0]} down to {value[1]}; give the lowest first")
    return low, high


def within(value, low, high, where, low_open=False, high_open=False):
    below = value <= low if low_open else value < low
    above = value >= high if high_open else value > high
    if below or above:
        left = "(" if low_open else "["
        right = ")" if high_open else "]"
        raise RequirementError(f"{where} = {value:g} lies outside {left}{low:g}, {high:g}{right}")
    return value


def kind(data):
    """What a TOML file read as data holds, told by the tables that only that kind has, or None."""
    tables = {key for key, value in data.items() if isinstance(value, dict)}
    if "converter" in tables or "kit" in data:
        return "a converter specification"
    if tables & {"ota", "mdac"}:
        return "a sized point"
    if tables >= {"sampling", "unit", "settling"}:
        return "the minimums that bakgain requirements writes"
    return None


def load(path):
    """Read and check a converter specification. Raises RequirementError naming the file and key at fault."""
    path = Path(path)
    if not path.is_file():
        raise RequirementError(f"{path}: no such specification file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RequirementError(f"{path}: not a TOML file ({error})") from None
    found = kind(data)
    if found not in (None, "a converter specification"):
        raise RequirementError(f"{path} is {found}, not a converter specification")

    for table, keys in SCHEMA.items():
        where = f"{path}: " + (f"[{table}]" if table else "top level")
        if table is None:
            entries = {key: value for key, value in data.items() if not isinstance(value, dict)}
        else:
            entries = data.get(table)
            if not isinstance(entries, dict):
                raise RequirementError(f"{path}: missing table [{table}]")
        missing = sorted(keys - set(entries))
        if missing:
            raise RequirementError(f"{where} is missing key {missing[0]!r}")
        unknown = sorted(set(entries) - keys - OPTIONAL.get(table, set()))
        if unknown:
            raise RequirementError(f"{where} has unknown keys: {', '.join(unknown)}")
    unknown = sorted(set(key for key, value in data.items() if isinstance(value, dict)) - set(SCHEMA) - {None})
    if unknown:
        raise RequirementError(f"{path}: unknown tables: {', '.join(unknown)}")

    if data["kit"] != KIT:
        raise RequirementError(f"{path}: kit {data['kit']!r} is not served; bakgain sizes for {KIT} only")

    def field(section, key, low, high, unit=None, whole=False, low_open=True, high_open=True):
        where = f"{path}: {section}.{key}"
        value = data[section][key]
        value = quantity(value, unit, where) if unit else number(value, where, whole)
        return within(value, low, high, where, low_open, high_open)

    resolution = field("converter", "resolution", 4, 16, whole=True, low_open=False, high_open=False)
    clock = field("converter", "clock", 0, math.inf, unit="Hz")
    phase = field("converter", "phase", 0, math.inf, unit="s")

    # A stage gain of two makes C2 at most half of what the summing node sees.
    feedback_factor = field("converter", "feedback_factor", 0, 0.5, high_open=False)

    supply = span(data["converter"]["supply"], "V", f"{path}: converter.supply")
    within(supply[0], 0, math.inf, f"{path}: converter.supply[0]", low_open=True, high_open=True)
    temperature = span(data["converter"]["temperature"], "degC", f"{path}: converter.temperature")
    within(temperature[0], -KELVIN, math.inf, f"{path}: converter.temperature[0]", low_open=True, high_open=True)

    # Each output swings at most rail to rail at the lowest supply.
    full_scale = field("converter", "full_scale", 0, 2 * supply[0], unit="V", high_open=False)

    settling_error = field("budget", "settling_error", 0, full_scale / 2, unit="V")
    noise = field("budget", "noise", 0, math.inf, unit="V")
    gain_sigma = field("budget", "gain_sigma", 0, 1)
    samples = field("budget", "samples", 2, math.inf, whole=True, low_open=False)
    confidence = field("budget", "confidence", 0, 1)
    supply_current = field("budget", "supply_current", 0, math.inf, unit="A") if "supply_current" in data["budget"] else None

    # gm/ID never passes q/kT, the weak-inversion ceiling with a slope factor of one, at the coldest corner.
    ceiling = ELECTRON / (BOLTZMANN * (temperature[0] + KELVIN))
    input_gm_id = field("opamp", "input_gm_id", 0, ceiling, unit="/V")

    if phase > 1 / (2 * clock):
        raise RequirementError(f"{path}: a phase of {phase * 1e9:g} ns does not fit in half of the {1e9 / clock:g} ns clock period")
    return Spec(path, resolution, full_scale, clock, phase, feedback_factor, supply, temperature,
                settling_error, noise, gain_sigma, samples, confidence, input_gm_id, supply_current)


# CORNERS
def worst(items, key):
    """The item with the largest key: the corner that binds a minimum, so that a corner set is judged by its worst."""
    items = list(items)
    if not items:
        raise RequirementError("no corner to judge")
    return max(items, key=key)


def slowest(conditions):
    """Lowest supply first, then the highest temperature, where carrier mobility is lowest."""
    return worst(conditions, key=lambda condition: (-condition.vdd, condition.temp))


# SAMPLING CAPACITANCE
def sampling_capacitance(noise, temperature):
    """Least capacitance per side that samples the input, C1 + C2, for the noise row.

    The thesis, Section 4.3.2 (Thermal noise), gives kT/C on the sampling capacitor. The noise row
    refers noise to the stage input, differential, as the root sum of the sampled part and the
    amplify-phase part over the stage gain. Both C1 and C2 sample vin, and with bottom-plate sampling
    each side holds kT/(C1 + C2) when its inner plate opens. The two sides are independent, so the
    differential sampled variance is 2 kT / (C1 + C2). In the amplify phase that charge reaches the
    output as 2 vn and so refers back to the input as vn. The sampled part alone may not exceed the
    whole row, which gives C1 + C2 >= 2 kT / vn^2. This is a true lower bound and spends the whole
    row on sampling; the amplify phase's share is judged by the noise bench.
    """
    return 2 * BOLTZMANN * (temperature + KELVIN) / noise ** 2


def sampled_noise(capacitance, temperature):
    """Input-referred differential rms noise of the sampling phase with capacitance per side."""
    return math.sqrt(2 * BOLTZMANN * (temperature + KELVIN) / capacitance)


# DC GAIN
def dc_gain(resolution, feedback_factor):
    """Least open-loop DC gain, as a ratio.

    The thesis, Section 4.3.3 (Finite gain errors of OTAs), writes the closed-loop gain as
    (1 + C1/C2) / (1 + 1/(beta A)), so a large gain leaves a relative error of 1/(beta A). After the
    multiply by two one bit is resolved, so the error is held against the next cycle's LSB, the full
    scale 2 Vref over 2^(N-1). The thesis asks for half of it. The largest residue is Vref, so
    Vref / (beta A) <= Vref / 2^(N-1), which gives A >= 2^(N-1) / beta. With beta = 1/2 that is
    A >= 2^N, 72.2 dB for 12 bits, the 72 dB that the thesis states in Section 5.4.2. The bound at
    the output, Vref / 2^(N-1), is also the residue_error row (0.98 mV for 10 bits).
    """
    return 2 ** (resolution - 1) / feedback_factor


def gain_error(gain, feedback_factor):
    """Relative closed-loop gain error of a finite open-loop gain, in the thesis's large-gain form."""
    return 1 / (feedback_factor * gain)


# SETTLING
def slew_knee(feedback_factor, input_gm_id):
    """Output error below which the loop settles linearly, x = SR tau.

    The input pair passes its whole tail current when beta e = I_tail / gm1, and gm1 = (gm/ID) I_tail / 2,
    so x = 2 / (beta gm/ID). The knee does not depend on the compensation capacitor, since both SR
    and 1/tau scale with 1/Cc.
    """
    return 2 / (feedback_factor * input_gm_id)


def settling_time(step, error, tau, knee):
    """Slewing plus linear settling, t = (dV - x)/SR + tau ln(x/eps) with x = SR tau.

    An error budget at or above the knee is reached while the output still slews, in (dV - eps)/SR.
    """
    if knee >= step:
        return tau * math.log(step / error)
    if error >= knee:
        return (step - error) * tau / knee
    return (step - knee) * tau / knee + tau * math.log(knee / error)


def settled_error(step, time, tau, knee):
    """Error left after time, by the same model."""
    if knee >= step:
        return step * math.exp(-time / tau)
    slewing = (step - knee) * tau / knee
    if time <= slewing:
        return step - knee / tau * time
    return knee * math.exp(-(time - slewing) / tau)


def time_constant(step, error, phase, knee):
    """Largest closed-loop time constant that settles step to error in phase.

    The thesis, Section 4.3.3, takes the dominant pole's time constant tau = 1 / (beta 2 pi GBW)
    (eq. 4.9) and asks it to settle within the phase. We add slewing. The time is linear in tau for
    a fixed knee, so tau = phase / ((dV - x)/x + ln(x/eps)), and tau = phase / ln(dV/eps) when the
    step never slews.
    """
    if error >= step:
        raise RequirementError(f"a settling error of {error * 1e3:g} mV is not smaller than the {step * 1e3:g} mV step")
    return phase / settling_time(step, error, 1.0, knee)


# MATCHING
def chi_square_quantile(probability, freedom):
    """The chi-square quantile, by bisection on the regularised lower incomplete gamma function."""
    if not 0 < probability < 1 or freedom < 1:
        raise RequirementError(f"no chi-square quantile for p = {probability}, {freedom} degrees of freedom")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lower_gamma(a, x):
    """Regularised lower incomplete gamma P(a, x): the series below a + 1, a continued fraction above."""
    if x <= 0:
        return 0.0
    front = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        for step in range(1, 1000):
            term *= x / (a + step)
            total += term
            if abs(term) < abs(total) * 1e-15:
                return front * total
        raise RequirementError(f"incomplete gamma series did not converge at a = {a}, x = {x}")
    # Lentz's method
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for step in range(1, 1000):
        an = -step * (step - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        h *= delta
        if abs(delta - 1) < 1e-15:
            return 1 - front * h
    raise RequirementError(f"incomplete gamma fraction did not converge at a = {a}, x = {x}")


def gain_sigma(area):
    """Relative sigma of the differential stage gain for capacitors of area um2 each.

    Each side's gain is 1 + C1/C2 = 2, and C1/C2 carries sqrt(2) sigma_C, so one side has
    sigma_C / sqrt(2) of relative gain error. The differential gain averages two independent sides,
    which takes another sqrt(2): sigma_G / G = sigma_C / 2 = 0.5 % / sqrt(A).
    """
    return CMIM_MISMATCH_UM / math.sqrt(area) / 2


def estimate_bound(samples, confidence):
    """Ratio of the true sigma to the limit that lets an estimate from samples pass with confidence.

    (n - 1) s^2 / sigma^2 follows chi-square with n - 1 degrees of freedom, so s stays at or below
    the limit with that confidence when sigma <= limit sqrt((n - 1) / chi2(confidence, n - 1)).
    """
    return math.sqrt((samples - 1) / chi_square_quantile(confidence, samples - 1))


def matching_area(limit, samples, confidence):
    """Least area per capacitor in um2 whose gain sigma passes a samples-large estimate with confidence."""
    return (CMIM_MISMATCH_UM / (2 * limit * estimate_bound(samples, confidence))) ** 2


def cmim_capacitance(area):
    """Capacitance of a square cap_cmim of area um2, area and perimeter terms at typ."""
    return CMIM_AREA_F_PER_UM2 * area + CMIM_PERIMETER_F_PER_UM * 4 * math.sqrt(area)


def cmim_area(capacitance):
    """Area in um2 of the square cap_cmim of that capacitance at typ, the inverse of cmim_capacitance."""
    side = (-4 * CMIM_PERIMETER_F_PER_UM + math.sqrt((4 * CMIM_PERIMETER_F_PER_UM) ** 2 + 4 * CMIM_AREA_F_PER_UM2 * capacitance)) / (2 * CMIM_AREA_F_PER_UM2)
    return side ** 2


# SOLVER
@dataclass(frozen=True)
class Requirements:
    spec: Spec
    sampling_capacitance: float
    sampling_condition: Condition
    noise_unit: float
    matching_area: float
    matching_unit: float
    unit: float
    unit_area: float
    unit_binds: str
    dc_gain: float
    time_constant: float
    knee: float
    settling_condition: Condition

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.dc_gain)

    @property
    def closed_loop_bandwidth(self):
        return 1 / (2 * math.pi * self.time_constant)

    @property
    def gbw(self):
        return self.closed_loop_bandwidth / self.spec.feedback_factor

    @property
    def slew_rate(self):
        return self.knee / self.time_constant


def solve(spec):
    """The four minimums of a specification, each judged at its worst corner."""
    conditions = spec.conditions

    hottest = worst(conditions, key=lambda condition: sampling_capacitance(spec.noise, condition.temp))
    sampling = sampling_capacitance(spec.noise, hottest.temp)
    noise_unit = sampling / 2

    area = matching_area(spec.gain_sigma, spec.samples, spec.confidence)
    matching_unit = cmim_capacitance(area)
    unit = max(noise_unit, matching_unit)
    binds = "matching" if matching_unit >= noise_unit else "noise"

    gain = dc_gain(spec.resolution, spec.feedback_factor)

    slow = slowest(conditions)
    knee = slew_knee(spec.feedback_factor, spec.input_gm_id)
    tau = time_constant(spec.reference, spec.settling_error, spec.phase, knee)
    result = Requirements(spec, sampling, hottest, noise_unit, area, matching_unit, unit, cmim_area(unit), binds,
                          gain, tau, knee, slow)
    if result.closed_loop_bandwidth >= FASTEST_FT_HZ:
        raise RequirementError(f"{spec.path}: settling {spec.reference * 1e3:g} mV to {spec.settling_error * 1e3:g} mV in "
                               f"{spec.phase * 1e9:g} ns needs a closed-loop bandwidth of {result.closed_loop_bandwidth / 1e9:.3g} GHz, "
                               f"above the {FASTEST_FT_HZ / 1e9:g} GHz fT of the kit's fastest device")
    return result


# REPORT
def rows(result):
    spec = result.spec
    hottest = f"{result.sampling_condition.temp:g} C, the hottest"
    slow = f"{result.settling_condition.name}, the slowest"
    sample_text = f"{spec.gain_sigma:g} over {spec.samples} samples at {spec.confidence * 100:g} %"
    return [
        ("sampling capacitance, C1 + C2 a side", f"{result.sampling_capacitance * 1e15:.1f} fF", hottest, f"noise {spec.noise * 1e3:g} mV rms"),
        ("unit capacitor for noise", f"{result.noise_unit * 1e15:.1f} fF", hottest, f"noise {spec.noise * 1e3:g} mV rms"),
        ("unit capacitor area for matching", f"{result.matching_area:.1f} um2", "every corner", f"gain sigma {sample_text}"),
        ("unit capacitor for matching", f"{result.matching_unit * 1e15:.1f} fF", "every corner", f"gain sigma {sample_text}"),
        ("unit capacitor", f"{result.unit * 1e15:.1f} fF, {result.unit_area:.1f} um2", "every corner", f"{result.unit_binds} binds"),
        ("dc gain", f"{result.dc_gain_db:.2f} dB", "every corner", f"half an LSB of the next cycle at beta {spec.feedback_factor:g}"),
        ("closed-loop time constant", f"{result.time_constant * 1e9:.3f} ns", slow, f"{spec.settling_error * 1e3:g} mV in {spec.phase * 1e9:g} ns"),
        ("closed-loop bandwidth", f"{result.closed_loop_bandwidth / 1e6:.2f} MHz", slow, f"{spec.settling_error * 1e3:g} mV in {spec.phase * 1e9:g} ns"),
        ("gbw", f"{result.gbw / 1e6:.2f} MHz", slow, f"{spec.settling_error * 1e3:g} mV in {spec.phase * 1e9:g} ns"),
        ("slew rate", f"{result.slew_rate / 1e6:.1f} V/us", slow, f"knee {result.knee * 1e3:.0f} mV at gm/ID {spec.input_gm_id:g}"),
    ]


def table(result):
    header = ("Minimum", "Value", "Judged at", "From")
    body = rows(result)
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(4)]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in [header, *body]]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def toml(result):
    spec = result.spec
    return "\n".join([
        f"# Written by bakgain requirements from {spec.path}; do not edit.",
        f"resolution = {spec.resolution}",
        f"feedback_factor = {spec.feedback_factor!r}",
        "",
        "[sampling]",
        f"capacitance_ff = {result.sampling_capacitance * 1e15:.4f}",
        f"temperature_c = {result.sampling_condition.temp!r}",
        "",
        "[unit]",
        f"noise_ff = {result.noise_unit * 1e15:.4f}",
        f"matching_area_um2 = {result.matching_area:.4f}",
        f"matching_ff = {result.matching_unit * 1e15:.4f}",
        f"capacitance_ff = {result.unit * 1e15:.4f}",
        f"area_um2 = {result.unit_area:.4f}",
        f"binds = \"{result.unit_binds}\"",
        "",
        "[gain]",
        f"dc_gain_db = {result.dc_gain_db:.4f}",
        "",
        "[settling]",
        f"time_constant_ns = {result.time_constant * 1e9:.5f}",
        f"closed_loop_bandwidth_mhz = {result.closed_loop_bandwidth / 1e6:.4f}",
        f"gbw_mhz = {result.gbw / 1e6:.4f}",
        f"slew_rate_v_per_us = {result.slew_rate / 1e6:.4f}",
        f"knee_mv = {result.knee * 1e3:.4f}",
        f"vdd = {result.settling_condition.vdd!r}",
        f"temperature_c = {result.settling_condition.temp!r}",
        "",
    ])


def write(result, output):
    """Write the minimums whole or not at all."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(toml(result))
    partial.replace(output)
    return output
