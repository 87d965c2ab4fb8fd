import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bakgain import spice
from bakgain.benches import saturation
from bakgain.netlist import NetlistError, number, subcircuit
from bakgain.sizing import SizingError, load

STEP = spice.ROOT / "benches" / "step.sp"
MEASURE = spice.ROOT / "benches" / "offset.sp"
GENERATOR = spice.ROOT / ".venv-hdl21" / "bin" / "python"
MISMATCH = "sg13g2_moslv_mismatch.lib"
KINDS = ("nmos", "pmos")
TERMS = ("delvto", "factuo", "dw", "dl")
GROUPS = ("input", "sink", "cmfb_sink", "psource")
SIDES = ("p", "n")
SIGMAS = 3
INCLUDES = (f"sigma is the sum over the {', '.join(GROUPS)} pairs with each device's gm and ID from ngspice's operating "
            "point of the loop bench, the figure signoff's offset bench uses. bakgain predict takes gm and ID from the "
            "gm/ID tables instead.")
SEEDS = range(1, 41)
AGREEMENT = 0.25
SIZE_TOLERANCE = 0.01
SIGNOFF = ("CORNER", "NETLIST", "HEADER", "DIR")
OPERATING_POINT = "operating_point.txt"
MISMATCH_LINE = re.compile(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)$", re.I)
PRINTED = re.compile(r"^@n\.xota\.(\S+)\.nsg13_lv_[np]mos\[(gm|ids)\]\s*=\s*(\S+)\s*$", re.M)
CONDITIONS = re.compile(r"(?m)^\.include\s+build/cells/ota_conditions\.spice[ \t]*$")
OFFSET = re.compile(r"(?m)^\.param input_offset=0[ \t]*$")


class OffsetError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    """One simulated device: the schematic instance itself, or one finger of it in an extracted netlist."""
    name: str
    instance: str
    kind: str
    w: float
    l: float
    m: float = 1.0


@dataclass(frozen=True)
class Estimate:
    sigma_mv: float
    parts: dict
    terms: dict
    gm_input: float
    instances: dict


@dataclass(frozen=True)
class Case:
    offset_mv: float
    plus_mv: float
    minus_mv: float

    @property
    def worst_mv(self):
        return max(self.plus_mv, self.minus_mv)

    @property
    def worse_sign(self):
        return "+" if self.plus_mv >= self.minus_mv else "-"


# KIT
def mismatch_file():
    return spice.kit() / "libs.tech" / "ngspice" / "models" / MISMATCH


