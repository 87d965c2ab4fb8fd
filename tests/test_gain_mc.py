import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bakgain import sizing, spice
from conftest import ROOT, SIZING

BENCH = ROOT / "benches" / "gain_mc.sp"
LOOP = ROOT / "benches" / "loop.sp"
LEVELS = "set inputs = ( 0.25 -0.25 )"
SEED = 7
FIGURES = ("closed_loop_gain", "settle_error_mv", "first_stage_cm_v")

# PHASE ENDS
# Phase 40 ns and gap 1.67 ns, with an amplify of 40 ns as clocked and 400 ns when long. pae opens C1
# 0.5 ns before the end of pa, and each run stops 0.1 ns after it.
AMPLIFY_END = 81.67e-9  # 40 + 1.67 + 40
LONG_END = 441.67e-9  # 40 + 1.67 + 400
LONG_EARLY_END = 441.17e-9  # 441.67 - 0.5
STOP = 0.1e-9

# HAND CAPACITANCES
# cap_cmim at tt is 1.5 fF/um2 of area and 40 aF/um of perimeter. The op-amp's input transistor has the
# kit's lv PMOS oxide of 1.9704 nm and overlap of 25.254 nm (sg13g2_moslv_parm.lib, before layout).
AREA = 1.5e-15
PERIMETER = 40e-18
OXIDE = 3.9 * 8.8541878e-12 / 1.9704e-9
OVERLAP = 25.254e-9


def planted(old, new, what):
    """A copy of the bench with one line changed, titled as the deliberate test bug it is."""
    deck = BENCH.read_text()
    assert deck.count(old) == 1, f"the bench no longer holds {old!r} once"
    _, _, body = deck.replace(old, new).partition("\n")
    return f"Deliberate test bug: {what}\n{body}"


def levels(plus, minus, what):
    return planted(LEVELS, f"set inputs = ( {plus} {minus} )", what)


def output(folder, name):
    return np.loadtxt(folder / f"gain_{name}.txt", unpack=True)


def printed(folder):
    return {name.lower() for name, _ in spice.VALUE.findall((folder / "run.txt").read_text())}


def hand_gain(dc_gain_db):
    """(C1 + C2)/C2 of the drawn capacitors, times 1/(1 + 1/(beta A)). The summing node's parasitic is
    taken as the input transistor's gate, 2/3 Cox W L and both overlaps, and leaves out the switches."""
    point = sizing.load(SIZING)
    stage, pair = point.mdac, point["input"]
    unit = AREA * stage.unit.w * stage.unit.l + PERIMETER * 2 * (stage.unit.w + stage.unit.l)
    first, second = stage.units["c1"] * unit, stage.units["c2"] * unit
    parasitic = OXIDE * pair.w * 1e-6 * (2 / 3 * pair.l * 1e-6 + 2 * OVERLAP)
    beta = second / (first + second + parasitic)
    gain = 10 ** (dc_gain_db / 20)
    return (first + second) / second / (1 + 1 / (beta * gain))


# RUNS
@pytest.fixture(scope="module")
def top(tmp_path_factory):
    return tmp_path_factory.mktemp("gain_mc")


@pytest.fixture(scope="module")
def runs(top, netlist_path, mdac_netlist_path):
    """Every deck of this file, started together. Each test waits on its own."""
    cells = [netlist_path, mdac_netlist_path]
    jobs = {
        "nominal": (BENCH.read_text(), cells, None),
        "loop": (LOOP.read_text(), [netlist_path], None),
        "sample": (BENCH.read_text(), cells, SEED),
        "swapped": (levels(-0.25, 0.25, "the two levels swapped"), cells, SEED),
        "tiny_minus": (levels(0.25, -0.001, "the second level a 2 mV residue"), cells, None),
        "tiny_plus": (levels(0.001, -0.25, "the first level a 2 mV residue"), cells, None),
        "clocked_outside": (planted("meas tran clocked find output at=$&amplify_end",
                                    "meas tran clocked find output at=1u",
                                    "the clocked reading past the run's end"), cells, None),
        "long_missing": (planted("  meas tran long find output at=$&amplify_end\n", "",
                                 "the long reading left out"), cells, None),
        "first_stage_garbled": (planted("v(xdut.xota.first_n)", "v(xdut.xota.first_q)",
                                        "the first stage's node misspelt"), cells, None),
    }

    def run(label):
        deck, includes, seed = jobs[label]
        folder = top / label
        corner = spice.corners()["tt"]
        return spice.run(deck, corner, folder, includes, mismatch=seed is not None, seed=seed), folder

    with ThreadPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        yield {label: pool.submit(run, label) for label in jobs}


