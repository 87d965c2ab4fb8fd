import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bakgain import requirements
from bakgain.layout import pattern


class SizingError(Exception):
    pass


KINDS = {
    "nmos": ("w", "l", "fingers"),
    "pmos": ("w", "l", "fingers"),
    "cmim": ("w", "l"),
    "rppd": ("w", "l"),
    "rhigh": ("w", "l"),
}

# Device groups of the op-amp and the kind each must be. A group named
# here stands for one device, or for a _p and _n pair in the netlist.
OTA_GROUPS = {
    "bias_reference": "nmos",
    "bias_pmos_sink": "nmos",
    "bias_pmos_diode": "pmos",
    "bias_pcascode_sink": "nmos",
    "bias_pcascode_diode": "pmos",
    "bias_ncascode_source": "pmos",
    "bias_ncascode_diode": "nmos",
    "tail": "pmos",
    "input": "pmos",
    "sink": "nmos",
    "cmfb_sink": "nmos",
    "ncascode": "nmos",
    "pcascode": "pmos",
    "psource": "pmos",
    "reset_nmos": "nmos",
    "reset_pmos": "pmos",
    "driver": "pmos",
    "load": "nmos",
    "miller": "cmim",
    "nulling": "rppd",
    "sense_resistor": "rhigh",
    "sense_capacitor": "cmim",
    "cmfb_tail": "nmos",
    "cmfb_pair": "nmos",
    "cmfb_load": "pmos",
    "cmfb_mirror": "pmos",
    "cmfb_diode": "nmos",
}

# Switch groups of the residue stage. Each is a transmission gate, read from
# GROUP_nmos and GROUP_pmos.
MDAC_SWITCHES = ("input", "feedback", "dac", "summing_reset", "summing", "short", "resample")

# The four capacitors of the stage, each a whole number of units.
MDAC_CAPACITORS = ("c1", "c2", "c3", "c4")

# The first guess makes each capacitor four sub-units of Cu/4, so that all four share the centre of a 4 x 4
# common-centroid core (design review of the plan, R28). [mdac.unit] is the sub-unit. The reader takes any
# equal count that the array holds common-centroid.
SUB_UNITS = 4

# Smallest drawable sizes in um, from the kit's PCell limits.
MINIMUM = {
    "nmos": {"w": 0.15, "l": 0.13},
    "pmos": {"w": 0.15, "l": 0.13},
    "cmim": {"w": 1.14, "l": 1.14},
    "rppd": {"w": 0.5, "l": 0.5},
    "rhigh": {"w": 0.5, "l": 0.96},
}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1

    @property
    def finger_w(self):
        return self.w / self.fingers

    def one_finger(self):
        """A device of one of this device's fingers, as for a dummy beside it."""
        return Device(self.name, self.kind, self.finger_w, self.l, 1)


@dataclass(frozen=True)
class Switch:
    nmos: Device
    pmos: Device


@dataclass(frozen=True)
class MdacSizing:
    unit: Device
    units: dict
    load: Device
    switches: dict

    def __getitem__(self, group):
        return self.switches[group]


@dataclass(frozen=True)
class OtaSizing:
    path: Path
    vcmi: float
    ibias_ua: float
    devices: dict
    mdac: MdacSizing

    def __getitem__(self, group):
        return self.devices[group]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a number, not {value!r}")
    return float(value)


def _device(name, table, kind_wanted, where):
    if not isinstance(table, dict):
        raise SizingError(f"{where} must be a table")
    kind = table.get("kind")
    if kind != kind_wanted:
        raise SizingError(f"{where}.kind must be {kind_wanted!r}, not {kind!r}")
    keys = KINDS[kind]
    unknown = sorted(set(table) - set(keys) - {"kind"})
    if unknown:
        raise SizingError(f"{where} has unknown keys: {', '.join(unknown)}")
    for key in keys:
        if key not in table:
            raise SizingError(f"{where} is missing key {key!r}")
    values = {}
    for key in ("w", "l"):
        values[key] = _number(table[key], f"{where}.{key}")
        if values[key] < MINIMUM[kind][key]:
            raise SizingError(f"{where}.{key} = {values[key]} um is below the kit's {MINIMUM[kind][key]} um")
        if values[key] > 1000:
            raise SizingError(f"{where}.{key} = {values[key]} um is not a size in um")
    if "fingers" in keys:
        fingers = table["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{where}.fingers must be a whole number of at least 1, not {fingers!r}")
        values["fingers"] = fingers
        if values["w"] / fingers < MINIMUM[kind]["w"]:
            raise SizingError(f"{where}: {fingers} fingers leave {values['w'] / fingers:.3f} um each, below the kit's minimum")
    return Device(name, kind, **values)


