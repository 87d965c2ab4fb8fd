import math
import re
from dataclasses import dataclass
from pathlib import Path

from bakgain import spice
from bakgain.netlist import NetlistError, subcircuit

CELL = "ota"
SCHEMATIC = spice.ROOT / "build" / "cells" / "ota.spice"
CONDITIONS = spice.ROOT / "build" / "cells" / "ota_conditions.spice"
POINTS = "operating_point.txt"
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PASSIVES = {"cap_cmim", "rhigh", "rppd"}
SWITCH_GATES = {"rs", "rsb"}
PRINTED = re.compile(r"^@n\.xota\.(\S+)\.nsg13_lv_[np]mos\[(vds|vdss)\]\s*=\s*(\S+)\s*$", re.M)


class SaturationError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    def fits(self, other):
        """Same kind, gate and bulk, with drain and source in either order."""
        return (self.kind, self.gate, self.bulk, sorted((self.drain, self.source))) == \
               (other.kind, other.gate, other.bulk, sorted((other.drain, other.source)))


@dataclass(frozen=True)
class Point:
    name: str
    kind: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


# NETLISTS
def transistors(path, cell=CELL):
    """The kit MOSFETs of a subcircuit, schematic or extracted, by instance name as ngspice knows it."""
    try:
        _, lines = subcircuit(path, cell)
    except NetlistError as error:
        raise SaturationError(str(error)) from None
    found = {}
    for line in lines:
        device = transistor(line.split(), f"{path}: {cell}")
        if device is None:
            continue
        if device.name in found:
            raise SaturationError(f"{path}: {cell} names {device.name} twice")
        found[device.name] = device
    if not found:
        raise SaturationError(f"{path}: {cell} holds no transistor")
    return found


def transistor(words, where):
    """A kit MOSFET, or None for a passive. Anything else could hide a transistor, so it is refused."""
    name = words[0].lower()
    if name[0] in "cr":
        return None
    if name[0] != "x":
        raise SaturationError(f"{where}: {words[0]} is not a kit subcircuit instance")
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    model = nodes.pop() if nodes else ""
    if model in PASSIVES:
        return None
    if model not in KINDS:
        raise SaturationError(f"{where}: {words[0]} uses {model or 'no model'}, which this check does not know")
    if len(nodes) != 4:
        raise SaturationError(f"{where}: {words[0]} has {len(nodes)} nodes, {model} wants 4")
    return Transistor(name, KINDS[model], *nodes)


def saturated(schematic):
    """The instances meant to be saturated. One whose gate is tied to its source is an off dummy, and
    one driven by the reset is a switch, held open at this operating point."""
    return {name: device for name, device in schematic.items()
            if device.gate != device.source and device.gate not in SWITCH_GATES}


def owners(simulated, schematic):
    """{simulated name: schematic instance}, or None for a finger of an off dummy."""
    meant = saturated(schematic)
    found = {}
    for name, finger in simulated.items():
        matches = [device.name for device in schematic.values() if finger.fits(device)]
        if not matches:
            raise SaturationError(f"{name} ({finger.kind} d {finger.drain} g {finger.gate} s {finger.source} b {finger.bulk}) "
                                  f"matches no instance of the schematic")
        # Off dummies may share all their nets, and none of them is judged.
        if len(matches) > 1 and any(match in meant for match in matches):
            raise SaturationError(f"{name} matches {', '.join(matches)}, whose nets are the same")
        found[name] = matches[0] if matches[0] in meant else None
    missing = [name for name in meant if name not in found.values()]
    if missing:
        raise SaturationError(f"the simulated netlist holds no finger of {', '.join(missing)}")
    return found


# DECK
def operating_point(netlist, header, control, conditions=CONDITIONS):
    """The loop bench's DC circuit around the op-amp, with the given lines after op in .control."""
    lines = [
        "Op-amp at the loop bench's operating point",
        header.rstrip(),
        f".include {Path(conditions).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
        "iref vdd ibias {ibias_current}",
        "vfeed feed 0 {2*vcmi - vdd/2}",
        "",
        "* FEEDBACK",
        "rfp outp fbn 10meg",
        "rfn outn fbp 10meg",
        "rsp fbp feed 10meg",
        "rsn fbn feed 10meg",
        "vinjp inp fbp 0",
        "vinjn inn fbn 0",
        "",
        "xota inp inn outp outn vcm ibias 0 vdd vdd 0 ota",
        "",
        ".control",
        "op",
    ]
    return "\n".join(lines + list(control) + [".endc", ".end", ""])