# HAND READINGS
def test_waveforms_end_where_the_hand_timing_says(runs):
    _, folder = runs["sample"].result()
    for name in ("plus", "minus"):
        assert output(folder, name)[0][-1] == pytest.approx(AMPLIFY_END + STOP, abs=1e-12)
        assert output(folder, f"{name}_long")[0][-1] == pytest.approx(LONG_END + STOP, abs=1e-12)


def test_settling_by_hand(runs):
    figures, folder = runs["sample"].result()
    settle = {}
    for name in ("plus", "minus"):
        clocked = np.interp(AMPLIFY_END, *output(folder, name))
        long = np.interp(LONG_END, *output(folder, f"{name}_long"))
        settle[name] = 1000 * abs(clocked - long)
        assert figures[f"{name}_settle_mv"] == pytest.approx(settle[name], abs=2e-3)
    assert figures["settle_error_mv"] == pytest.approx(max(settle.values()), abs=2e-3)


@pytest.mark.xfail(strict=True, reason="with four sub-units a capacitor, seed 7's two settling errors read 0.0507 and "
                                       "0.0489 mV, closer than the 2 uV of a hand reading, so this sample no longer "
                                       "tells the greater from the smaller; the tiny_plus and tiny_minus cases still do")
def test_sample_settling_errors_differ_past_the_reading(runs):
    _, folder = runs["sample"].result()
    settle = {name: 1000 * abs(np.interp(AMPLIFY_END, *output(folder, name)) - np.interp(LONG_END, *output(folder, f"{name}_long")))
              for name in ("plus", "minus")}
    assert settle["plus"] != pytest.approx(settle["minus"], abs=2e-3)


def test_gain_by_hand_from_the_waveforms(runs):
    figures, folder = runs["sample"].result()
    plus = np.interp(LONG_END, *output(folder, "plus_long"))
    minus = np.interp(LONG_END, *output(folder, "minus_long"))
    assert figures["plus_input_v"] - figures["minus_input_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["closed_loop_gain"] == pytest.approx((plus - minus) / 0.5, abs=3e-5)


def test_first_stage_cm_is_the_first_levels(runs):
    figures, _ = runs["sample"].result()
    assert figures["first_stage_cm_v"] == figures["plus_first_stage_cm_v"]
    assert 0 < figures["first_stage_cm_v"] < spice.corners()["tt"].vdd


# GAIN AGAINST THE CAPACITORS
def test_gain_against_the_drawn_capacitors(runs):
    figures, _ = runs["nominal"].result()
    loop, _ = runs["loop"].result()
    assert figures["closed_loop_gain"] == pytest.approx(hand_gain(loop["dc_gain_db"]), rel=1e-3)


# pae's opening 0.5 ns before the reading lifts the gain by about 0.04 %, so the op-amp's share of the
# gain error is held just before it. The hand parasitic leaves out the switches, which puts the simulated
# share about a fifth above the hand one.
def test_finite_gain_share_by_hand(runs):
    _, folder = runs["nominal"].result()
    loop, _ = runs["loop"].result()
    plus = np.interp(LONG_EARLY_END, *output(folder, "plus_long"))
    minus = np.interp(LONG_EARLY_END, *output(folder, "minus_long"))
    assert 2 - (plus - minus) / 0.5 == pytest.approx(2 - hand_gain(loop["dc_gain_db"]), rel=0.3)


# WORST LEVEL
def test_swapped_levels_give_the_same_figures(runs):
    figures, _ = runs["sample"].result()
    swapped, _ = runs["swapped"].result()
    assert swapped["settle_error_mv"] == figures["settle_error_mv"]
    assert swapped["closed_loop_gain"] == pytest.approx(figures["closed_loop_gain"], abs=1e-5)


@pytest.mark.parametrize("label, larger, smaller", [("tiny_minus", "plus", "minus"), ("tiny_plus", "minus", "plus")])
def test_larger_step_sets_the_figure(runs, label, larger, smaller):
    figures, _ = runs[label].result()
    assert figures[f"{smaller}_settle_mv"] < figures[f"{larger}_settle_mv"] / 5
    assert figures["settle_error_mv"] == figures[f"{larger}_settle_mv"]


# MISSING READINGS
# The runner stops on ngspice's error lines, and the bench itself prints none of its figures.
@pytest.mark.parametrize("label", ["clocked_outside", "long_missing", "first_stage_garbled"])
def test_missing_reading_fails(runs, top, label):
    with pytest.raises(spice.SimulationError):
        runs[label].result()
    assert not printed(top / label) & set(FIGURES)
