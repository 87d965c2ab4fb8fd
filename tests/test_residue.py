import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bakgain import sizing, spice
from bakgain.benches import stage
from conftest import ROOT, SIZING
from test_sizing import change

REFERENCE = 0.5
TIMING = ".param phase=40n gap=1.67n early=0.5n tail=0.3n edge=0.1n"
FIRST_LONG_OUTPUT = "tran 0.5n $&first_end\n  let output = v(voutp)-v(voutn)"
OTA_CONDITIONS = ROOT / "build" / "cells" / "ota_conditions.spice"

# PHASE ENDS
# Phase 40 ns and gap 1.67 ns, with an amplify of 40 ns as clocked and 400 ns when long.
FIRST_END = 81.67e-9  # 40 + 1.67 + 40
FIRST_LONG_END = 441.67e-9  # 40 + 1.67 + 400
RESAMPLE_END = 123.34e-9  # 81.67 + 1.67 + 40
SECOND_END = 165.01e-9  # 123.34 + 1.67 + 40
SECOND_LONG_END = 525.01e-9  # 123.34 + 1.67 + 400

# IDEAL RESIDUES
# 2*vin - D*Vref after the first amplify, then 2*first - D*Vref after the second.
IDEAL = {
    "plus": (0.5, 0.5),  # 2*0.5 - 0.5, then 2*0.5 - 0.5
    "forced_plus": (0.0, -0.5),  # 2*0.25 - 0.5, then 2*0 - 0.5
    "forced_minus": (0.0, 0.5),  # 2*0.25 - 0.5, then 2*0 + 0.5
}

# HELD SELECTS
# pr ends 1.67 + 40 = 41.67 ns after pa, and the next select rises 41.67 + 1.67 - 0.1 = 43.24 ns
# after it, so a tail of 42 ns holds the select through pr and keeps its pwl in order. A tail of
# 5 ns holds it 5 - 1.67 = 3.33 ns into pr.
HELD_TAIL = "42n"
PARTLY_HELD_TAIL = "5n"


def rows():
    limits = tomllib.loads(spice.LIMITS.read_text())
    return {spec["figure"].split(".", 1)[1]: spec["max"] for spec in limits["spec"]
            if spec["figure"].startswith("residue.")}


def fails_a_row(figures):
    return any(figures[figure] > limit for figure, limit in rows().items())


def replaced(text, old, new):
    assert text.count(old) == 1, f"the residue bench no longer holds {old!r} once"
    return text.replace(old, new)


def bench(name):
    return stage.only(stage.RESIDUE.read_text(), name)


def held(name, tail):
    return replaced(bench(name), TIMING, TIMING.replace("tail=0.3n", f"tail={tail}"))


def close(hand):
    return pytest.approx(hand, rel=0.1, abs=0.005)


def shrunk_widths():
    """Input switch widths a tenth of the sized point's, on the same fingers."""
    switch = sizing.load(SIZING).mdac["input"]
    return {"nmos": switch.nmos.w / 10, "pmos": switch.pmos.w / 10}


def output(folder, name):
    return np.loadtxt(folder / f"residue_{name}.txt", unpack=True)


# RUNS
@pytest.fixture(scope="module")
def runs(tmp_path_factory, netlist_path, mdac_netlist_path, hdl_python):
    """Every deck of this file, started together. Each test waits on its own."""
    top = tmp_path_factory.mktemp("residue")
    built = [netlist_path, mdac_netlist_path]

    def shrunk_switches(folder):
        text = SIZING.read_text()
        for kind, width in shrunk_widths().items():
            text = change(text, f"input_{kind}", "w", f"{width:g}", part="mdac")
        point = folder / "sizing.toml"
        point.parent.mkdir(parents=True, exist_ok=True)
        point.write_text(text)
        netlist = folder / "mdac.spice"
        subprocess.run([str(hdl_python), "-m", "bakgain.circuits.mdac", str(point), str(netlist)],
                       cwd=ROOT, check=True, capture_output=True, text=True)
        deck = stage.conditioned(bench("zero"), OTA_CONDITIONS, netlist.with_name("mdac_conditions.spice"))
        return deck, [netlist_path, netlist]

    jobs = {
        "plus": lambda folder: (bench("plus"), built),
        "forced_plus": lambda folder: (bench("forced_plus"), built),
        "forced_minus": lambda folder: (bench("forced_minus"), built),
        "over_plus": lambda folder: (replaced(bench("plus"), "set inputs = ( 0.5 )", "set inputs = ( 0.8 )"), built),
        "over_zero": lambda folder: (replaced(bench("zero"), "set inputs = ( 0.25 )", "set inputs = ( 0.26 )"), built),
        "held_plus": lambda folder: (held("plus", HELD_TAIL), built),
        "held_forced_plus": lambda folder: (held("forced_plus", HELD_TAIL), built),
        "partly_held_forced_plus": lambda folder: (held("forced_plus", PARTLY_HELD_TAIL), built),
        "garbled": lambda folder: (replaced(bench("plus"), FIRST_LONG_OUTPUT,
                                            FIRST_LONG_OUTPUT.replace("v(voutn)", "v(nothing)")), built),
        # zero samples 0.125 V from mid-rail on each side, where the input gates conduct least.
        "built_ss_cold": lambda folder: (bench("zero"), built),
        "shrunk_ss_cold": shrunk_switches,
    }

    def run(label):
        folder = top / label
        deck, includes = jobs[label](folder)
        corner = "ss_cold" if label.endswith("_ss_cold") else "tt"
        return spice.run(deck, spice.corners()[corner], folder / "run", includes), folder / "run"

    with ThreadPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as pool:
        yield {label: pool.submit(run, label) for label in jobs}


