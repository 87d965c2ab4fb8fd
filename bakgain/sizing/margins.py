import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bakgain import spice
from bakgain.benches import offset, saturation, stage
from bakgain.sizing import SizingError, constraints, load

# The corners and seeds of the phase margin's 40-sample row
PHASE_CORNERS = ("ff_cold", "ff_hot_hv")
SEEDS = range(1, 41)


def op_amp_figures(sizing, corner, netlists, kit, folder):
    """The op-amp rows' figures at one corner, the stage offset case in its short form."""
    found = constraints.measure(sizing, corner, netlists, kit, folder, stage_benches=False)
    return {figure: found[figure] for figure in constraints.OP_AMP}


def phase_sigma(netlists, folder, workers):
    """The largest sigma over PHASE_CORNERS of the loop bench's phase margin over the seeds, on netlists.ota."""
    locked = spice.corners()
    text = constraints.deck("loop", netlists)

    def one(job):
        name, seed = job
        values = spice.run(text, locked[name], Path(folder) / name / f"seed_{seed}", [netlists.ota], mismatch=True, seed=seed)
        return constraints.figure(values, "phase_margin_deg", f"the loop bench at {name}, seed {seed}")

    jobs = [(name, seed) for name in PHASE_CORNERS for seed in SEEDS]
    with ThreadPoolExecutor(workers) as pool:
        margins = dict(zip(jobs, pool.map(one, jobs)))
    return max(statistics.stdev(margins[name, seed] for seed in SEEDS) for name in PHASE_CORNERS)


def measure(sizing_path, extracted, folder, workers=None):
    """{side: {corner: {figure: value}}} of the schematic and the extracted op-amp, and the phase sigma."""
    sizing = load(sizing_path)
    kit = offset.parameters()
    locked = spice.corners()
    folder = Path(folder)
    sides = {"schematic": constraints.prepare(sizing, folder / "schematic", wiring=None),
             "extracted": constraints.prepare(sizing, folder / "extracted", wiring=None, extracted=extracted)}
    jobs = [(side, name) for side in sides for name in constraints.ORDER]
    workers = workers or len(os.sched_getaffinity(0))

    def one(job):
        side, name = job
        return op_amp_figures(sizing, locked[name], sides[side], kit, folder / side / name)

    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    found = {side: {name: results[side, name] for name in constraints.ORDER} for side in sides}
    return found, phase_sigma(sides["extracted"], folder / "phase_margin", workers)


def text(sizing_path, extracted, found, sigma):
    lines = [f"# Written by bakgain margins from {offset.project_path(sizing_path)} and its extracted op-amp "
             f"{offset.project_path(extracted)}; do not edit.",
             "# The op-amp rows' figures on the schematic and on the extracted op-amp at each locked corner, the stage",
             f"# offset case on its {constraints.STAGE_OFFSET_SEQUENCE} sequence only, and the largest sigma of the",
             f"# loop bench's phase margin over seeds {SEEDS[0]} to {SEEDS[-1]} at {' and '.join(PHASE_CORNERS)} on the extracted op-amp.",
             "", "[phase_margin_mc]", f"sigma_deg = {sigma!r}", ""]
    for side, corners in found.items():
        for name, figures in corners.items():
            lines.append(f"[{side}.{name}]")
            lines += [f'"{figure}" = {value!r}' for figure, value in figures.items()]
            lines.append("")
    return "\n".join(lines)


def command(sizing_path, extracted, output, workers=None):
    """bakgain margins. Writes nothing unless every figure was measured and reads back as margins."""
    output = Path(output)
    try:
        if not Path(extracted).is_file():
            raise constraints.ConstraintError(f"{extracted}: no extracted op-amp, run make first")
        found, sigma = measure(sizing_path, extracted, spice.ROOT / "build" / "margins" / spice.run_name(sizing_path), workers)
        written = text(sizing_path, extracted, found, sigma)
        partial = output.with_name(output.name + ".partial")
        output.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(written)
        try:
            margins = constraints.read_margins(partial)
        finally:
            partial.unlink(missing_ok=True)
        output.write_text(written)
    except (constraints.ConstraintError, SizingError, offset.OffsetError, stage.StageError, saturation.SaturationError,
            spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(f"{'corner':<10} " + " ".join(f"{figure.split('.')[1][:18]:>18}" for figure in constraints.OP_AMP))
    for name in constraints.ORDER:
        print(f"{name:<10} " + " ".join(f"{margins.of(figure, name):18.4g}" for figure in constraints.OP_AMP))
    print(f"phase margin sigma {sigma:.4f} deg over {len(SEEDS)} seeds at {', '.join(PHASE_CORNERS)}")
    print(f"wrote {output}")
    return 0