def load(path):
    """Read and check a sized point. Raises SizingError with the file and key at fault."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such sizing file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a TOML file ({error})") from None
    found = requirements.kind(data)
    if found not in (None, "a sized point"):
        raise SizingError(f"{path} is {found}, not a sized point")
    ota = data.get("ota")
    if not isinstance(ota, dict):
        raise SizingError(f"{path}: missing table [ota]")
    for key in ("vcmi", "ibias_ua"):
        if key not in ota:
            raise SizingError(f"{path}: [ota] is missing key {key!r}")
    vcmi = _number(ota["vcmi"], f"{path}: ota.vcmi")
    if not 0 <= vcmi <= 1.2:
        raise SizingError(f"{path}: ota.vcmi = {vcmi} V lies outside the 1.2 V supply")
    ibias = _number(ota["ibias_ua"], f"{path}: ota.ibias_ua")
    if ibias <= 0:
        raise SizingError(f"{path}: ota.ibias_ua must be positive")
    devices = {}
    for group, kind in OTA_GROUPS.items():
        if group not in ota:
            raise SizingError(f"{path}: missing table [ota.{group}]")
        devices[group] = _device(group, ota[group], kind, f"{path}: ota.{group}")
    unknown = sorted(set(ota) - set(OTA_GROUPS) - {"vcmi", "ibias_ua"})
    if unknown:
        raise SizingError(f"{path}: [ota] has unknown entries: {', '.join(unknown)}")
    unknown = sorted(set(data) - {"ota", "mdac"})
    if unknown:
        raise SizingError(f"{path}: unknown tables: {', '.join(unknown)}")
    return OtaSizing(path, vcmi, ibias, devices, _mdac(data.get("mdac"), path))


def _mdac(table, path):
    if not isinstance(table, dict):
        raise SizingError(f"{path}: missing table [mdac]")
    unit = _device("unit", table.get("unit"), "cmim", f"{path}: mdac.unit")
    if "load" not in table:
        raise SizingError(f"{path}: missing table [mdac.load]")
    load = _device("load", table["load"], "cmim", f"{path}: mdac.load")
    units = table.get("units")
    if not isinstance(units, dict):
        raise SizingError(f"{path}: missing table [mdac.units]")
    counts = {}
    for name in MDAC_CAPACITORS:
        count = units.get(name)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizingError(f"{path}: mdac.units.{name} must be a whole number of at least 1, not {count!r}")
        counts[name] = count
    unknown = sorted(set(units) - set(MDAC_CAPACITORS))
    if unknown:
        raise SizingError(f"{path}: [mdac.units] has unknown entries: {', '.join(unknown)}")

    # The RSD stage needs a gain of two on each side and equal sides, and the array its common centroid.
    given = ", ".join(f"{name} = {counts[name]}" for name in MDAC_CAPACITORS)
    if len(set(counts.values())) != 1:
        raise SizingError(f"{path}: mdac.units must give C1 to C4 equal counts of sub-units, for a gain of two and "
                          f"a common-centroid array, not {given}")
    try:
        pattern.core_side(counts["c1"])
    except pattern.PatternError as error:
        raise SizingError(f"{path}: mdac.units gives {given}. {error}") from None
    switches = {}
    for group in MDAC_SWITCHES:
        sides = {}
        for kind in ("nmos", "pmos"):
            name = f"{group}_{kind}"
            if name not in table:
                raise SizingError(f"{path}: missing table [mdac.{name}]")
            sides[kind] = _device(name, table[name], kind, f"{path}: mdac.{name}")
        switches[group] = Switch(**sides)
    known = {"unit", "units", "load"} | {f"{group}_{kind}" for group in MDAC_SWITCHES for kind in ("nmos", "pmos")}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SizingError(f"{path}: [mdac] has unknown entries: {', '.join(unknown)}")
    return MdacSizing(unit, counts, load, switches)
