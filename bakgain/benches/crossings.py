import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bakgain import spice
from bakgain.benches import saturation, stage
from bakgain.spice import Corner

# Crossings of the specification's ranges that no locked corner holds. They are run once
# outside CI, and one that breaks a row becomes a locked corner or a listed miss.
CROSSINGS = (
    Corner("ss_cold_1v32", "ss", 1.32, 0),
    Corner("ss_cold_rwcs_cbcs", "ss", 1.08, 0, "wcs", "bcs"),
    Corner("ss_hot_rwcs_cbcs", "ss", 1.08, 85, "wcs", "bcs"),
    Corner("ff_cold_rbcs_cwcs", "ff", 1.32, 0, "bcs", "wcs"),
    Corner("ff_hot_rwcs_cbcs", "ff", 1.08, 85, "wcs", "bcs"),
    Corner("ff_hot_hv_rbcs_cwcs", "ff", 1.32, 85, "bcs", "wcs"),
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
    ("residue", "settle_error_mv", "settling (mV)", "max", 0.5),
    ("residue", "residue_error_mv", "residue_error (mV)", "max", 0.98),
    ("residue", "recycled_error_mv", "recycled_error (mV)", "max", 1.95),
    ("noise", "total_noise_mv", "noise (mV)", "max", 0.4),
)
BENCHES = ("loop", "cmfb", "step")
STAGE_BENCHES = ("residue", "noise")
STAGE = spice.ROOT / "build" / "cells" / "mdac.spice"

# The residue bench's short form. With the extracted op-amp at tt, ss_hot and ss_cold, forced_minus
# gave the worst settling, and zero the worst recycled error and, at the slow corners, the worst residue error.
SEQUENCES = ("zero", "forced_minus")
RESIDUE_FIGURES = ("settle_error_mv", "residue_error_mv", "recycled_error_mv")


class CrossingError(Exception):
    pass


def holds(value, bound, limit):
    if bound is None:
        return True
    return value >= limit if bound == "min" else value <= limit


# MEASUREMENTS
def op_amp(corner, netlist, folder):
    """The op-amp's columns at one crossing."""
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
    return figures


def worst_sequence(runs):
    """{figure: worst} over the short form's runs, given as {sequence: figures}, and the sequence of the
    worst settling, the first of equals in run order."""
    if not runs:
        raise CrossingError("the residue bench's short form ran no sequence")
    for name, figures in runs.items():
        for figure in RESIDUE_FIGURES:
            value = figures.get(figure)
            if value is None or not math.isfinite(value) or value < 0:
                raise CrossingError(f"the residue bench's sequence {name} printed no usable {figure} ({value})")
    names = list(runs)
    worst = {figure: max(runs[name][figure] for name in names) for figure in RESIDUE_FIGURES}
    settling = max(names, key=lambda name: (runs[name]["settle_error_mv"], -names.index(name)))
    return worst, settling


def stage_columns(corner, netlist, folder):
    """The stage's columns at one crossing, netlist holding the stage with the extracted op-amp inside."""
    folder = Path(folder)
    figures = {}
    for bench in STAGE_BENCHES:
        deck = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
        if bench == "residue":
            runs = {name: spice.run(stage.only(deck, name), corner, folder / bench / name, [netlist]) for name in SEQUENCES}
            values, figures[bench, "sequence"] = worst_sequence(runs)
        else:
            values = spice.run(deck, corner, folder / bench, [netlist])
        figures.update({(bench, name): value for name, value in values.items()})
    return figures


def measure(corner, netlist, stage_netlist, folder):
    """Every column's figure at one crossing."""
    folder = Path(folder)
    figures = {**op_amp(corner, netlist, folder), **stage_columns(corner, stage_netlist, folder)}
    missing = [f"{bench}.{name}" for bench, name, *_ in COLUMNS if (bench, name) not in figures]
    if missing:
        raise CrossingError(f"{corner.name}: no figure {', '.join(missing)}")
    return figures


# RUN
def stage_netlist(netlist, schematic, output):
    """The stage's schematic with the given op-amp standing in it, written into output."""
    for path in (netlist, schematic):
        if not Path(path).is_file():
            raise CrossingError(f"{path}: no such netlist")
    text = stage.first_definitions(Path(netlist).read_text() + Path(schematic).read_text())
    path = Path(output).resolve() / "stage.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run(netlist, output, schematic=STAGE, workers=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CrossingError(f"{netlist}: no such netlist")
    combined = stage_netlist(netlist, Path(schematic).resolve(), output)
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(measure, corner, netlist, combined, Path(output) / corner.name)
                for corner in CROSSINGS}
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
            if (bench, name) == ("residue", "settle_error_mv"):
                text += f" ({figures['residue', 'sequence']})"
            cells.append(text if holds(value, bound, limit) else f"**{text}** miss")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)
