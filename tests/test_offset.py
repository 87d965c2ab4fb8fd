import math
import re
import statistics

import pytest

from bakgain import spice
from bakgain.__main__ import main
from bakgain.benches import offset
from bakgain.netlist import logical_lines, number
from bakgain.sizing import load
from conftest import ROOT, SIZING

CASES = ROOT / "tests" / "cases" / "offset"
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
RESET = "vreset rs 0 pwl(0 {vdd} {amplify_start-0.1n} {vdd} {amplify_start} 0)"
RESET_BAR = "vreset_bar rsb 0 pwl(0 0 {amplify_start-0.1n} 0 {amplify_start} {vdd})"
ROW_MV = 0.35


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)


@pytest.fixture(scope="module")
def conditions(netlist_path):
    return netlist_path.with_name("ota_conditions.spice")


def estimate_at(corner, netlist, reference, folder):
    return offset.estimate(load(SIZING), netlist, reference, spice.header(spice.corners()[corner]), folder, offset.parameters())


@pytest.fixture(scope="module")
def at_tt(tmp_path_factory, netlist_path):
    return estimate_at("tt", netlist_path, netlist_path, tmp_path_factory.mktemp("tt"))


def split(schematic, path):
    """The schematic with each instance drawn as its fingers, every other one with drain and source
    swapped, as an extraction gives them."""
    lines, count = [], 0
    for line in logical_lines(schematic.read_text()):
        words = line.split()
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words if "=" not in word]
        if not nodes[-1].lower().startswith("sg13_lv_"):
            lines.append(line)
            continue
        fingers = int(number(settings["ng"], line))
        for finger in range(fingers):
            drain, gate, source, bulk = nodes[1:5]
            if finger % 2:
                drain, source = source, drain
            width = number(settings["w"], line) / fingers
            lines.append(f"X{count} {drain} {gate} {source} {bulk} {nodes[-1]} w={width:.6g} l={settings['l']} ng=1")
            count += 1
    path.write_text("\n".join(lines) + "\n")
    return path


# HAND CALCULATION
def test_kit_parameters_are_the_kits():
    kit = offset.parameters()
    assert kit["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert kit["pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}


def test_sink_part_by_hand(at_tt):
    sink = load(SIZING)["sink"]
    assert (sink.kind, sink.w, sink.l) == ("nmos", 15.0, 2.0)
    gm, ids = at_tt.instances["xsink_p"]
    gm_input = at_tt.instances["xinput_p"][0]
    # sg13_lv_nmos, 15 um by 2 um: delvto 3.9 mV and factuo 0.5 % over sqrt(30 um2), dw 4 nm of 15 um, dl 2 nm of 2 um
    one = (gm * 3.9e-3 / math.sqrt(30)) ** 2 + (ids * 5e-3 / math.sqrt(30)) ** 2 + (ids * 4e-9 / 15e-6) ** 2 + (ids * 2e-9 / 2e-6) ** 2
    # sink_p and sink_n differ, so twice the variance
    hand = 1e3 * math.sqrt(2 * one) / gm_input
    assert at_tt.parts["sink"] == pytest.approx(hand, rel=0.01)


def test_sigma_is_the_root_sum_of_the_parts(at_tt):
    assert at_tt.sigma_mv == pytest.approx(math.sqrt(sum(part ** 2 for part in at_tt.parts.values())), rel=1e-9)
    assert set(at_tt.parts) == {"input", "sink", "cmfb_sink", "psource"}


# SAMPLES
def test_estimate_against_40_samples(at_tt, netlist_path, conditions, tmp_path):
    offsets = offset.samples(netlist_path, conditions, tmp_path, offset.SEEDS)
    assert len(offsets) == 40 and len(set(offsets.values())) == 40
    sampled = statistics.stdev(offsets.values())
    assert offset.agrees(at_tt.sigma_mv, sampled), f"estimate {at_tt.sigma_mv:.3f} mV, 40 samples {sampled:.3f} mV"


