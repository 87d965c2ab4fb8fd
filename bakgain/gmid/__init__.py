import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from bakgain.requirements import KIT

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "gmid"

# GRID
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6)
DRAIN_VOLTAGES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
GATE_STEP = 0.01
WIDTH = 5e-6

# Columns in SI units: m, V, V, A/m, 1/V, 1, Hz, F/m, F/m, V, V.
COLUMNS = ("l", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cdd_w", "vth", "vdsat")
HEADER = ("kit", "device", "corner", "process", "vdd", "temp", "width")

# Quantities that scale as powers of L are interpolated on log scales.
POWER_LAW = {"id_w", "gm_gds", "ft", "cgg_w", "cdd_w"}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    l: float
    vds: float
    vgs: float
    id_w: float
    gm_id: float
    gm_gds: float
    ft: float
    cgg_w: float
    cdd_w: float
    vth: float
    vdsat: float


def path(device, corner, folder=FOLDER):
    return Path(folder) / f"{device}_{corner}.txt"


def nanometres(length):
    return round(length * 1e9)


def millivolts(voltage):
    return round(voltage * 1e3)


# READER
def load(device, corner, folder=FOLDER, kit=KIT):
    """The table of one device at one locked corner, checked whole before it is used."""
    if kit != KIT:
        raise TableError(f"tables exist only for {KIT}, not {kit}")
    if device not in DEVICES:
        raise TableError(f"no table for device {device}, only for {', '.join(DEVICES)}")
    source = path(device, corner, folder)
    if not source.is_file():
        raise TableError(f"{source} is missing: run make tables")

    header = {}
    rows = []
    columns = None
    for number, line in enumerate(source.read_text().splitlines(), 1):
        where = f"{source}:{number}"
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if not equals or key.strip() not in HEADER:
                raise TableError(f"{where}: unknown header line {line!r}")
            header[key.strip()] = value.strip()
        elif columns is None:
            columns = tuple(line.split())
            if columns != COLUMNS:
                raise TableError(f"{where}: columns {' '.join(columns)} are not {' '.join(COLUMNS)}")
        else:
            words = line.split()
            if len(words) != len(COLUMNS):
                raise TableError(f"{where}: {len(words)} values, not {len(COLUMNS)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise TableError(f"{where}: not a number in {line!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{where}: a value is not finite in {line!r}")
            rows.append(values)

    missing = [key for key in HEADER if key not in header]
    if missing:
        raise TableError(f"{source}: header lacks {', '.join(missing)}")
    if header["kit"] != KIT:
        raise TableError(f"{source} was made for kit {header['kit']}, not {KIT}")
    if header["device"] != device or header["corner"] != corner:
        raise TableError(f"{source} holds {header['device']} at {header['corner']}, not {device} at {corner}")
    if not rows:
        raise TableError(f"{source} holds no rows")
    return Table(device, corner, header, np.array(rows))


class Table:
    def __init__(self, device, corner, header, data):
        self.device = device
        self.corner = corner
        self.header = header
        self.name = f"{device} at {corner}"
        self.curves = {}
        for l_nm in sorted({nanometres(value) for value in data[:, 0]}):
            for vds_mv in sorted({millivolts(value) for value in data[:, 1]}):
                chosen = data[(np.round(data[:, 0] * 1e9) == l_nm) & (np.round(data[:, 1] * 1e3) == vds_mv)]
                if len(chosen) < 3:
                    raise TableError(f"{self.name}: the curve at L = {l_nm} nm, VDS = {vds_mv} mV has {len(chosen)} points")
                if np.any(np.diff(chosen[:, 2]) <= 0):
                    raise TableError(f"{self.name}: VGS does not rise along the curve at L = {l_nm} nm, VDS = {vds_mv} mV")
                self.curves[l_nm, vds_mv] = {column: chosen[:, index] for index, column in enumerate(COLUMNS)}
        self.branches = {}
        self.lengths = sorted({key[0] for key in self.curves})
        self.drain_voltages = sorted({key[1] for key in self.curves})

    def curve(self, l, vds):
        """One swept curve of the grid, as arrays by column."""
        key = nanometres(l), millivolts(vds)
        if key not in self.curves:
            raise TableError(f"{self.name}: no curve at L = {key[0]} nm, VDS = {key[1]} mV")
        return self.curves[key]

    def at(self, gm_id, l, vds):
        """All quantities at a gm/ID, L and VDS, interpolated and never extrapolated."""
        lower, upper, weight_l = bracket(l * 1e9, self.lengths, "L", "nm", self.name, log=True)
        low_v, high_v, weight_v = bracket(vds * 1e3, self.drain_voltages, "VDS", "mV", self.name)
        by_length = []
        for l_nm in (lower, upper):
            ends = [self.on_curve(gm_id, l_nm, vds_mv) for vds_mv in (low_v, high_v)]
            by_length.append({column: mix(ends[0][column], ends[1][column], weight_v, column) for column in COLUMNS})
        values = {column: mix(by_length[0][column], by_length[1][column], weight_l, column) for column in COLUMNS}
        values.update(l=l, vds=vds, gm_id=gm_id)
        return Point(**{field.name: float(values[field.name]) for field in fields(Point)})

    def branch(self, l, vds):
        """One curve from its gm/ID peak upward in VGS, where gm/ID falls steadily. The loader reads only this part."""
        curve = self.curve(l, vds)
        start = int(np.argmax(curve["gm_id"]))
        if np.any(np.diff(curve["gm_id"][start:]) >= 0):
            raise TableError(f"{self.name}: gm/ID does not fall steadily above its peak at L = {l * 1e9:.0f} nm, VDS = {vds:g} V")
        return {column: values[start:] for column, values in curve.items()}

    def rising(self, l_nm, vds_mv):
        """The branch with gm/ID rising, kept once read, as the sizer reads each curve many times."""
        key = l_nm, vds_mv
        if key not in self.branches:
            branch = self.branch(l_nm * 1e-9, vds_mv * 1e-3)
            self.branches[key] = (branch["gm_id"][::-1], np.stack([values[::-1] for values in branch.values()]))
        return self.branches[key]

    def on_curve(self, gm_id, l_nm, vds_mv):
        gm_ids, values = self.rising(l_nm, vds_mv)
        where = f"{self.name}, L = {l_nm} nm, VDS = {vds_mv} mV"
        if gm_id > gm_ids[-1]:
            raise TableError(f"gm/ID = {gm_id:g} /V is above the table's {gm_ids[-1]:.2f} /V for {where}")
        if gm_id < gm_ids[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is below the table's {gm_ids[0]:.2f} /V for {where}")
        index = min(max(int(np.searchsorted(gm_ids, gm_id)), 1), len(gm_ids) - 1)
        low, high = gm_ids[index - 1], gm_ids[index]
        weight = 0.0 if high == low else (gm_id - low) / (high - low)
        found = values[:, index - 1] + weight * (values[:, index] - values[:, index - 1])
        return dict(zip(COLUMNS, found))


def bracket(value, grid, name, unit, where, log=False):
    """The two grid values around a value and the weight of the upper one."""
    if not grid[0] <= round(value, 6) <= grid[-1]:
        raise TableError(f"{name} = {value:g} {unit} is outside the table's {grid[0]} to {grid[-1]} {unit} for {where}")
    upper = next(index for index, point in enumerate(grid) if round(value, 6) <= point)
    if upper == 0 or grid[upper] == round(value, 6):
        return grid[upper], grid[upper], 0.0
    lower = upper - 1
    scale = math.log if log else float
    weight = (scale(value) - scale(grid[lower])) / (scale(grid[upper]) - scale(grid[lower]))
    return grid[lower], grid[upper], weight


def mix(first, second, weight, column):
    if weight == 0.0:
        return first
    if column in POWER_LAW:
        if first <= 0 or second <= 0:
            raise TableError(f"{column} is not positive where it is interpolated on a log scale")
        return math.exp((1 - weight) * math.log(first) + weight * math.log(second))
    return (1 - weight) * first + weight * second
