import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

from bakgain import gmid, requirements, spice
from bakgain.benches import offset, saturation, stage
from bakgain.netlist import NetlistError
from bakgain.sizing import MDAC_SWITCHES, SizingError, area, constraints, guess, predict
from bakgain.sizing import load as load_point

KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# The best feasible candidates by area that run whole, one after another, before the search gives up.
FINALISTS = 5

# A refused candidate takes this area, far above any drawn stage, so that the sampler learns to avoid it.
REFUSED_AREA = 1e9

# PMOS width over NMOS width of each gate, as the first guess draws them. The signal gates pass mid-rail
# levels, the summing gates vcmi.
PMOS_RATIO = {"input": guess.SIGNAL_PMOS, "summing_reset": guess.VCMI_PMOS, "resample": guess.SIGNAL_PMOS,
              "short": guess.SIGNAL_PMOS, "feedback": guess.SIGNAL_PMOS, "dac": guess.SIGNAL_PMOS,
              "summing": guess.VCMI_PMOS, "reset": guess.SIGNAL_PMOS}
GATES = (*MDAC_SWITCHES, "reset")


class SearchError(Exception):
    pass


# VARIABLES
@dataclass(frozen=True)
class Variable:
    name: str
    low: float = None
    high: float = None
    step: float = None
    log: bool = False
    choices: tuple = ()
    reason: str = ""

    def suggest(self, trial):
        if self.choices:
            return trial.suggest_categorical(self.name, list(self.choices))
        return trial.suggest_float(self.name, self.low, self.high, log=self.log, step=self.step)

    @property
    def span(self):
        if self.choices:
            return ", ".join(f"{choice:g}" for choice in self.choices)
        scale = " on a log scale" if self.log else f" in steps of {self.step:g}" if self.step else ""
        return f"{self.low:g} to {self.high:g}{scale}"


# Lengths lie on the tables' grid, where a device is read without interpolating in L.
SHORT = (0.13, 0.2, 0.3, 0.5)
LONG = (0.5, 1.0, 2.0)
VARIABLES = (
    # FIRST STAGE
    Variable("input_gm_id", 10, 20, 0.5, reason="from strong inversion up to near the PMOS table's peak at 0.3 um and ss_hot"),
    Variable("input_length", choices=SHORT, reason="short, for the pair's gate capacitance on the summing node"),
    Variable("tail_ua", 15, 80, 5, reason="whole pairs of 2.5 uA PMOS units around the 10-bit guess's 30 uA"),
    Variable("cascode_share", 1.0, 2.0, reason="each cascode branch over half the tail, at least one so that the first stage "
                                               "slews at the tail current over Cc, in whole PMOS units"),
    Variable("cmfb_share", 0.15, 0.4, 0.05, reason="the CMFB sink's share of the folding current, about the hand point's quarter"),
    # MIRRORS
    Variable("nmos_mirror_gm_id", 7, 13, 0.5, reason="the NMOS family sharing the ibias gate, about the hand point's 10 /V"),
    Variable("nmos_mirror_length", choices=LONG, reason="long, for the sinks' output resistance and matching"),
    Variable("pmos_mirror_gm_id", 7, 13, 0.5, reason="the PMOS family sharing the bias_p gate, about the hand point's 10.5 /V"),
    Variable("pmos_mirror_length", choices=LONG, reason="long, for the sources' output resistance and matching"),
    # CASCODES
    Variable("ncascode_gm_id", 10, 15, 0.5, reason="about the 12.5 /V that the hand bias diodes were set for"),
    Variable("ncascode_length", choices=LONG, reason="the first stage's output resistance"),
    Variable("pcascode_gm_id", 11, 16, 0.5, reason="about the 13.5 /V that the hand bias diodes were set for"),
    Variable("pcascode_length", choices=LONG, reason="the first stage's output resistance"),
    # SECOND STAGE
    Variable("second_ua", 50, 160, 5, reason="whole 5 uA NMOS units a side, up to about what the supply row leaves"),
    Variable("driver_gm_id", 8, 14, 0.5, reason="about the hand point's 11.5 /V"),
    Variable("driver_length", choices=SHORT, reason="short, for the first stage's node"),
    # COMPENSATION
    Variable("miller_pf", 0.2, 1.5, log=True, reason="cap_cmim from 0.2 pF, where the first stage's node rivals it"),
    Variable("nulling_kohm", 0.5, 5, log=True, reason="from about 1/gm2 to the first cut's zero near the output pole"),
    # CMFB
    Variable("sense_resistor_um", 15, 60, 1, reason="rhigh 0.5 um wide, about the hand point's 37 um"),
    Variable("sense_capacitor_um", 3, 12, 0.5, reason="cap_cmim side, about the hand point's 8 um"),
    # STAGE
    Variable("unit_scale", 1.0, 2.0, 0.05, reason="Cu from the solver's larger minimum upwards"),
    Variable("load_ff", 2.2, 400, log=True, reason="each of the two load capacitors, from just above the kit's smallest cap_cmim of 2.13 fF"),
    # GATES
    *(Variable(f"{gate}_gate_width_um", 0.3, 12, log=True, reason="the NMOS half's width, the PMOS half at its ratio")
      for gate in GATES),
    *(Variable(f"{gate}_gate_length", choices=SHORT, reason="the kit's threshold falls with length, which a mid-rail gate "
                                                              "needs at ss_cold, while the gate's capacitance grows")
      for gate in GATES),
)
NAMES = tuple(variable.name for variable in VARIABLES)


