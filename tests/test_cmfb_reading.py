import numpy as np
import pytest

from bakgain import spice
from conftest import ROOT

BENCH = ROOT / "benches" / "cmfb.sp"


@pytest.fixture(scope="module")
def cmfb_run(tmp_path_factory, netlist_path):
    folder = tmp_path_factory.mktemp("cmfb")
    figures = spice.run(BENCH.read_text(), spice.corners()["ss_hot"], folder, [netlist_path])
    data = np.loadtxt(folder / "cmfb_common_mode.txt")
    return figures, data[:, 0], data[:, 1]


def test_error_by_hand(cmfb_run):
    figures, time, common_mode = cmfb_run
    final = common_mode[-1]
    hand = 1000 * abs(np.interp(140e-9, time, common_mode) - final)
    assert time[-1] == pytest.approx(500e-9)
    assert figures["cm_error_mv"] == pytest.approx(hand, rel=0.02, abs=0.02)


def test_overshoot_by_hand(cmfb_run):
    figures, time, common_mode = cmfb_run
    before = np.interp(99e-9, time, common_mode)
    final = common_mode[-1]
    hand = 100 * (common_mode[time >= 100e-9].max() - final) / (final - before)
    assert final - before == pytest.approx(0.05, abs=0.01), "the output common mode follows the 50 mV step"
    assert figures["cm_overshoot_pct"] == pytest.approx(hand, abs=0.1)


def test_missing_conditions_fail(tmp_path, netlist_path):
    deck = BENCH.read_text().replace("build/cells/ota_conditions.spice", "build/cells/absent.spice")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, spice.corners()["tt"], tmp_path, [netlist_path])