def parameters(path=None):
    """{kind: {term: one sigma}} from the kit's lv MOSFET mismatch file. The kit's model applies delvto (V)
    and factuo (relative) scaled by 1/sqrt(W L in um2), and dw and dl (m) absolute, each as agauss of 1 sigma."""
    path = Path(path) if path is not None else mismatch_file()
    if not path.is_file():
        raise OffsetError(f"{path}: no kit mismatch file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise OffsetError(f"{path}: {error}") from None
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        where = f"{path}:{line_number}"
        match = MISMATCH_LINE.match(line)
        if not match:
            raise OffsetError(f"{where}: unparsed line {line!r}")
        key = match[1].lower(), match[2].lower()
        try:
            sigma = float(match[3])
        except ValueError:
            raise OffsetError(f"{where}: {match[3]!r} is not a number") from None
        if not math.isfinite(sigma) or sigma <= 0:
            raise OffsetError(f"{where}: {match[3]} is not a positive sigma")
        if key in found:
            raise OffsetError(f"{where}: {key[0]} {key[1]} comes twice")
        found[key] = sigma
    missing = [f"{kind} {term}" for kind in KINDS for term in TERMS if (kind, term) not in found]
    if missing:
        raise OffsetError(f"{path}: no {', '.join(missing)}")
    return {kind: {term: found[kind, term] for term in TERMS} for kind in KINDS}


# NETLISTS
def generate(sizing, folder, cell="ota"):
    """The sized point's netlist of cell and its conditions, written by the generator into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{cell}.spice"
    command = [str(GENERATOR), "-m", f"bakgain.circuits.{cell}", str(project_path(sizing.path)), str(output.resolve())]
    try:
        result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    except OSError as error:
        raise OffsetError(f"the netlist generator did not start: {error}") from None
    if result.returncode != 0 or not output.is_file():
        said = result.stderr.strip().splitlines()
        raise OffsetError(f"the netlist generator failed on {sizing.path}: {said[-1][-300:] if said else f'exit {result.returncode}'}")
    return output


def project_path(path):
    """The sized point's path as make gives it to the generator, under the project where it lies there, since
    the generator writes it into the netlist's first line."""
    path = Path(path).resolve()
    try:
        return path.relative_to(spice.ROOT)
    except ValueError:
        return path


def instances():
    """{schematic instance: group} of the devices that the estimate takes."""
    return {f"x{group}_{side}": group for group in GROUPS for side in SIDES}


def fingers(netlist, reference):
    """{simulated name: Finger} of every device of the estimate's instances, mapped to its instance as the
    saturation check maps an extracted netlist's fingers."""
    owner = saturation.owners(saturation.transistors(netlist), saturation.transistors(reference))
    wanted = instances()
    try:
        _, lines = subcircuit(netlist, saturation.CELL)
    except NetlistError as error:
        raise OffsetError(str(error)) from None
    found = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if wanted.get(owner.get(name)) is None:
            continue
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        where = f"{netlist}: {words[0]}"
        try:
            w, l = (number(settings[key], where) for key in ("w", "l"))
            m = number(settings.get("m", "1"), where)
        except KeyError as error:
            raise OffsetError(f"{where} has no {error.args[0]}") from None
        except NetlistError as error:
            raise OffsetError(str(error)) from None
        found[name] = Finger(name, owner[name], saturation.KINDS[model], w, l, m)
    missing = [name for name in wanted if name not in {finger.instance for finger in found.values()}]
    if missing:
        raise OffsetError(f"{netlist} holds no device of {', '.join(missing)}")
    return found


def check_sizes(found, sizing):
    """Each instance's fingers must add up to its group's width in the sized point, at its length."""
    for instance, group in instances().items():
        device = sizing[group]
        own = [finger for finger in found.values() if finger.instance == instance]
        width = sum(finger.w * finger.m for finger in own) * 1e6
        if any(finger.kind != device.kind for finger in own):
            raise OffsetError(f"{instance} is not {device.kind} as ota.{group} in {sizing.path}")
        if abs(width - device.w) > SIZE_TOLERANCE * device.w:
            raise OffsetError(f"{instance} draws {width:g} um where {sizing.path} gives ota.{group}.w = {device.w:g} um")
        for finger in own:
            if abs(finger.l * 1e6 - device.l) > SIZE_TOLERANCE * device.l:
                raise OffsetError(f"{finger.name} has l = {finger.l * 1e6:g} um where {sizing.path} gives {device.l:g} um")


# OPERATING POINT
def deck(netlist, conditions, header, found):
    """The saturation check's operating-point deck, reading the sized point's own conditions."""
    control = []
    for finger in found.values():
        device = f"@n.xota.{finger.name}.nsg13_lv_{finger.kind}"
        control.append(f"print {device}[gm] {device}[ids]")
    return saturation.operating_point(netlist, header, control, conditions)


def printed(log, names):
    """{name: (gm, ids)} as magnitudes, since PSP reports a PMOS, or a finger drawn with drain and source
    swapped, with either sign."""
    found = {}
    for name, values in saturation.printed(log, names, PRINTED, ("gm", "ids")).items():
        gm, ids = (abs(value) for value in values)
        if not all(math.isfinite(value) and value > 0 for value in (gm, ids)):
            raise OffsetError(f"{name} has gm {gm:g} S and ids {ids:g} A, not a device that conducts")
        found[name] = (gm, ids)
    return found


# ESTIMATE
def variances(finger, gm, ids, kit):
    """{term: variance of the drain current in A2} of one simulated device. delvto reaches the current
    through gm, factuo as a relative current, dw and dl as ids dw/W and ids dl/L."""
    sigma = kit[finger.kind]
    area = finger.m * finger.w * finger.l * 1e12
    return {
        "delvto": (gm * sigma["delvto"]) ** 2 / area,
        "factuo": (ids * sigma["factuo"]) ** 2 / area,
        "dw": (ids * sigma["dw"] / finger.w) ** 2,
        "dl": (ids * sigma["dl"] / finger.l) ** 2,
    }


def combine(found, points, kit):
    """The input-referred offset sigma from each device's drain-current error over gm of one input device.

    We take the input pair, the folding sinks (sink and cmfb_sink) and the PMOS loads (psource), both halves
    of each, whose drain-current errors reach the first stage's outputs at a ratio of 1. The cascodes, the
    tail, the second stage and the CMFB pair reach the input divided by a gain and are left out, as is the
    threshold's own length dependence, which in this kit lowers a longer device's threshold and so takes
    back part of the dl term. An extracted netlist draws each finger on its own: delvto and factuo add up to
    the same area law as the schematic's one draw, the dl term averages down by the square root of the
    finger count, and the dw term, being absolute a finger, grows by it.
    """
    group_of = instances()
    conducting, variance = {}, {}
    for name, finger in found.items():
        gm, ids = points[name]
        before = conducting.get(finger.instance, (0.0, 0.0))
        conducting[finger.instance] = (before[0] + gm, before[1] + ids)
        group = variance.setdefault(group_of[finger.instance], dict.fromkeys(TERMS, 0.0))
        for term, value in variances(finger, gm, ids, kit).items():
            group[term] += value
    gm_input = sum(conducting[f"xinput_{side}"][0] for side in SIDES) / len(SIDES)
    terms = {group: {term: 1e3 * math.sqrt(value) / gm_input for term, value in each.items()} for group, each in variance.items()}
    parts = {group: math.sqrt(sum(value ** 2 for value in each.values())) for group, each in terms.items()}
    sigma = math.sqrt(sum(value ** 2 for value in parts.values()))
    return Estimate(sigma, parts, terms, gm_input, conducting)


def estimate(sizing, netlist, reference, header, folder, kit):
    """The offset estimate at the corner of header, on netlist, whose instances reference names. reference
    is the sized point's generated netlist, with its conditions beside it."""
    found = fingers(netlist, reference)
    check_sizes(found, sizing)
    folder = Path(folder)
    path = folder / OPERATING_POINT
    path.unlink(missing_ok=True)
    conditions = Path(reference).with_name("ota_conditions.spice")
    log = spice.simulate(deck(netlist, conditions, header, found), folder)
    result = combine(found, printed(log, found), kit)
    lines = [f"{instance} {gm:.6e} {ids:.6e}" for instance, (gm, ids) in result.instances.items()]
    path.write_text("instance gm_S ids_A\n" + "\n".join(lines) + "\n")
    return result


# BENCHES
def conditioned(text, conditions):
    """A bench's text reading the sized point's own conditions."""
    if len(CONDITIONS.findall(text)) != 1:
        raise OffsetError("the bench holds no single include of build/cells/ota_conditions.spice")
    return CONDITIONS.sub(lambda _: f".include {Path(conditions).resolve()}", text)


def bench(text, header, folder, netlist):
    """A bench's figures at the corner of header, as spice.run gives them for a corner of its own."""
    title, _, body = text.partition("\n")
    log = spice.simulate("\n".join([title, header.rstrip(), f".include {Path(netlist).resolve()}", body]), folder)
    return {name.lower(): float(value) for name, value in spice.VALUE.findall(log)}


def shifted(text, offset_mv):
    if len(OFFSET.findall(text)) != 1:
        raise OffsetError("the step bench holds no single '.param input_offset=0' line")
    return OFFSET.sub(lambda _: f".param input_offset={offset_mv:.6g}m", text)


def case(sigma_mv, run, text=None):
    """The step bench at plus and minus three sigma of input offset. run(text, name) gives a run's figures."""
    text = STEP.read_text() if text is None else text
    offset = SIGMAS * sigma_mv
    errors = {}
    for name, sign in (("plus", 1), ("minus", -1)):
        figures = run(shifted(text, sign * offset), name)
        value = figures.get("step_error_mv")
        if value is None:
            raise OffsetError(f"the step bench at {sign * offset:+.3f} mV printed no step_error_mv")
        if not math.isfinite(value) or value < 0:
            raise OffsetError(f"the step bench at {sign * offset:+.3f} mV printed step_error_mv = {value}")
        errors[name] = value
    return Case(offset, errors["plus"], errors["minus"])


def samples(netlist, conditions, folder, seeds=SEEDS, workers=None):
    """{seed: input offset in mV} of the offset bench at tt with the kit's mismatch, one run a seed."""
    corner = spice.corners()["tt"]
    text = conditioned(MEASURE.read_text(), conditions)

    def one(seed):
        figures = spice.run(text, corner, Path(folder) / f"seed_{seed}", [netlist], mismatch=True, seed=seed)
        value = figures.get("input_offset_mv")
        if value is None or not math.isfinite(value):
            raise OffsetError(f"the offset bench printed no input_offset_mv at seed {seed}")
        return value

    seeds = list(seeds)
    with ThreadPoolExecutor(workers or os.cpu_count()) as pool:
        return dict(zip(seeds, pool.map(one, seeds)))


def agrees(estimate_mv, sampled_mv):
    return abs(estimate_mv - sampled_mv) <= AGREEMENT * sampled_mv


# COMMAND
def table(rows):
    """One line a corner: {corner: (Estimate, Case or None)}."""
    with_case = any(found is not None for _, found in rows.values())
    head = f"{'corner':<10} {'sigma mV':>9}" + "".join(f" {group:>9}" for group in GROUPS) + f" {'gm_in uS':>9}"
    if with_case:
        head += f" {'3 sigma mV':>10} {'+ error mV':>10} {'- error mV':>10} {'worse':>5}"
    lines = [head]
    for name, (result, found) in rows.items():
        line = f"{name:<10} {result.sigma_mv:9.3f}" + "".join(f" {result.parts[group]:9.3f}" for group in GROUPS)
        line += f" {result.gm_input * 1e6:9.1f}"
        if found is not None:
            line += f" {found.offset_mv:10.3f} {found.plus_mv:10.4f} {found.minus_mv:10.4f} {found.worse_sign:>5}"
        lines.append(line)
    return "\n".join(lines)


def command(sizing_path, run_case=False, sample_count=None, output=None):
    """bakgain offset. Under signoff (SIGNOFF_* set) one corner on the given netlist, else every locked corner
    on the sized point's own netlist. A step error over the row still exits 0 under signoff, since signoff
    drops every figure of a command that fails and the row could then not show how far it misses."""
    told = {name: os.environ.get(f"SIGNOFF_{name}") for name in SIGNOFF}
    try:
        sizing = load(sizing_path)
        kit = parameters()
        if any(told.values()):
            return under_signoff(sizing, kit, told, run_case)
        return at_every_corner(sizing, kit, run_case, sample_count, output)
    except (OffsetError, SizingError, saturation.SaturationError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2


def under_signoff(sizing, kit, told, run_case):
    missing = [f"SIGNOFF_{name}" for name, value in told.items() if not value]
    if missing:
        raise OffsetError(f"{', '.join(missing)} not set, so this is no signoff run")
    folder = Path(told["DIR"])
    header = f".include {Path(told['HEADER']).resolve()}\n"
    reference = generate(sizing, folder / "schematic")
    result = estimate(sizing, Path(told["NETLIST"]), reference, header, folder / "operating_point", kit)
    found = None
    if run_case:
        conditions = reference.with_name("ota_conditions.spice")
        text = conditioned(STEP.read_text(), conditions)
        found = case(result.sigma_mv, lambda deck_text, name: bench(deck_text, header, folder / name, told["NETLIST"]), text)
    print(f"offset_sigma_mv = {result.sigma_mv:.4f}")
    if found is not None:
        print(f"offset_step_error_mv = {found.worst_mv:.4f}")
        print(f"offset_step_error_plus_mv = {found.plus_mv:.4f}")
        print(f"offset_step_error_minus_mv = {found.minus_mv:.4f}")
    print(table({told["CORNER"]: (result, found)}))
    return 0


def run_folder(sizing_path):
    return spice.ROOT / "build" / "offset" / spice.run_name(sizing_path)


def at_every_corner(sizing, kit, run_case, sample_count, output):
    if sample_count is not None and sample_count < 2:
        raise OffsetError(f"{sample_count} samples give no sigma")
    output = Path(output) if output is not None else run_folder(sizing.path)
    locked = spice.corners()
    netlist = generate(sizing, output / "netlist")
    conditions = netlist.with_name("ota_conditions.spice")

    def one(name):
        header = spice.header(locked[name])
        result = estimate(sizing, netlist, netlist, header, output / name / "operating_point", kit)
        if not run_case:
            return result, None
        text = conditioned(STEP.read_text(), conditions)
        return result, case(result.sigma_mv, lambda deck_text, run: bench(deck_text, header, output / name / run, netlist), text)

    with ThreadPoolExecutor(min(len(locked), os.cpu_count() or 1)) as pool:
        rows = dict(zip(locked, pool.map(one, locked)))
    text = table(rows)
    (output / "table.md").write_text(text + "\n")
    print(text)
    print(INCLUDES)
    if sample_count is None:
        return 0
    offsets = samples(netlist, conditions, output / "samples", range(1, sample_count + 1))
    sampled = statistics.stdev(offsets.values())
    expected = rows["tt"][0].sigma_mv
    print(f"{sample_count} samples at tt, seeds 1 to {sample_count}: sigma {sampled:.3f} mV, mean "
          f"{statistics.mean(offsets.values()):+.3f} mV, against the estimate {expected:.3f} mV ({expected / sampled - 1:+.1%})")
    return 0 if agrees(expected, sampled) else 1