def variable_table():
    return "\n".join(["| Variable | Range | Reason |", "|---|---|---|"] +
                     [f"| {variable.name} | {variable.span} | {variable.reason} |" for variable in VARIABLES])


# CANDIDATES
def knobs_of(values, minimums):
    """The knobs that a candidate's values give."""
    nmos = replace(guess.NMOS_MIRROR, gm_id=values["nmos_mirror_gm_id"], l=values["nmos_mirror_length"] * 1e-6)
    pmos = replace(guess.PMOS_MIRROR, gm_id=values["pmos_mirror_gm_id"], l=values["pmos_mirror_length"] * 1e-6)
    tail_units = round(values["tail_ua"] * 1e-6 / pmos.unit)
    gates = {}
    for gate in GATES:
        width, length = values[f"{gate}_gate_width_um"] * 1e-6, values[f"{gate}_gate_length"] * 1e-6
        gates[gate] = {"nmos": guess.mos("nmos", width, length), "pmos": guess.mos("pmos", PMOS_RATIO[gate] * width, length)}
    resistor = guess.HAND["sense_resistor"]
    side = values["sense_capacitor_um"]
    return guess.Knobs(
        nmos_mirror=nmos,
        pmos_mirror=pmos,
        gm_ids={name: values[f"{name}_gm_id"] for name in ("input", "ncascode", "pcascode", "driver")},
        lengths={name: values[f"{name}_length"] * 1e-6 for name in ("input", "ncascode", "pcascode", "driver")},
        tail_units=tail_units,
        cascode_units=max(math.ceil(tail_units / 2), round(values["cascode_share"] * tail_units / 2)),
        cmfb_share=values["cmfb_share"],
        load_units=round(values["second_ua"] * 1e-6 / nmos.unit),
        cc=values["miller_pf"] * 1e-12,
        nulling=values["nulling_kohm"] * 1e3,
        sense_resistor={**resistor, "l": values["sense_resistor_um"]},
        sense_capacitor={"kind": "cmim", "w": side, "l": side},
        unit=guess.sub_unit(minimums.unit * values["unit_scale"], minimums.matching_area),
        load=guess.cmim(values["load_ff"] * 1e-15),
        gates=gates,
    )


