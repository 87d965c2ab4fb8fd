import re

import pytest

from bakgain import spice
from bakgain.__main__ import main
from bakgain.benches import saturation
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "saturation"
BENCH = ROOT / "benches" / "loop.sp"
ONE = {"xpcascode_p": "pmos"}
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")


# LIMIT
def test_just_below_the_limit_fails():
    point = saturation.read(CASES / "limit_below.txt", ONE)["xpcascode_p"]
    assert point.margin == pytest.approx(-0.1e-3, abs=1e-9)
    assert not saturation.holds(point)


def test_just_above_the_limit_holds():
    point = saturation.read(CASES / "limit_above.txt", ONE)["xpcascode_p"]
    assert point.margin == pytest.approx(0.1e-3, abs=1e-9)
    assert saturation.holds(point)


# WORST
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_least_margin_in_either_order(reverse):
    points = [saturation.Point("pcascode_p", "pmos", 0.180, 0.200), saturation.Point("cmfb_tail", "nmos", 0.150, 0.160)]
    if reverse:
        points.reverse()
    assert saturation.worst(points).name == "pcascode_p"


# OPERATING-POINT FILE
@pytest.mark.parametrize("case", ["absent.txt", "empty.txt", "garbled.txt", "non_number.txt", "not_a_magnitude.txt", "duplicate.txt"])
def test_unreadable_operating_point_fails(case):
    with pytest.raises(saturation.SaturationError):
        saturation.read(CASES / case, ONE)


def test_missing_device_fails():
    with pytest.raises(saturation.SaturationError, match="xpsource_p"):
        saturation.read(CASES / "limit_above.txt", ONE | {"xpsource_p": "pmos"})


# NETLISTS
def test_gate_tied_to_source_is_left_out():
    meant = saturation.saturated(saturation.transistors(CASES / "schematic.spice"))
    assert list(meant) == ["xinput_p", "xbias_diode", "xsink_p"]


def test_fingers_map_to_their_instances():
    schematic = saturation.transistors(CASES / "schematic.spice")
    owner = saturation.owners(saturation.transistors(CASES / "extracted.spice"), schematic)
    # x4 is the diode drawn with drain and source swapped, so its gate sits on the written source.
    assert owner == {"x0": "xinput_p", "x1": "xinput_p", "x2": None, "x3": None, "x4": "xbias_diode", "x5": "xsink_p"}


def test_fingers_give_the_smallest_margin():
    schematic = saturation.transistors(CASES / "schematic.spice")
    owner = saturation.owners(saturation.transistors(CASES / "extracted.spice"), schematic)
    fingers = {"x0": "pmos", "x1": "pmos", "x4": "pmos", "x5": "nmos"}
    points = saturation.read(CASES / "extracted_points.txt", fingers)
    margins = {point.name: point.margin for point in saturation.by_instance(points, owner, saturation.saturated(schematic))}
    assert margins == pytest.approx({"input_p": 0.020, "bias_diode": 0.300, "sink_p": 0.190})


def test_dummies_on_the_same_nets_are_left_out():
    schematic = saturation.transistors(CASES / "schematic_twin_dummies.spice")
    owner = saturation.owners(saturation.transistors(CASES / "extracted_twin_dummies.spice"), schematic)
    assert owner["x2"] is None and owner["x3"] is None


def test_input_dummies_of_the_op_amp_are_left_out(netlist_path):
    meant = saturation.saturated(saturation.transistors(netlist_path))
    assert "xinput_p" in meant and "xinput_n" in meant
    assert "xinput_dummy_left" not in meant and "xinput_dummy_right" not in meant


def test_stray_finger_fails():
    schematic = saturation.transistors(CASES / "schematic.spice")
    with pytest.raises(saturation.SaturationError, match="x1 .*matches no instance"):
        saturation.owners(saturation.transistors(CASES / "extracted_stray.spice"), schematic)


# SIMULATION
def test_margin_by_node_voltages(tmp_path, netlist_path):
    corner = spice.corners()["tt"]
    points = saturation.check(spice.header(corner), tmp_path / "check", netlist_path)
    cascode = next(point for point in points if point.name == "pcascode_p")

    bench = BENCH.read_text()
    probe = "\n".join([
        "op",
        "let top = v(xota.top_p)",
        "let first = v(xota.first_p)",
        "let vdss = @n.xota.xpcascode_p.nsg13_lv_pmos[vdss]",
        "print top first vdss",
        ".endc",
    ])
    bench = re.sub(r"(?ms)^op$.*^\.endc$", lambda _: probe, bench)
    figures = spice.run(bench, corner, tmp_path / "nodes", [netlist_path])
    assert cascode.vds == pytest.approx(figures["top"] - figures["first"], abs=1e-6)
    assert cascode.vdsat == pytest.approx(figures["vdss"], abs=1e-6)
    assert cascode.margin == pytest.approx(figures["top"] - figures["first"] - figures["vdss"], abs=1e-6)


def test_signoff_run_prints_one_figure(tmp_path, monkeypatch, capsys, netlist_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["tt"]))
    told = dict(zip(SIGNOFF, ("tt", netlist_path, header, tmp_path)))
    for name, value in told.items():
        monkeypatch.setenv(name, str(value))
    assert main(["saturation"]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert len(figures) == 1 and figures[0].startswith("saturation_margin_mv = ")
    float(figures[0].split("=")[1])


def test_signoff_run_without_netlist_can_not_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["tt"]))
    told = dict(zip(SIGNOFF, ("tt", tmp_path / "absent.spice", header, tmp_path)))
    for name, value in told.items():
        monkeypatch.setenv(name, str(value))
    assert main(["saturation"]) == 2
