import math

import numpy as np
import pytest

from bakgain import spice
from bakgain.benches import saturation
from conftest import ROOT

BENCH = ROOT / "benches" / "step.sp"
LOOP = ROOT / "benches" / "loop.sp"
AMPLIFY_START = 100e-9
AMPLIFY_END = 500e-9
UNIT_SIDE = 11.78

INPUT_CAPACITANCE = [
    "let input_cgg = @n.xota.xinput_p.nsg13_lv_pmos[cgg]+@n.xota.xinput_p.nsg13_lv_pmos[cgsol]+@n.xota.xinput_p.nsg13_lv_pmos[cgdol]",
    "print input_cgg",
]


@pytest.fixture(scope="module")
def step_run(tmp_path_factory, netlist_path):
    folder = tmp_path_factory.mktemp("step")
    return spice.run(BENCH.read_text(), spice.corners()["tt"], folder, [netlist_path]), folder


def test_bench_reads_its_own_unit():
    assert f".param unit_side={UNIT_SIDE}u" in BENCH.read_text()


def test_step_error_by_hand(step_run):
    figures, folder = step_run
    time, output = np.loadtxt(folder / "step_output.txt", unpack=True)
    final = np.interp(AMPLIFY_END, time, output)
    at_40ns = np.interp(AMPLIFY_START + 40e-9, time, output)
    assert final == pytest.approx(0.5, abs=2e-3)
    assert figures["step_error_mv"] == pytest.approx(1000 * abs(at_40ns - final), rel=0.02, abs=2e-3)


def test_feedback_factor_by_hand(step_run, tmp_path, netlist_path):
    figures, _ = step_run
    # spice.run writes the corner's header itself.
    probe = spice.run(saturation.operating_point(netlist_path, "", INPUT_CAPACITANCE), spice.corners()["tt"], tmp_path)
    # cap_cmim at tt: 1.5 fF/um2 of area and 40 aF/um of perimeter
    unit = 1.5e-15 * UNIT_SIDE ** 2 + 40e-18 * 4 * UNIT_SIDE
    hand = unit / (2 * unit + probe["input_cgg"])
    assert figures["feedback_factor"] == pytest.approx(hand, rel=0.03)


def test_time_constant_by_hand(step_run, tmp_path, netlist_path):
    figures, _ = step_run
    loop = spice.run(LOOP.read_text(), spice.corners()["tt"], tmp_path, [netlist_path])
    hand = 1e9 / (2 * math.pi * figures["feedback_factor"] * loop["gbw_mhz"] * 1e6)
    assert figures["time_constant_ns"] == pytest.approx(hand, rel=0.25)


def test_probe_reads_the_amplify_phase(step_run, tmp_path, netlist_path):
    figures, folder = step_run
    time, output = np.loadtxt(folder / "step_output.txt", unpack=True)
    assert figures["probe_output"] == pytest.approx(np.interp(AMPLIFY_END, time, output), abs=1e-3)

    # Offset moves the transient's output by the offset over the feedback factor. The probe's DC
    # network holds the capacitors' charge but not the gate's, so it moves by (Cs + Cf) / Cf = 2 times the offset.
    offset = 0.02
    deck = BENCH.read_text().replace(".param input_offset=0", f".param input_offset={offset}")
    shifted = spice.run(deck, spice.corners()["tt"], tmp_path, [netlist_path])
    time, moved = np.loadtxt(tmp_path / "step_output.txt", unpack=True)
    transient_shift = np.interp(AMPLIFY_END, time, moved) - np.interp(AMPLIFY_END, *np.loadtxt(folder / "step_output.txt", unpack=True))
    assert transient_shift == pytest.approx(offset / figures["feedback_factor"], rel=0.02)
    assert shifted["probe_output"] - figures["probe_output"] == pytest.approx(2 * offset, rel=0.02)
    assert shifted["feedback_factor"] == pytest.approx(figures["feedback_factor"], rel=0.005)


@pytest.mark.parametrize("bench, measure, broken", [
    ("step", "meas tran output_40ns find output at=$&at_40ns", "meas tran output_40ns find nothing at=1"),
    ("loop", "meas ac crossover when loop_db=0", "meas ac crossover find nothing at=1"),
    ("cmfb", "meas tran cm_at_40ns find output_cm at=140n", "meas tran cm_at_40ns find nothing at=1"),
    ("offset", "let input_offset_mv = 1000*(v(outp)-v(outn))/2", "let input_offset_mv = 1000*(v(outp)-v(nothing))/2"),
])
def test_missing_figure_fails(tmp_path, netlist_path, bench, measure, broken):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert measure in deck
    broken = deck.replace(measure, broken)
    with pytest.raises(spice.SimulationError):
        spice.run(broken, spice.corners()["tt"], tmp_path, [netlist_path])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH.read_text(), spice.corners()["tt"], tmp_path, [tmp_path / "absent.spice"])
