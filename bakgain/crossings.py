import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bakgain import saturation, spice
from bakgain.spice import Corner

# Crossings of the specification's ranges that no locked corner holds. They are run once
# outside CI, and one that breaks a row becomes a locked corner or a listed miss.
CROSSINGS = (
    Corner("ss_cold_1v32", "ss", 1.32, 0),
    Corner("ss_hot_rwcs_cbcs", "ss", 1.08, 85, "wcs", "bcs"),
    Corner("ff_cold_rbcs_cwcs", "ff", 1.32, 0, "bcs", "wcs"),
    Corner("sf_cold", "sf", 1.08, 0),
    Corner("sf_hot", "sf", 1.08, 85),
    Corner("fs_cold", "fs", 1.08, 0),
    Corner("fs_hot", "fs", 1.08, 85),
    Corner("tt_hot_1v08", "tt", 1.08, 85),
)

# Bench, figure, column title and the row's bound
COLUMNS = (
    ("loop", "dc_gain_db", "dc_gain (dB)", "min", 70),
    ("loop", "phase_margin_deg", "phase_margin (deg)", "min", 60),
    ("loop", "supply_ua", "supply_current (uA)", "max", 350),
    ("cmfb", "cm_error_mv", "cm_settling (mV)", "max", 5),
    ("step", "step_error_mv", "step_error (mV)", "max", 0.35),
    ("saturation", "saturation_margin_mv", "saturation_margin (mV)", "min", 0),
    ("loop", "first_stage_cm_v", "first-stage CM (V)", None, None),
)
BENCHES = ("loop", "cmfb", "step")


class CrossingError(Exception):
    pass


def holds(value, bound, limit):
    if bound is None:
        return True
    return value >= limit if bound == "min" else value <= limit


def measure(corner, netlist, folder):
    """Every column's figure at one crossing."""
    folder = Path(folder)
    figures = {}
    for bench in BENCHES:
        deck = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
        values = spice.run(deck, corner, folder / bench, [netlist])
        figures.update({(bench, name): value for name, value in values.items()})
    points = saturation.check(spice.header(corner), folder / "saturation", netlist)
    worst = saturation.worst(points)
    figures["saturation", "saturation_margin_mv"] = worst.margin * 1e3
    figures["saturation", "device"] = worst.name
    missing = [f"{bench}.{name}" for bench, name, *_ in COLUMNS if (bench, name) not in figures]
    if missing:
        raise CrossingError(f"{corner.name}: no figure {', '.join(missing)}")
    return figures


def run(netlist, output, workers=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CrossingError(f"{netlist}: no such netlist")
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(measure, corner, netlist, Path(output) / corner.name) for corner in CROSSINGS}
        return {name: job.result() for name, job in jobs.items()}


def table(results):
    head = ["Crossing", "MOS", "vdd (V)", "T (C)", "res", "cap"] + [title for _, _, title, _, _ in COLUMNS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in CROSSINGS:
        figures = results[corner.name]
        cells = [corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap]
        for bench, name, _, bound, limit in COLUMNS:
            value = figures[bench, name]
            text = f"{value:.2f}" if abs(value) >= 1 else f"{value:.3f}"
            if bench == "saturation":
                text += f" ({figures['saturation', 'device']})"
            cells.append(text if holds(value, bound, limit) else f"**{text}** miss")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)
