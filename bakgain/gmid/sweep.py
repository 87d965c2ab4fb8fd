import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bakgain import spice
from bakgain.gmid import (COLUMNS, DEVICES, DRAIN_VOLTAGES, GATE_STEP, KIT, LENGTHS, WIDTH, TableError, load,
                          millivolts, path)

SAVED = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vth", "vdss")

# PMOS
# The kit reports PMOS ids, gm, vth and vdss as magnitudes, while our PMOS deck has its source and bulk
# at ground and its gate and drain below. Only the node voltages change sign, and only here.
POLARITY = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": -1.0}


def instance(device):
    return f"@n.xm1.n{device}"


def deck(device, corner, length):
    """DC sweep of one device at one corner and length, VGS over the corner's supply at each VDS of the grid."""
    sign = POLARITY[device]
    vectors = " ".join(f"{instance(device)}[{name}]" for name in SAVED)
    gate_end = round(sign * corner.vdd, 6)
    return "\n".join([
        f"gmid {device} {corner.name} L={length * 1e6:g}u",
        spice.header(corner),
        "vd d 0 0",
        "vg g 0 0",
        f"xm1 d g 0 0 {device} w={WIDTH * 1e6:g}u l={length * 1e6:g}u ng=1",
        ".save v(g) v(d)",
        f".save {vectors}",
        ".control",
        f"dc vg 0 {gate_end:g} {sign * GATE_STEP:g} vd {sign * DRAIN_VOLTAGES[0]:g} {sign * DRAIN_VOLTAGES[-1]:g} "
        f"{sign * (DRAIN_VOLTAGES[1] - DRAIN_VOLTAGES[0]):g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt v(d) v(g) {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


# READING A SWEEP
def quantities(device, raw):
    """Table row from one swept point of the kit's operating-point values."""
    sign = POLARITY[device]
    ids = raw["ids"]
    if ids <= 0:
        raise TableError(f"{device}: drain current {ids:g} A is not a positive magnitude")
    gate = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    drain = raw["cdd"] + raw["cgdol"] + raw["cjd"]
    return {
        "vds": sign * raw["v(d)"],
        "vgs": sign * raw["v(g)"],
        "id_w": ids / WIDTH,
        "gm_id": raw["gm"] / ids,
        "gm_gds": raw["gm"] / raw["gds"],
        "ft": raw["gm"] / (2 * math.pi * gate),
        "cgg_w": gate / WIDTH,
        "cdd_w": drain / WIDTH,
        "vth": raw["vth"],
        "vdsat": raw["vdss"],
    }


def read(text, device, corner, length, where):
    """Rows of one sweep's wrdata file, refused unless the whole grid is there."""
    lines = text.splitlines()
    if not lines:
        raise TableError(f"{where}: the sweep file is empty")
    names = lines[0].split()
    expected = ["v-sweep", "v(d)", "v(g)", *(f"{instance(device)}[{name}]" for name in SAVED)]
    if names != expected:
        raise TableError(f"{where}: the sweep file's columns are {names}, not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{where}:{number}: not a number in {line!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise TableError(f"{where}:{number}: garbled row {line!r}")
        raw = dict(zip(["sweep", "v(d)", "v(g)", *SAVED], values))
        row = quantities(device, raw)
        if row["gm_gds"] <= 0:
            raise TableError(f"{where}:{number}: gds is not positive")
        rows.append([length, *(row[column] for column in COLUMNS[1:])])

    steps = round(corner.vdd / GATE_STEP) + 1
    found = {}
    for row in rows:
        found.setdefault(millivolts(row[1]), []).append(row[2])
    wanted = {millivolts(voltage) for voltage in DRAIN_VOLTAGES}
    if set(found) != wanted or any(len(gates) != steps for gates in found.values()):
        counts = {key: len(value) for key, value in sorted(found.items())}
        raise TableError(f"{where}: the sweep holds {counts} points by VDS in mV, not {steps} at each of {sorted(wanted)}")
    return rows


# BUILD
def cores():
    return len(os.sched_getaffinity(0))


def build(folder, corners=None, workers=None, kit=KIT):
    """Sweep every device, corner and length, one ngspice run a folder, and write one table a device and corner."""
    if kit != KIT:
        raise TableError(f"tables are built only for {KIT}, not {kit}")
    spice.kit()
    folder = Path(folder)
    corners = corners or list(spice.corners().values())
    workers = workers or cores()
    jobs = [(device, corner, length) for device in DEVICES for corner in corners for length in LENGTHS]

    def sweep(job):
        device, corner, length = job
        run = folder / "runs" / f"{device}_{corner.name}_{round(length * 1e9)}nm"
        (run / "sweep.txt").unlink(missing_ok=True)
        spice.simulate(deck(device, corner, length), run)
        result = run / "sweep.txt"
        if not result.is_file():
            raise TableError(f"{run}: ngspice wrote no sweep file")
        return read(result.read_text(), device, corner, length, result)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(sweep, jobs)))
    seconds = time.monotonic() - start

    for device in DEVICES:
        for corner in corners:
            rows = [row for length in LENGTHS for row in results[device, corner, length]]
            write(folder, device, corner, rows)
            load(device, corner.name, folder)
    return len(jobs), workers, seconds


def write(folder, device, corner, rows):
    header = {"kit": KIT, "device": device, "corner": corner.name, "process": corner.process,
              "vdd": f"{corner.vdd:g}", "temp": f"{corner.temp:g}", "width": f"{WIDTH:g}"}
    lines = [f"# {key} = {value}" for key, value in header.items()]
    lines.append(" ".join(COLUMNS))
    lines += [" ".join(f"{value:.7g}" for value in row) for row in rows]
    target = path(device, corner.name, folder)
    partial = target.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, target)