def deck(netlist, header, fingers, conditions=CONDITIONS):
    """vds and vdss of each finger in fingers {name: kind}."""
    control = []
    for name, kind in fingers.items():
        device = f"@n.xota.{name}.nsg13_lv_{kind}"
        control.append(f"print {device}[vds] {device}[vdss]")
    return operating_point(netlist, header, control, conditions)


def printed(log, fingers, pattern=PRINTED, quantities=("vds", "vdss")):
    """{name: values in the order of quantities} from the log, each printed once for every finger and
    for nothing else. PSP gives vds and vdss as magnitudes for either kind and either orientation."""
    values = {}
    for name, quantity, text in pattern.findall(log):
        if (name, quantity) in values:
            raise SaturationError(f"ngspice printed {quantity} of {name} twice")
        try:
            values[name, quantity] = float(text)
        except ValueError:
            raise SaturationError(f"ngspice printed {quantity} of {name} as {text!r}") from None
    found = {}
    for name in fingers:
        if any((name, quantity) not in values for quantity in quantities):
            raise SaturationError(f"ngspice printed no {' or no '.join(quantities)} of {name}")
        found[name] = tuple(values[name, quantity] for quantity in quantities)
    extra = {name for name, _ in values} - set(fingers)
    if extra:
        raise SaturationError(f"ngspice printed {', '.join(sorted(extra))}, which the deck did not ask for")
    return found


# OPERATING-POINT FILE
def write(path, fingers, values):
    lines = [f"{name} {fingers[name]} {abs(vds):.6e} {vdss:.6e}" for name, (vds, vdss) in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path, fingers):
    """{name: Point} of an operating-point file that must hold each of fingers {name: kind} once."""
    path = Path(path)
    if not path.is_file():
        raise SaturationError(f"{path}: no operating-point file")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if len(words) != 4:
            raise SaturationError(f"{where}: wants name, kind, |Vds| and Vdsat, not {line!r}")
        name, kind, *figures = words
        try:
            vds, vdsat = (float(figure) for figure in figures)
        except ValueError:
            raise SaturationError(f"{where}: {line!r} holds a non-number") from None
        if not all(math.isfinite(value) and value >= 0 for value in (vds, vdsat)):
            raise SaturationError(f"{where}: {line!r} holds a value that is not a finite magnitude")
        if name not in fingers:
            raise SaturationError(f"{where}: {name} is not a device of the deck")
        if kind != fingers[name]:
            raise SaturationError(f"{where}: {name} is {fingers[name]}, not {kind}")
        if name in points:
            raise SaturationError(f"{where}: {name} comes twice")
        points[name] = Point(name, kind, vds, vdsat)
    if not points:
        raise SaturationError(f"{path}: empty")
    missing = [name for name in fingers if name not in points]
    if missing:
        raise SaturationError(f"{path}: no line for {', '.join(missing)}")
    return points


# MARGINS
def by_instance(points, owner, order):
    """The worst finger of each instance in order, named by the instance without its x."""
    worst = {}
    for name, point in points.items():
        instance = owner[name]
        if instance not in worst or point.margin < worst[instance].margin:
            worst[instance] = Point(instance[1:], point.kind, point.vds, point.vdsat)
    missing = [name for name in order if name not in worst]
    if missing:
        raise SaturationError(f"no operating point for {', '.join(missing)}")
    return [worst[name] for name in order]


def worst(points):
    """The device of least margin, the first of equal ones."""
    if not points:
        raise SaturationError("no device to judge")
    return min(points, key=lambda point: point.margin)


def holds(point):
    return point.margin >= 0


def check(header, folder, netlist=SCHEMATIC, schematic=SCHEMATIC, conditions=CONDITIONS):
    """Each saturated instance's worst finger at the operating point, in schematic order, with the sized
    point's conditions."""
    reference = transistors(schematic)
    simulated = transistors(netlist)
    owner = owners(simulated, reference)
    fingers = {name: simulated[name].kind for name in simulated if owner[name] is not None}
    folder = Path(folder)
    path = folder / POINTS
    path.unlink(missing_ok=True)
    log = spice.simulate(deck(netlist, header, fingers, conditions), folder)
    write(path, fingers, printed(log, fingers))
    points = read(path, fingers)
    return by_instance(points, {name: owner[name] for name in points}, saturated(reference))


def table(points):
    lines = [f"{'device':<24} {'|Vds| mV':>9} {'Vdsat mV':>9} {'margin mV':>10}"]
    for point in points:
        lines.append(f"{point.name:<24} {point.vds * 1e3:9.1f} {point.vdsat * 1e3:9.1f} {point.margin * 1e3:10.2f}")
    return "\n".join(lines)