def values_of(first):
    """The variables' values of the first guess, so that it runs as the first trial."""
    knobs, minimums = first.knobs, first.minimums
    values = {
        "input_gm_id": knobs.gm_ids["input"], "input_length": round(knobs.lengths["input"] * 1e6, 6),
        "tail_ua": knobs.tail_units * knobs.pmos_mirror.unit * 1e6, "cascode_share": knobs.cascode_units / (knobs.tail_units / 2),
        "cmfb_share": knobs.cmfb_share,
        "nmos_mirror_gm_id": knobs.nmos_mirror.gm_id, "nmos_mirror_length": round(knobs.nmos_mirror.l * 1e6, 6),
        "pmos_mirror_gm_id": knobs.pmos_mirror.gm_id, "pmos_mirror_length": round(knobs.pmos_mirror.l * 1e6, 6),
        "second_ua": knobs.load_units * knobs.nmos_mirror.unit * 1e6, "miller_pf": knobs.cc * 1e12,
        "nulling_kohm": knobs.nulling / 1e3, "sense_resistor_um": knobs.sense_resistor["l"],
        "sense_capacitor_um": knobs.sense_capacitor["w"], "unit_scale": 1.0,
        "load_ff": guess.cmim_value(knobs.load) * 1e15,
    }
    for name in ("ncascode", "pcascode", "driver"):
        values[f"{name}_gm_id"] = knobs.gm_ids[name]
        values[f"{name}_length"] = round(knobs.lengths[name] * 1e6, 6)
    for gate in GATES:
        values[f"{gate}_gate_width_um"] = knobs.gates[gate]["nmos"]["w"]
        values[f"{gate}_gate_length"] = knobs.gates[gate]["nmos"]["l"]
    if first.unit != minimums.unit:
        values["unit_scale"] = round(first.unit / minimums.unit, 6)
    return {name: round(float(value), 9) for name, value in values.items()}


# CONTEXT
@dataclass
class Context:
    spec: requirements.Spec
    minimums: requirements.Requirements
    tables: guess.Tables
    folder: Path
    rows: list
    margins: constraints.Margins
    kit: dict
    table_folder: Path = gmid.FOLDER


# OUTCOMES
@dataclass
class Outcome:
    """One candidate: its state (refused, screened, stopped, whole), where it stopped or why it was refused,
    its area, each row's worst signed violation and the figures it ran."""
    number: int
    values: dict
    state: str
    where: str = ""
    area: float = None
    violations: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    final: str = ""
    unmeasured: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)

    @property
    def total(self):
        """Each miss over its limit, added up."""
        return sum(max(0.0, value) for value in self.violations.values())

    @property
    def feasible(self):
        return self.state == "whole" and self.total == 0

    def constraints(self, rows):
        """One value a row for optuna, at most zero when met. A row not run counts as met."""
        return [self.violations.get(row.name, 0.0) for row in rows]

    def worst(self):
        if not self.violations:
            return "", 0.0
        name = max(self.violations, key=lambda key: (self.violations[key], key))
        return name, self.violations[name]


def write_point(point, path, header=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([*header, guess.body(point)]))
    return path


def refused(number, values, rows, why, started):
    return Outcome(number, values, "refused", why, violations={row.name: 1.0 for row in rows}, seconds=time.time() - started)


def trial_folder(context, number):
    return context.folder / "trials" / f"{number:04d}"


def evaluate(number, values, context, corners=constraints.ORDER, whole=False):
    """A candidate's outcome, run in its own folder on one core at a time."""
    started = time.time()
    folder = trial_folder(context, number)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        point, _ = guess.drawn(knobs_of(values, context.minimums), context.tables)
    except guess.GuessError as error:
        return refused(number, values, context.rows, str(error), started)
    return judge(write_point(point, folder / "point.toml"), number, context, corners, whole, values, started)