@pytest.mark.parametrize("estimate_mv, holds", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_agreement_just_inside_and_past(estimate_mv, holds):
    assert offset.agrees(estimate_mv, 1.0) is holds


# FINGERS
def test_fingers_add_up_to_their_instances(at_tt, netlist_path, tmp_path):
    extracted = split(netlist_path, tmp_path / "fingers.spice")
    found = offset.fingers(extracted, netlist_path)
    assert len([finger for finger in found.values() if finger.instance == "xinput_p"]) == 8
    fingered = estimate_at("tt", extracted, netlist_path, tmp_path / "run")
    for instance, (gm, ids) in at_tt.instances.items():
        assert fingered.instances[instance] == pytest.approx((gm, ids), rel=0.01)
    # The area law holds finger by finger, dl averages down by the root of the finger count and dw grows by it.
    for group in offset.GROUPS:
        fingers = load(SIZING)[group].fingers
        assert fingered.terms[group]["delvto"] == pytest.approx(at_tt.terms[group]["delvto"], rel=0.02)
        assert fingered.terms[group]["dl"] == pytest.approx(at_tt.terms[group]["dl"] / math.sqrt(fingers), rel=0.02)
        assert fingered.terms[group]["dw"] == pytest.approx(at_tt.terms[group]["dw"] * math.sqrt(fingers), rel=0.02)


def test_netlist_that_differs_from_the_sized_point_fails(netlist_path, tmp_path):
    sink = load(SIZING)["sink"]
    drawn = f"l='{sink.l:g}u' ng='{sink.fingers}'"
    text = netlist_path.read_text().replace(f"w='{sink.w:g}u' {drawn}", f"w='{sink.w - 3:g}u' {drawn}")
    assert text != netlist_path.read_text()
    changed = tmp_path / "ota.spice"
    changed.write_text(text)
    with pytest.raises(offset.OffsetError, match="xsink"):
        offset.check_sizes(offset.fingers(changed, netlist_path), load(SIZING))


# CASE
def stub(errors, seen):
    def run(text, name):
        value = float(re.search(r"^\.param input_offset=(\S+)m$", text, re.M)[1])
        seen.append(value)
        return errors["plus" if value > 0 else "minus"]
    return run


@pytest.mark.parametrize("plus, minus, sign", [(0.2, 0.3, "-"), (0.3, 0.2, "+")])
def test_case_takes_the_worse_sign_in_either_order(plus, minus, sign):
    seen = []
    found = offset.case(2.0, stub({"plus": {"step_error_mv": plus}, "minus": {"step_error_mv": minus}}, seen))
    assert seen == pytest.approx([6.0, -6.0])
    assert found.worst_mv == 0.3 and found.worse_sign == sign


@pytest.mark.parametrize("figures", [{}, {"time_constant_ns": 5.0}, {"step_error_mv": math.nan}, {"step_error_mv": -0.1}])
def test_missing_or_garbled_step_figure_fails(figures):
    errors = {"plus": {"step_error_mv": 0.2}, "minus": figures}
    with pytest.raises(offset.OffsetError, match="step_error_mv"):
        offset.case(2.0, stub(errors, []))


def test_step_bench_without_its_offset_line_fails():
    text = offset.STEP.read_text().replace(".param input_offset=0", ".param input_offset=1m")
    with pytest.raises(offset.OffsetError, match="input_offset"):
        offset.case(2.0, stub({}, []), text)


def test_reset_held_open_misses_the_row_at_ss_hot(netlist_path, conditions, tmp_path):
    text = offset.conditioned(offset.STEP.read_text(), conditions)
    assert text.count(RESET) == 1 and text.count(RESET_BAR) == 1
    text = text.replace(RESET, "vreset rs 0 pwl(0 0 1 0)").replace(RESET_BAR, "vreset_bar rsb 0 pwl(0 {vdd} 1 {vdd})")
    header = spice.header(spice.corners()["ss_hot"])
    sigma = estimate_at("ss_hot", netlist_path, netlist_path, tmp_path / "operating_point").sigma_mv
    found = offset.case(sigma, lambda deck, name: offset.bench(deck, header, tmp_path / name, netlist_path), text)
    assert found.worst_mv > ROW_MV


# KIT FILE
@pytest.mark.parametrize("case", ["absent.lib", "empty.lib", "garbled.lib", "non_number.lib", "missing_term.lib", "twice.lib", "zero.lib"])
def test_unreadable_kit_mismatch_file_fails(case):
    with pytest.raises(offset.OffsetError):
        offset.parameters(CASES / case)


# COMMAND
def test_unreadable_sizing_fails_and_writes_nothing(tmp_path, outside_signoff):
    assert main(["offset", str(ROOT / "tests" / "cases" / "sizing_garbled.toml"), "--output", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def test_missing_kit_file_fails_and_writes_nothing(tmp_path, monkeypatch, outside_signoff):
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert main(["offset", str(SIZING), "--output", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def test_signoff_run_prints_the_sigma(tmp_path, monkeypatch, capsys, netlist_path, hdl_python):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["tt"]))
    for name, value in zip(SIGNOFF, ("tt", netlist_path, header, tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    assert main(["offset", str(SIZING)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert len(figures) == 1 and figures[0].startswith("offset_sigma_mv = ")
    assert float(figures[0].split("=")[1]) > 0


def test_signoff_run_without_netlist_can_not_run(tmp_path, monkeypatch, hdl_python):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["tt"]))
    for name, value in zip(SIGNOFF, ("tt", tmp_path / "absent.spice", header, tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    assert main(["offset", str(SIZING), "--case"]) == 2
