import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from bakgain import gmid, requirements, sizing
from bakgain.__main__ import main
from bakgain.sizing import constraints, guess, search
from bakgain.sizing.search import Outcome, SearchError
from conftest import ROOT, SIZING

SPECS = ROOT / "specs"
SPEC = SPECS / "adc10.toml"
CASES = ROOT / "tests" / "cases"
NAMES = ("adc8", "adc10", "adc12")
STATES = {"refused", "screened", "stopped", "whole"}


def margins_ready():
    if not constraints.MARGINS.is_file():
        pytest.fail(f"{constraints.MARGINS} is missing: run bakgain margins on the committed point after make")


@pytest.fixture(scope="module")
def guesses():
    return {name: guess.first_guess(requirements.load(SPECS / f"{name}.toml")) for name in NAMES}


@pytest.fixture(scope="module")
def rows():
    return constraints.rows()


def rows_by_name():
    return {row.name: row for row in constraints.rows()}


def spec_with(tmp_path, key, value):
    text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", SPEC.read_text())
    assert count == 1, key
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


# CANDIDATES
@pytest.mark.parametrize("name", NAMES)
def test_first_guess_values_draw_the_guess_again(guesses, name):
    first = guesses[name]
    values = search.values_of(first)
    assert set(values) == set(search.NAMES)
    point, _ = guess.drawn(search.knobs_of(values, first.minimums), guess.Tables.load(gmid.FOLDER))
    assert point == first.point


@pytest.mark.parametrize("variable", search.VARIABLES, ids=lambda variable: variable.name)
def test_each_range_holds_the_ten_bit_guess(guesses, variable):
    value = search.values_of(guesses["adc10"])[variable.name]
    if variable.choices:
        assert value in variable.choices
        return
    assert variable.low <= value <= variable.high
    if variable.step:
        steps = (value - variable.low) / variable.step
        assert steps == pytest.approx(round(steps), abs=1e-8)


# OUTCOMES
def outcome(number, area, violations, state="whole"):
    return Outcome(number, {}, state, area=area, violations=dict(violations))


def test_screened_and_refused_outcomes_are_infeasible(rows):
    met = {row.name: -0.5 for row in rows}
    assert outcome(0, 100.0, met).feasible
    assert not outcome(1, 100.0, met, "screened").feasible
    assert not outcome(2, 100.0, met, "stopped").feasible
    assert not search.refused(3, {}, rows, "no point", time.time()).feasible
    assert search.by_area([outcome(1, 100.0, met, "screened"), outcome(2, 100.0, met, "stopped")]) == []


def test_screened_candidate_is_infeasible(guesses, tmp_path):
    # A 0.2 pF Miller capacitor with 0.5 kOhm of nulling is predicted near 26 degrees of phase margin.
    margins_ready()
    context = search.prepare_context(SPEC, tmp_path)
    values = {**search.values_of(guesses["adc10"]), "miller_pf": 0.2, "nulling_kohm": 0.5}
    result = search.evaluate(0, values, context)
    assert result.state == "screened"
    assert result.where == "predicted phase_margin"
    assert result.violations["phase_margin"] > 0
    assert not result.feasible
    assert not (tmp_path / "trials" / "0000" / "netlist").exists()


def test_refused_candidate_is_infeasible(tmp_path, rows):
    margins_ready()
    context = search.prepare_context(SPEC, tmp_path)
    result = search.judge(CASES / "sizing_garbled.toml", 0, context)
    assert result.state == "refused"
    assert "not a TOML file" in result.where
    assert result.violations == {row.name: 1.0 for row in rows}
    assert not result.feasible


# LEAST VIOLATION
@pytest.mark.parametrize("reverse", [False, True])
def test_least_violation_takes_the_smaller_total(reverse):
    small = outcome(4, 900.0, {"dc_gain": 0.1, "noise": -2.0})
    large = outcome(2, 100.0, {"dc_gain": 0.05, "noise": 0.1})
    found = [small, large][::-1] if reverse else [small, large]
    assert search.least_violation(found) is small