# HAND READINGS
@pytest.mark.parametrize("name", IDEAL)
def test_waveforms_end_where_the_hand_timing_says(runs, name):
    _, folder = runs[name].result()
    for suffix, end in (("", SECOND_END), ("_first_long", FIRST_LONG_END), ("_second_long", SECOND_LONG_END)):
        time, _ = output(folder, name + suffix)
        assert time[-1] == pytest.approx(end, abs=1e-12)


@pytest.mark.parametrize("name", IDEAL)
def test_settling_by_hand(runs, name):
    figures, folder = runs[name].result()
    first = np.interp(FIRST_END, *output(folder, name))
    second = np.interp(SECOND_END, *output(folder, name))
    first_long = np.interp(FIRST_LONG_END, *output(folder, f"{name}_first_long"))
    second_long = np.interp(SECOND_LONG_END, *output(folder, f"{name}_second_long"))
    settle_first = 1000 * abs(first - first_long)
    settle_second = 1000 * abs(second - second_long)
    assert figures[f"{name}_settle_first_mv"] == close(settle_first)
    assert figures[f"{name}_settle_second_mv"] == close(settle_second)
    assert figures["settle_error_mv"] == close(max(settle_first, settle_second))


@pytest.mark.parametrize("name", IDEAL)
def test_residue_by_hand(runs, name):
    figures, folder = runs[name].result()
    ideal_first, ideal_second = IDEAL[name]
    first = np.interp(FIRST_END, *output(folder, name))
    second = np.interp(SECOND_END, *output(folder, name))
    assert figures[f"{name}_ideal_first_v"] == pytest.approx(ideal_first, abs=1e-9)
    assert figures[f"{name}_ideal_second_v"] == pytest.approx(ideal_second, abs=1e-9)
    assert figures[f"{name}_first_v"] == pytest.approx(first, abs=2e-6)
    assert figures[f"{name}_second_v"] == pytest.approx(second, abs=2e-6)
    assert figures[f"{name}_residue_error_mv"] == close(1000 * abs(first - ideal_first))
    assert figures[f"{name}_recycled_error_mv"] == close(1000 * abs(second - ideal_second))
    assert figures["residue_error_mv"] == close(1000 * abs(first - ideal_first))
    assert figures["recycled_error_mv"] == close(1000 * abs(second - ideal_second))


# SECOND AMPLIFY MOVES C1
@pytest.mark.parametrize("name, step", [("forced_plus", -REFERENCE), ("forced_minus", REFERENCE)])
def test_forced_code_steps_a_full_reference(runs, name, step):
    _, folder = runs[name].result()
    time, values = output(folder, name)
    before = np.interp(RESAMPLE_END, time, values)
    after = np.interp(SECOND_END, time, values)
    assert after - before == pytest.approx(step, abs=5e-3)
    assert after == pytest.approx(step, abs=5e-3)


# OVER RANGE
def test_residue_at_reference_is_accepted(runs):
    figures, _ = runs["plus"].result()
    assert figures["plus_ideal_first_v"] == REFERENCE
    assert {"settle_error_mv", "residue_error_mv", "recycled_error_mv"} <= figures.keys()


# plus at 0.8 V asks 2*0.8 - 0.5 = 1.1 V, zero at 0.26 V asks 2*0.26 = 0.52 V.
@pytest.mark.parametrize("label", ["over_plus", "over_zero"])
def test_residue_beyond_reference_fails(runs, label):
    with pytest.raises(spice.SimulationError, match="ideal residue beyond Vref"):
        runs[label].result()


# HELD SELECT
def test_select_held_through_resample_fails_a_row(runs):
    figures, _ = runs["held_forced_plus"].result()
    assert fails_a_row(figures)


@pytest.mark.xfail(strict=True, reason="plus has a first residue of 0.5 V, the same level as its +1 select, "
                   "so C1 resamples the same value from the held select and no row moves. zero and the forced "
                   "sequences catch it")
def test_select_held_through_resample_fails_plus(runs):
    figures, _ = runs["held_plus"].result()
    assert fails_a_row(figures)


@pytest.mark.xfail(strict=True, reason="a select that drops 3.33 ns into pr leaves the resample switch over 36 ns "
                   "to restore C1's outer plate, and the ideal references hide the fight, so no row sees it")
def test_select_held_partly_into_resample_fails_a_row(runs):
    figures, _ = runs["partly_held_forced_plus"].result()
    assert fails_a_row(figures)


# INPUT SWITCHES
def test_sized_input_switches_hold_residue_error_at_ss_cold(runs):
    figures, _ = runs["built_ss_cold"].result()
    assert figures["residue_error_mv"] <= rows()["residue_error_mv"]


def test_input_switches_shrunk_tenfold_fail_residue_error_at_ss_cold(runs):
    figures, folder = runs["shrunk_ss_cold"].result()
    conditions = (folder.parent / "mdac_conditions.spice").read_text()
    for kind, width in shrunk_widths().items():
        assert f"input_{kind}_w={width:g}u" in conditions
    assert figures["residue_error_mv"] > rows()["residue_error_mv"]


# GARBLED MEASURE
# The bench still prints its overall figures after this one, with the first settle left out, so
# only the runner's scan for error lines stops it.
def test_garbled_output_fails(runs):
    with pytest.raises(spice.SimulationError):
        runs["garbled"].result()
