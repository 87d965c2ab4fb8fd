import math

import numpy as np
import pytest

from bakgain import spice
from conftest import ROOT

BENCH = ROOT / "benches" / "loop.sp"


def read(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def at(frequency, grid, values):
    """Linear reading between the two nearest points on the log-frequency grid."""
    return np.interp(math.log10(frequency), np.log10(grid), values)


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory, netlist_path):
    folder = tmp_path_factory.mktemp("loop")
    figures = spice.run(BENCH.read_text(), spice.corners()["tt"], folder, [netlist_path])
    return figures, folder


def test_dc_gain_by_hand(loop_run):
    figures, folder = loop_run
    frequency, open_loop = read(folder / "loop_open.txt")
    assert frequency[0] == pytest.approx(1.0)
    hand = 20 * math.log10(abs(open_loop[0]))
    assert figures["dc_gain_db"] == pytest.approx(hand, abs=0.3)


def test_gbw_by_hand(loop_run):
    figures, folder = loop_run
    frequency, loop = read(folder / "loop_gain.txt")
    _, open_loop = read(folder / "loop_open.txt")
    magnitude = 20 * np.log10(np.abs(loop))
    above = np.nonzero(magnitude < 0)[0][0]
    crossover = 10 ** np.interp(0, magnitude[[above, above - 1]], np.log10(frequency[[above, above - 1]]))
    decade = crossover / 10
    hand = 10 ** (at(decade, frequency, 20 * np.log10(np.abs(open_loop))) / 20) * decade / 1e6
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
    assert figures["gbw_mhz"] == pytest.approx(hand, rel=0.03)


def test_phase_margin_by_hand(loop_run):
    figures, folder = loop_run
    frequency, loop = read(folder / "loop_gain.txt")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    assert abs(phase[0]) < 1, "the loop must be negative at DC"
    hand = 180 + at(figures["ugf_mhz"] * 1e6, frequency, phase)
    assert figures["phase_margin_deg"] == pytest.approx(hand, abs=1.0)


def test_positive_loop_has_no_margin(tmp_path, netlist_path):
    deck = BENCH.read_text().replace("cfp outp fbn", "cfp outp fbp").replace("rfp outp fbn", "rfp outp fbp")
    deck = deck.replace("cfn outn fbp", "cfn outn fbn").replace("rfn outn fbp", "rfn outn fbn")
    # A latched op-amp has no crossover at all. The run then fails, which sign-off counts as a miss.
    try:
        figures = spice.run(deck, spice.corners()["tt"], tmp_path, [netlist_path])
    except spice.SimulationError as error:
        assert "crossover" in str(error)
        return
    assert figures["phase_margin_deg"] == -180


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(BENCH.read_text(), spice.corners()["tt"], tmp_path, [tmp_path / "absent.spice"])