@pytest.mark.parametrize("reverse", [False, True])
def test_least_violation_between_equal_totals_takes_the_smaller_area(reverse):
    larger = outcome(1, 200.0, {"dc_gain": 0.1})
    smaller = outcome(5, 150.0, {"noise": 0.1})
    found = [smaller, larger][::-1] if reverse else [smaller, larger]
    assert search.least_violation(found) is smaller


@pytest.mark.parametrize("reverse", [False, True])
def test_least_violation_between_equal_totals_and_areas_takes_the_earlier_trial(reverse):
    earlier = outcome(3, 150.0, {"dc_gain": 0.1})
    later = outcome(7, 150.0, {"noise": 0.1})
    found = [earlier, later][::-1] if reverse else [earlier, later]
    assert search.least_violation(found) is earlier


def test_least_violation_of_nothing_fails():
    with pytest.raises(SearchError, match="no trial"):
        search.least_violation([])


# FINAL RUNS
@pytest.fixture
def finalists(tmp_path, rows, monkeypatch):
    """Three feasible trials with points in their folders, whose whole runs and drawings the test sets."""
    context = search.Context(requirements.load(SPEC), None, None, tmp_path, rows, None, None)
    met = {row.name: -0.5 for row in rows}
    found = [outcome(number, area, met) for number, area in ((0, 300.0), (1, 100.0), (2, 200.0))]
    for trial in found:
        folder = search.trial_folder(context, trial.number)
        folder.mkdir(parents=True)
        (folder / "point.toml").write_text(SIZING.read_text())
    calls = {"whole": [], "draw": []}
    wholes, drawings = {}, {}

    def run_whole(candidate, context, workers):
        calls["whole"].append(candidate.number)
        found = wholes.get(candidate.number, met)
        if isinstance(found, Outcome):
            return found
        return outcome(candidate.number, candidate.area, found)

    def draw(candidate, context):
        calls["draw"].append(candidate.number)
        return drawings.get(candidate.number, "")

    monkeypatch.setattr(search, "run_whole", run_whole)
    monkeypatch.setattr(search, "draw", draw)
    return context, found, calls, wholes, drawings


def test_best_that_misses_whole_passes_to_the_next_by_area(finalists, rows):
    context, found, calls, wholes, _ = finalists
    wholes[1] = {**{row.name: -0.5 for row in rows}, "residue_error": 0.2}
    path, holds = search.finish(found, context, 2, 1, 3, report=lambda text: None)
    assert holds
    assert path == context.folder / "best.toml"
    assert calls == {"whole": [1, 2], "draw": [2]}
    assert "# Trial 2, 200 um2" in path.read_text()
    assert sizing.load(path).devices == sizing.load(SIZING).devices
    assert [trial.final for trial in found] == ["", "misses residue_error", "holds"]
    assert not (context.folder / "best_infeasible.toml").exists()


def test_best_that_does_not_draw_passes_to_the_next_by_area(finalists):
    context, found, calls, _, drawings = finalists
    drawings[1] = "the op-amp did not draw: no room"
    path, holds = search.finish(found, context, 2, 1, 3, report=lambda text: None)
    assert holds
    assert calls == {"whole": [1, 2], "draw": [1, 2]}
    assert "# Trial 2," in path.read_text()


def test_no_finalist_holds_writes_the_least_violation(finalists, rows):
    context, found, calls, wholes, _ = finalists
    met = {row.name: -0.5 for row in rows}
    wholes.update({0: {**met, "noise": 0.3}, 1: {**met, "residue_error": 0.2, "settling": 0.1}, 2: {**met, "dc_gain": 0.01}})
    path, holds = search.finish(found, context, 2, 1, 3, report=lambda text: None)
    assert not holds
    assert path == context.folder / "best_infeasible.toml"
    assert not (context.folder / "best.toml").exists()
    assert calls["draw"] == []
    # Each trial met every row on its short runs, so the least violation is the earliest of the smallest area.
    assert calls["whole"] == [1, 2, 0, 1]
    assert listed(path) == [("residue_error", "by 0.2 of its limit"), ("settling", "by 0.1 of its limit")]


