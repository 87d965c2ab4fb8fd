import math
import re

import pytest

from bakgain import sizing, spice
from bakgain.netlist import subcircuit
from conftest import ROOT, SIZING

BENCH = ROOT / "benches" / "noise.sp"
CELLS = [ROOT / "build" / "cells" / "ota.spice", ROOT / "build" / "cells" / "mdac.spice"]
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def run(deck, folder):
    for cell in CELLS:
        if not cell.is_file():
            pytest.fail(f"{cell} is missing: run make views first")
    return spice.run(deck, spice.corners()["tt"], folder, CELLS)


def planted(deck, old, new, what):
    """A copy of the bench with one line changed, titled as the deliberate test bug it is."""
    assert old in deck
    _, _, body = deck.replace(old, new).partition("\n")
    return f"Deliberate test bug: {what}\n{body}"


def figures_or_refusal(deck, folder):
    try:
        return run(deck, folder)
    except spice.SimulationError:
        return {}


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    return run(BENCH.read_text(), tmp_path_factory.mktemp("noise"))


def test_bench_shares_follow_the_units():
    units = sizing.load(SIZING).mdac.units
    share = units["c1"] / (units["c1"] + units["c2"])
    assert units["c3"] / (units["c3"] + units["c4"]) == share
    assert f".param c1_share={share:g} c2_share={1 - share:g}" in BENCH.read_text()


def test_bench_reads_only_the_stage_nets(mdac_netlist_path):
    # The extraction renumbers the devices but keeps the stage's nets, so signoff can run the bench on it.
    _, lines = subcircuit(mdac_netlist_path, "mdac")
    nets = {node for line in lines for node in [word for word in line.split() if "=" not in word][1:-1]}
    read = set(re.findall(r"xdut\.([\w.]+)", BENCH.read_text()))
    assert read and read <= nets, sorted(read - nets)


def test_sampled_noise_by_hand(noise_run):
    # Each side's C1 and C2 hold kT (C1 + C2) of charge variance when the inner plates open. Over
    # C1 + C2 that is kT / (C1 + C2) at the input, and the two independent sides give 2 kT / (C1 + C2)
    # across the differential input. cap_cmim at tt is 1.5 fF/um2 of area and 40 aF/um of perimeter.
    stage = sizing.load(SIZING).mdac
    unit = 1.5e-15 * stage.unit.w * stage.unit.l + 40e-18 * 2 * (stage.unit.w + stage.unit.l)
    sampling = (stage.units["c1"] + stage.units["c2"]) * unit
    temperature = spice.corners()["tt"].temp + KELVIN
    hand = 1000 * math.sqrt(2 * BOLTZMANN * temperature / sampling)

    # 15 % holds a lost factor of two in power as well as in rms, and leaves the op-amp's few percent.
    assert noise_run["sampled_noise_mv"] == pytest.approx(hand, rel=0.15)


def test_total_is_the_root_sum(noise_run):
    parts = math.hypot(noise_run["sampled_noise_mv"], noise_run["amplify_noise_mv"])
    assert noise_run["total_noise_mv"] == pytest.approx(parts, rel=1e-4)
    assert noise_run["amplify_noise_mv"] > 0


def test_dc_path_moves_no_figure(noise_run, tmp_path):
    deck = planted(BENCH.read_text(), ".param dc_resistance=0.5e8", ".param dc_resistance=0.5e7",
                   "a tenth of the DC path's resistance")
    stiffer = run(deck, tmp_path)
    assert stiffer["amplify_noise_mv"] == pytest.approx(noise_run["amplify_noise_mv"], rel=0.02)
    assert stiffer["sampled_noise_mv"] == pytest.approx(noise_run["sampled_noise_mv"], rel=0.002)


@pytest.mark.parametrize("shift, refused", [(4e-3, False), (6e-3, True), (-6e-3, True)])
def test_operating_point_drift(tmp_path, shift, refused):
    deck = planted(BENCH.read_text(), "bsumming_cm summing_cm 0 v = (v(xdut.summing_p)+v(xdut.summing_n))/2",
                   f"bsumming_cm summing_cm 0 v = (v(xdut.summing_p)+v(xdut.summing_n))/2-({shift:g})",
                   f"the common-mode servo holds the summing nodes {shift * 1000:g} mV from vcmi")
    figures = figures_or_refusal(deck, tmp_path)
    assert ("total_noise_mv" not in figures) == refused


@pytest.mark.parametrize("current, refused", [(8e-12, False), (12e-12, True), (-12e-12, True)])
def test_operating_point_imbalance(tmp_path, current, refused):
    # A current into one summing node leaves it times the 100 MOhm across C2 between the outputs.
    deck = planted(BENCH.read_text(), ".control", f"iplanted 0 xdut.summing_p {current:g}\n.control",
                   f"{current * 1e8 * 1000:g} mV across the outputs in amplify")
    figures = figures_or_refusal(deck, tmp_path)
    assert ("total_noise_mv" not in figures) == refused


@pytest.mark.parametrize("old, new, what", [
    ("noise v(held) vinp", "noise v(nothing) vinp", "the sampled output garbled"),
    ("noise v(voutp,voutn) vinp", "noise v(voutp,nothing) vinp", "the amplify output garbled"),
    ("noise v(voutp,voutn) vinp dec 20 1 1e11\n", "", "the amplify analysis missing"),
    ("let amplified = 1000*onoise_total/2", "let amplified = 1000*onoise_totl/2", "the amplify figure garbled"),
    ("let sampled = 1000*onoise_total", "let sampled = 1000*onoise", "the sampled figure garbled"),
    ("v(xdut.inner_p)-v(xdut.outer_p)", "v(xdut.inner_x)-v(xdut.outer_p)", "the held charge read on a net the stage lacks"),
])
def test_missing_figure_fails(tmp_path, old, new, what):
    deck = planted(BENCH.read_text(), old, new, what)
    assert "total_noise_mv" not in figures_or_refusal(deck, tmp_path)