def judge(path, number, context, corners=constraints.ORDER, whole=False, values=None, started=None):
    """The outcome of the sized point at path, run in the trial's folder, where the point is kept."""
    started = started or time.time()
    folder = trial_folder(context, number)
    kept = folder / "point.toml"
    if Path(path).resolve() != kept.resolve():
        kept.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, kept)
    values = values or {}
    try:
        sizing = load_point(kept)
        predicted = {name: predict.figures(sizing, corner, context.table_folder, context.kit)
                     for name, corner in spice.corners().items()}
    except (SizingError, predict.PredictError, gmid.TableError) as error:
        return refused(number, values, context.rows, str(error).replace(str(folder), "trial"), started)
    estimate = area.mdac(sizing).area
    outcome = Outcome(number, values, "screened", area=estimate)
    area_row = next(row for row in context.rows if row.figure == "mdac.area_um2")
    outcome.violations[area_row.name] = area_row.violation(estimate)
    screened = constraints.screen(predicted, context.rows)
    if screened and not whole:
        outcome.violations.update(screened)
        outcome.where = "predicted " + ", ".join(sorted(screened))
        outcome.seconds = time.time() - started
        return outcome
    try:
        netlists = constraints.prepare(sizing, folder)
    except (constraints.ConstraintError, stage.StageError, offset.OffsetError, NetlistError, spice.SimulationError) as error:
        return refused(number, values, context.rows, f"no netlist: {str(error)[-200:]}", started)
    judged = constraints.Judgement()
    locked = spice.corners()
    table = [row for row in context.rows if row.figure != "mdac.area_um2"]
    for corner in corners:
        def misses(found, corner=corner):
            trial = constraints.Judgement()
            trial.add(corner, found, table, context.margins)
            return bool(trial.missed())

        found = {}
        try:
            constraints.measure(sizing, locked[corner], netlists, context.kit, folder / corner, whole=whole,
                                stop=None if whole else misses, found=found)
            judged.add(corner, found, table, context.margins)
        except (constraints.ConstraintError, offset.OffsetError, stage.StageError, saturation.SaturationError, NetlistError,
                spice.SimulationError) as error:
            judged.add(corner, found, table, context.margins)
            judged.fail(corner, table, str(error).replace(str(folder), "trial")[-200:])
        if judged.missed() and not whole:
            outcome.state, outcome.where = "stopped", corner
            break
    else:
        outcome.state = "whole"
    if judged.failures:
        outcome.where = "; ".join(filter(None, [outcome.where, *(f"{corner} failed: {reason}" for corner, reason in judged.failures.items())]))
    for name, value in judged.violations.items():
        outcome.violations[name] = value
    outcome.figures = judged.figures
    outcome.unmeasured = judged.unmeasured
    outcome.measured = judged.measured
    outcome.seconds = time.time() - started
    return outcome


# SEARCH
def sampler(kind, seed):
    """The sampler, which reads each trial's constraints as set_constraint left them. TPE models the variables
    jointly, since currents, gm/ID and lengths act together, and counts the trials still running as ones that
    did badly, so that parallel workers spread out."""
    import warnings

    import optuna

    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    if kind != "tpe":
        raise SearchError(f"no sampler {kind!r}, only tpe and random")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        return optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True)


def line(outcome):
    name, value = outcome.worst()
    size = f"{outcome.area:8.0f} um2" if outcome.area is not None else "       - um2"
    where = f" at {outcome.where}" if outcome.where else ""
    return f"trial {outcome.number:4d} {size}  {outcome.state}{where}  worst {name} {value:+.3f}  {outcome.seconds:.0f} s"