def test_row_a_failed_bench_left_unmeasured_is_listed_as_such(finalists, rows):
    context, found, _, wholes, _ = finalists
    met = {row.name: -0.5 for row in rows}
    failed = outcome(1, 100.0, {**met, "noise": 1.0, "residue_error": 0.2})
    failed.unmeasured, failed.where = {"noise": ["ss_cold"]}, "ss_cold failed: ngspice stopped"
    wholes.update({0: {**met, "noise": 0.3}, 1: failed, 2: {**met, "dc_gain": 0.01}})
    path, holds = search.finish(found, context, 2, 1, 3, report=lambda text: None)
    assert not holds
    assert listed(path) == [("noise", "not measured at ss_cold, where a bench failed"), ("residue_error", "by 0.2 of its limit")]
    assert "# ss_cold failed: ngspice stopped" in path.read_text().splitlines()


def listed(path):
    """(row, how) of each miss that a best_infeasible.toml names in its header."""
    return re.findall(r"(?m)^# (\w+) (by \S+ of its limit|not measured at .+, where a bench failed)$", path.read_text())


# SEED
def fake_evaluate(rows):
    def evaluate(number, values, context, corners=constraints.ORDER, whole=False):
        area = values["tail_ua"] * 10 + values["load_ff"]
        return Outcome(number, values, "whole", area=area, violations={row.name: values["cmfb_share"] - 0.3 for row in rows})
    return evaluate


def asked(folder, rows, monkeypatch, seed, kind="tpe", first=None):
    """The values of four trials on four workers, all asked before the first is told."""
    monkeypatch.setattr(search, "evaluate", fake_evaluate(rows))
    context = search.Context(None, None, None, folder, rows, None, None)
    folder.mkdir()
    return [result.values for result in search.search(context, 4, seed, 4, kind, first, report=lambda text: None)]


@pytest.mark.parametrize("kind", ["tpe", "random"])
def test_same_seed_gives_the_same_first_trials(tmp_path, rows, monkeypatch, kind):
    first = asked(tmp_path / "first", rows, monkeypatch, 1, kind)
    assert len(first) == 4
    assert asked(tmp_path / "again", rows, monkeypatch, 1, kind) == first
    other = asked(tmp_path / "other", rows, monkeypatch, 2, kind)
    assert all(values != again for values, again in zip(other, first))


def test_first_guess_is_the_first_trial(tmp_path, rows, monkeypatch, guesses):
    values = search.values_of(guesses["adc10"])
    found = asked(tmp_path / "first", rows, monkeypatch, 1, first=values)
    assert found[0] == values
    assert found[1] != values


def test_unknown_sampler_fails():
    with pytest.raises(SearchError, match="no sampler 'grid'"):
        search.sampler("grid", 1)


# COMMAND ERRORS
def refused_run(tmp_path, capsys, arguments, message):
    output = tmp_path / "out"
    assert main(["size", *map(str, arguments), "--output", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("trials", ["0", "-1"])
def test_trial_count_below_one_fails(tmp_path, capsys, trials):
    refused_run(tmp_path, capsys, [SPEC, "--trials", trials], f"{trials} trials is not a whole number")


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_worker_count_below_one_fails(tmp_path, capsys, workers):
    refused_run(tmp_path, capsys, [SPEC, "--trials", "1", "--workers", workers], f"{workers} workers is not a whole number")


@pytest.mark.parametrize("trials", [True, 2.5, "3"])
def test_trial_count_not_whole_fails(tmp_path, capsys, trials):
    output = tmp_path / "out"
    assert search.command(SPEC, trials, 1, output=output) == 2
    assert "is not a whole number" in capsys.readouterr().err
    assert not output.exists()


def test_missing_specification_fails(tmp_path, capsys):
    refused_run(tmp_path, capsys, [tmp_path / "none.toml", "--trials", 3], "no such specification")


def test_garbled_specification_fails(tmp_path, capsys):
    refused_run(tmp_path, capsys, [CASES / "spec_garbled.toml", "--trials", 3], "not a TOML file")


def test_nokit_fails(tmp_path, capsys):
    refused_run(tmp_path, capsys, [spec_with(tmp_path, "kit", '"nokit"'), "--trials", 3], "kit 'nokit' is not served")


def test_sized_point_for_a_specification_fails(tmp_path, capsys):
    refused_run(tmp_path, capsys, [SIZING, "--trials", 3], "is a sized point, not a converter specification")


def test_missing_margins_fail(tmp_path, capsys):
    refused_run(tmp_path, capsys, [SPEC, "--trials", 3, "--margins", tmp_path / "none.toml"], "no margins file")


def test_garbled_margins_fail(tmp_path, capsys):
    refused_run(tmp_path, capsys, [SPEC, "--trials", 3, "--margins", CASES / "margins" / "garbled.toml"], "not a TOML file")


# HAND POINTS
def changed(folder, change):
    """The committed point with one change, written as the sizer writes a point."""
    data = tomllib.loads(SIZING.read_text())
    change(data)
    return search.write_point(data, folder / "point.toml")


def unchanged(data):
    pass


def sense_capacitor_tenth(data):
    capacitor = data["ota"]["sense_capacitor"]
    side = round(capacitor["w"] / math.sqrt(10), 2)
    capacitor.update(w=side, l=side)


def input_switches_tenth(data):
    for side in ("nmos", "pmos"):
        switch = data["mdac"][f"input_{side}"]
        switch["w"] = round(switch["w"] / 10, 6)


def reset_gates_weakest(data):
    for side in ("nmos", "pmos"):
        data["ota"][f"reset_{side}"].update(w=sizing.MINIMUM[side]["w"], l=1000.0, fingers=1)


def test_unchanged_point_is_the_committed_point(tmp_path):
    assert sizing.load(changed(tmp_path, unchanged)).devices == sizing.load(SIZING).devices
    assert sizing.load(changed(tmp_path, unchanged)).mdac == sizing.load(SIZING).mdac


def test_hand_changes_stay_drawable(tmp_path):
    for change in (sense_capacitor_tenth, input_switches_tenth, reset_gates_weakest):
        sizing.load(changed(tmp_path, change))
    sense = sizing.load(changed(tmp_path, sense_capacitor_tenth))["sense_capacitor"]
    committed = sizing.load(SIZING)["sense_capacitor"]
    assert sense.w * sense.l / (committed.w * committed.l) == pytest.approx(0.1, rel=0.01)


# SIMULATION
@pytest.fixture(scope="module")
def top(tmp_path_factory):
    return tmp_path_factory.mktemp("sizer")


def size(folder, spec, trials):
    started = time.time()
    result = subprocess.run([sys.executable, "-m", "bakgain", "size", str(spec), "--trials", str(trials), "--output", str(folder)],
                            cwd=folder.parent, capture_output=True, text=True)
    return result, time.time() - started


@pytest.fixture(scope="module")
def runs(top):
    """Every simulated case of this file, started together. Each test waits on its own."""
    margins_ready()
    context = search.prepare_context(SPEC, top / "hand")

    def judged(label, change, corners):
        def run():
            started = time.time()
            folder = top / "points" / label
            point = changed(folder, change)
            result = search.judge(point, 0, replace(context, folder=top / label), corners=corners)
            return result, time.time() - started
        return run

    jobs = {
        # ff_hot_hv carries the largest CMFB margin of the committed point's extraction.
        "sense_capacitor": judged("sense_capacitor", sense_capacitor_tenth, ("ff_hot_hv",)),
        "input_switches": judged("input_switches", input_switches_tenth, ("ss_cold",)),
        "reset_gates": judged("reset_gates", reset_gates_weakest, constraints.ORDER),
        "current_limit": lambda: size(top / "current_limit", CASES / "spec_30ua.toml", 2),
        "three_trials": lambda: size(top / "three_trials", SPEC, 3),
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        yield {label: pool.submit(job) for label, job in jobs.items()}


def misses(result, name):
    return f"{name} {result.violations.get(name)}, {result.state} at {result.where}, figures {result.figures}"


def printed(label, result, seconds, names):
    figures = {f"{corner} {name}": value for (corner, name), value in result.figures.items() if name in names}
    violations = {name: round(result.violations[name], 4) for name in names if name in result.violations}
    print(f"{label}: {result.state} at {result.where} in {seconds:.0f} s, figures {figures}, violations {violations}")


def test_sense_capacitor_tenth_misses_cm_settling(runs):
    result, seconds = runs["sense_capacitor"].result()
    printed("sense_capacitor", result, seconds, ("cm_settling",))
    assert result.state == "stopped", misses(result, "cm_settling")
    assert result.violations["cm_settling"] > 0, misses(result, "cm_settling")
    assert not result.feasible

    # The committed point holds the row there with the same margin.
    figure = "cmfb.cm_error_mv"
    committed = tomllib.loads(constraints.MARGINS.read_text())["schematic"]["ff_hot_hv"][figure]
    assert committed + constraints.read_margins().of(figure, "ff_hot_hv") < rows_by_name()["cm_settling"].limit


def test_input_switches_tenth_miss_residue_error_at_ss_cold(runs):
    result, seconds = runs["input_switches"].result()
    printed("input_switches", result, seconds, ("residue_error",))
    assert result.violations["residue_error"] > 0, misses(result, "residue_error")
    assert result.figures["ss_cold", "residue_error"] > rows_by_name()["residue_error"].limit
    assert not result.feasible


def test_weakest_reset_gates_miss_an_offset_case(runs):
    result, seconds = runs["reset_gates"].result()
    printed("reset_gates", result, seconds, ("offset_step_error", "stage_offset_settling"))
    offset = {name: result.violations.get(name) for name in ("offset_step_error", "stage_offset_settling")}
    assert any(value is not None and value > 0 for value in offset.values()), misses(result, "offset")
    assert not result.feasible


def trials_of(folder):
    with open(folder / "trials.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_current_limit_ends_infeasible(runs, top):
    result, seconds = runs["current_limit"].result()
    folder = top / "current_limit"
    print(f"current_limit: exit {result.returncode} in {seconds:.0f} s\n{result.stdout}")
    assert result.returncode == 1, result.stdout + result.stderr
    assert not (folder / "best.toml").exists()
    missed = listed(folder / "best_infeasible.toml")
    chosen = [trial for trial in trials_of(folder) if trial["final"]]
    assert len(chosen) == 1
    whole = chosen[0]["final"].removeprefix("least violation, misses ").split(", ")
    assert [name for name, _ in missed] == whole
    assert dict(missed)["supply_current"].startswith("by ")
    for _, how in missed:
        assert how.startswith("not measured") or float(how.split()[1]) > 0
    sizing.load(folder / "best_infeasible.toml")


def test_three_trials_end_with_one_best(runs, top):
    result, seconds = runs["three_trials"].result()
    folder = top / "three_trials"
    print(f"three_trials: exit {result.returncode} in {seconds:.0f} s\n{result.stdout}")
    assert result.returncode in (0, 1), result.stdout + result.stderr
    found = trials_of(folder)
    assert [trial["trial"] for trial in found] == ["0", "1", "2"]
    assert {trial["state"] for trial in found} <= STATES
    written = [name for name in ("best.toml", "best_infeasible.toml") if (folder / name).exists()]
    assert written == [("best.toml", "best_infeasible.toml")[result.returncode]]
    sizing.load(folder / written[0])
    assert f"wrote {folder / written[0]}" in result.stdout