def search(context, trials, seed, workers, kind="tpe", first=None, report=print):
    """Every trial's outcome. Each worker takes the next trial as soon as its last one is told, so a slow
    candidate holds no other back. The trials asked before the first is told, the first guess and the
    sampler's first draws, depend on the seed alone, and later ones also on which candidate ends first."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=sampler(kind, seed))
    if first is not None:
        study.enqueue_trial(first)
    outcomes = []
    with ThreadPoolExecutor(workers) as pool:
        running = {}

        def start():
            trial = study.ask()
            values = {variable.name: variable.suggest(trial) for variable in VARIABLES}
            running[pool.submit(evaluate, trial.number, values, context)] = trial

        for _ in range(min(workers, trials)):
            start()
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for job in sorted(done, key=lambda job: running[job].number):
                trial = running.pop(job)
                outcome = job.result()
                for row, value in zip(context.rows, outcome.constraints(context.rows)):
                    trial.set_constraint(row.name, value)
                study.tell(trial, outcome.area if outcome.area is not None else REFUSED_AREA)
                outcomes.append(outcome)
                report(line(outcome))
                if len(outcomes) + len(running) < trials:
                    start()
            write_trials(context, sorted(outcomes, key=lambda outcome: outcome.number))
    return sorted(outcomes, key=lambda outcome: outcome.number)


def least_violation(outcomes):
    """The outcome of least total violation, the smaller area and then the earlier trial among equals."""
    if not outcomes:
        raise SearchError("no trial to choose from")
    return min(outcomes, key=lambda outcome: (outcome.total, outcome.area if outcome.area is not None else math.inf, outcome.number))


def by_area(outcomes):
    return sorted((outcome for outcome in outcomes if outcome.feasible), key=lambda outcome: (outcome.area, outcome.number))


# FINAL RUNS
def run_whole(outcome, context, workers):
    """The candidate at every locked corner with the whole residue bench, corners side by side."""
    locked = list(spice.corners())
    with ThreadPoolExecutor(min(workers, len(locked))) as pool:
        parts = list(pool.map(lambda corner: evaluate(outcome.number, outcome.values, replace(context, folder=context.folder / "whole" / corner),
                                                        corners=(corner,), whole=True), locked))
    merged = Outcome(outcome.number, outcome.values, "whole", area=outcome.area, seconds=sum(part.seconds for part in parts))
    for part in parts:
        if part.state == "refused":
            return replace(part, state="refused")
        for name, value in part.violations.items():
            merged.violations[name] = max(merged.violations.get(name, -math.inf), value)
        for name, places in part.unmeasured.items():
            merged.unmeasured.setdefault(name, []).extend(places)
        for name, value in part.measured.items():
            merged.measured[name] = max(merged.measured.get(name, -math.inf), value)
        merged.figures.update(part.figures)
    merged.where = "; ".join(part.where for part in parts if part.where)
    return merged


def misses(final):
    """Comment lines of each row a whole run misses, by how much or where it was not measured."""
    lines = []
    for name in sorted(name for name, value in final.violations.items() if value > 0):
        said = []
        if final.measured.get(name, 0.0) > 0:
            said.append(f"by {final.measured[name]:.4g} of its limit")
        if name in final.unmeasured:
            said.append(f"not measured at {', '.join(final.unmeasured[name])}, where a bench failed")
        if not said:
            said.append(f"by {final.violations[name]:.4g} of its limit")
        lines.append(f"# {name} " + ", and ".join(said))
    return lines


def draw(outcome, context):
    """Whether the candidate's op-amp draws, as make layout draws it."""
    folder = context.folder / "trials" / f"{outcome.number:04d}"
    point, netlist = folder / "point.toml", folder / "netlist" / "ota.spice"
    with tempfile.TemporaryDirectory() as temporary:
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=temporary)
        command = ["klayout", "-zz", "-r", str(spice.ROOT / "bakgain" / "layout" / "ota.py"), "-rd", f"sizing={point}",
                   "-rd", f"netlist={netlist}", "-rd", f"output={folder / 'ota.gds'}"]
        try:
            result = subprocess.run(command, cwd=spice.ROOT, env=environment, capture_output=True, text=True)
        except OSError as error:
            return f"klayout did not start: {error}"
    if result.returncode != 0 or not (folder / "ota.gds").is_file():
        said = (result.stderr or result.stdout).strip().splitlines()
        return f"the op-amp did not draw: {said[-1][-200:] if said else f'exit {result.returncode}'}"
    return ""


def finish(outcomes, context, workers, seed, trials, report=print):
    """The best feasible candidate that holds whole and draws, or else the least violation's whole run.
    Returns (path, holds)."""
    header = [f"# Written by bakgain size from {context.spec.path}, seed {seed}, {trials} trials; do not edit.",
              f"# Its margins are in {context.folder / 'margins.toml'}."]
    for outcome in by_area(outcomes)[:FINALISTS]:
        final = run_whole(outcome, context, workers)
        missed = [name for name, value in final.violations.items() if value > 0]
        drawing = "" if missed or final.state == "refused" else draw(outcome, context)
        outcome.final = ("misses " + ", ".join(sorted(missed)) if missed else final.where if final.state == "refused" else drawing) or "holds"
        report(f"whole run of trial {outcome.number}: {outcome.final}")
        write_trials(context, outcomes)
        if outcome.final == "holds":
            source = context.folder / "trials" / f"{outcome.number:04d}" / "point.toml"
            text = source.read_text()
            path = context.folder / "best.toml"
            path.write_text("\n".join([*header, f"# Trial {outcome.number}, {outcome.area:.0f} um2 by the area model.", text]))
            return path, True
    candidates = [outcome for outcome in outcomes if outcome.state != "refused"]
    if not candidates:
        raise SearchError("every candidate was refused, so there is no point to run whole")
    chosen = least_violation(candidates)
    final = run_whole(chosen, context, workers)
    missed = sorted(name for name, value in final.violations.items() if value > 0)
    chosen.final = "least violation, misses " + (", ".join(missed) or "nothing") if final.state != "refused" else final.where
    write_trials(context, outcomes)
    source = context.folder / "trials" / f"{chosen.number:04d}" / "point.toml"
    lines = [*header, f"# No candidate met every row. Trial {chosen.number} has the least total violation, and its whole run misses:"]
    lines += misses(final)
    if final.where:
        lines.append(f"# {final.where}")
    path = context.folder / "best_infeasible.toml"
    path.write_text("\n".join([*lines, source.read_text()]))
    report(f"no candidate met every row; trial {chosen.number} of least violation misses {', '.join(missed) or 'nothing'} whole")
    return path, False


# RECORD
def write_trials(context, outcomes):
    path = context.folder / "trials.csv"
    names = [row.name for row in context.rows]
    figures = sorted({key for outcome in outcomes for key in outcome.figures})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "state", "where", "area_um2", "total_violation", "seconds", "final", *NAMES,
                         *(f"violation_{name}" for name in names), *(f"{corner}_{name}" for corner, name in figures)])
        for outcome in outcomes:
            writer.writerow([outcome.number, outcome.state, outcome.where, "" if outcome.area is None else f"{outcome.area:.1f}",
                             f"{outcome.total:.6g}", f"{outcome.seconds:.1f}", outcome.final,
                             *(outcome.values.get(name, "") for name in NAMES),
                             *("" if name not in outcome.violations else f"{outcome.violations[name]:.6g}" for name in names),
                             *("" if key not in outcome.figures else f"{outcome.figures[key]:.6g}" for key in figures)])
    return path


# COMMAND
def prepare_context(spec_path, output=None, margins_path=constraints.MARGINS, tables=gmid.FOLDER):
    try:
        spec = requirements.load(spec_path)
        minimums = requirements.solve(spec)
    except requirements.RequirementError as error:
        raise SearchError(str(error)) from None
    try:
        table = guess.Tables.load(tables)
        kit = offset.parameters()
        rows = constraints.rows(spec)
        margins = constraints.read_margins(margins_path, {row.figure: row for row in rows})
    except (guess.GuessError, offset.OffsetError) as error:
        raise SearchError(str(error)) from None
    folder = Path(output) if output is not None else spice.ROOT / "build" / "sizer" / Path(spec_path).stem
    return Context(spec, minimums, table, folder, rows, margins, kit, Path(tables))


def command(spec_path, trials, seed, workers=None, kind="tpe", output=None, margins_path=constraints.MARGINS, tables=gmid.FOLDER):
    """bakgain size. Exits 0 with best.toml written, 1 with best_infeasible.toml, 2 on an error with nothing written."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        print(f"bakgain: {trials!r} trials is not a whole number of at least one", file=sys.stderr)
        return 2
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        print(f"bakgain: {workers!r} workers is not a whole number of at least one", file=sys.stderr)
        return 2
    workers = workers or len(os.sched_getaffinity(0))
    try:
        context = prepare_context(spec_path, output, margins_path, tables)
        first = values_of(guess.first_guess(context.spec, tables))
    except (SearchError, constraints.ConstraintError, guess.GuessError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    context.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("best.toml", "best_infeasible.toml"):
        (context.folder / stale).unlink(missing_ok=True)
    constraints.write_margins(context.margins, context.folder / "margins.toml")
    print(f"{trials} trials of {kind}, seed {seed}, on {workers} workers into {context.folder}")
    started = time.time()
    try:
        outcomes = search(context, trials, seed, workers, kind, first)
        path, holds = finish(outcomes, context, workers, seed, trials)
    except SearchError as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    counts = {state: sum(outcome.state == state for outcome in outcomes) for state in ("refused", "screened", "stopped", "whole")}
    print(f"{len(outcomes)} trials in {time.time() - started:.0f} s: " + ", ".join(f"{count} {state}" for state, count in counts.items()))
    print(f"wrote {path}")
    return 0 if holds else 1
