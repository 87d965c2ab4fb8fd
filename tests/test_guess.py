import copy
import dataclasses
import re
import shutil
import subprocess

import pytest

from bakgain import gmid, requirements, sizing, spice
from bakgain.__main__ import main
from bakgain.sizing import guess, predict
from bakgain.sizing.guess import GuessError
from conftest import ROOT

SPECS = ROOT / "specs"
NAMES = ("adc8", "adc10", "adc12")
CORNERS = (guess.DESIGN_CORNER, guess.SWITCH_CORNER)


@pytest.fixture(scope="module")
def guesses():
    return {name: guess.first_guess(requirements.load(SPECS / f"{name}.toml")) for name in NAMES}


def spec_with(tmp_path, key, value):
    text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", (SPECS / "adc10.toml").read_text())
    assert count == 1, key
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def tables_copy(tmp_path):
    folder = tmp_path / "gmid"
    folder.mkdir()
    for device in gmid.DEVICES:
        for corner in spice.corners():
            shutil.copy(gmid.path(device, corner), folder)
    return folder


# ORDER
@pytest.mark.parametrize("figure", ["unit", "gain_target_db", "gbw_target", "gain_db", "gbw", "supply"])
def test_guesses_do_not_fall_as_resolution_rises(guesses, figure):
    values = [getattr(guesses[name], figure) for name in NAMES]
    assert values == sorted(values), f"{figure}: {dict(zip(NAMES, values))}"


def test_time_constant_does_not_rise_as_resolution_rises(guesses):
    values = [guesses[name].tau for name in NAMES]
    assert values == sorted(values, reverse=True), dict(zip(NAMES, values))


def test_each_guess_is_within_the_solvers_time_constant(guesses):
    for name, result in guesses.items():
        assert result.tau <= result.minimums.time_constant, name


def test_a_faster_specification_raises_the_first_stage(guesses, tmp_path):
    # Settling to half the error asks a time constant below the 10-bit guess's own at its first draw.
    faster = guess.first_guess(requirements.load(spec_with(tmp_path, "settling_error", '"0.25 mV"')))
    ten = guesses["adc10"]
    assert faster.minimums.time_constant < ten.tau
    assert ten.scale == 1
    assert faster.scale > 1
    assert faster.tau <= faster.minimums.time_constant
    assert faster.currents["tail"] > ten.currents["tail"]


@pytest.mark.parametrize("name", [
    "adc8", "adc10",
    pytest.param("adc12", marks=pytest.mark.xfail(strict=True, reason="the longest lengths the guess tries give 77.5 dB "
                                                  "at ss_hot against a target of 80.0 dB")),
])
def test_each_guess_reaches_its_gain_target(guesses, name):
    assert guesses[name].gain_db >= guesses[name].gain_target_db


# ONE MODEL
def test_guess_and_predict_print_the_same_figures(tmp_path, capsys, guesses):
    output = tmp_path / "first_guess.toml"
    assert main(["guess", str(SPECS / "adc10.toml"), "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    assert main(["predict", str(output)]) == 0
    table = capsys.readouterr().out.split("\n\nlocked rows")[0]
    assert table in printed
    assert predict.predict(output) == guesses["adc10"].predicted
    assert guesses["adc10"].gain_db == guesses["adc10"].predicted[guess.DESIGN_CORNER].dc_gain_db


# WORST OF TWO
def test_compensation_takes_the_larger_of_noise_and_pole_splitting(guesses):
    # At 10 bits the first stage's node binds, at 12 bits the noise row.
    ten, twelve = guesses["adc10"], guesses["adc12"]
    assert guess.SPLIT * ten.first_node > ten.cc_noise
    assert ten.cc == pytest.approx(guess.SPLIT * ten.first_node, rel=1e-5)
    assert twelve.cc_noise > guess.SPLIT * twelve.first_node
    assert twelve.cc == pytest.approx(twelve.cc_noise, rel=1e-5)


def test_unit_takes_the_larger_of_the_minimums_and_the_feedback_floor(guesses):
    # At 8 bits the input pair and the wiring would pull beta below the specification's, at 10 bits matching binds.
    eight, ten = guesses["adc8"], guesses["adc10"]
    assert eight.unit_binds == "feedback factor"
    assert eight.unit > eight.minimums.unit
    assert eight.beta == pytest.approx(eight.spec.feedback_factor, rel=1e-6)
    assert ten.unit_binds == "matching"
    assert ten.unit == ten.minimums.unit
    assert ten.beta > ten.spec.feedback_factor


# THE WRITTEN POINT
def test_written_point_loads_and_the_mdac_generator_takes_it(tmp_path, hdl_python):
    output = tmp_path / "sizer" / "first_guess.toml"
    assert main(["guess", str(SPECS / "adc10.toml"), "--output", str(output)]) == 0
    assert output.read_text().startswith(f"# Written by bakgain guess from {SPECS / 'adc10.toml'}")
    point = sizing.load(output)
    assert set(point.devices) == set(sizing.OTA_GROUPS)
    assert set(point.mdac.switches) == set(sizing.MDAC_SWITCHES)
    for device in [*point.devices.values(), *(side for switch in point.mdac.switches.values() for side in (switch.nmos, switch.pmos))]:
        if device.kind in ("nmos", "pmos"):
            assert device.finger_w <= guess.FINGER_MOST + 1e-9, device
    assert point["input"].fingers % 2 == 0

    netlist = tmp_path / "cells" / "mdac.spice"
    result = subprocess.run([str(hdl_python), "-m", "bakgain.circuits.mdac", str(output), str(netlist)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert netlist.read_text().startswith(f"* Generated by bakgain.circuits.mdac from {output}")
    assert netlist.with_name("mdac_conditions.spice").is_file()


def test_written_point_holds_the_guess(tmp_path, guesses):
    output = guess.write(guesses["adc10"], tmp_path / "first_guess.toml")
    point = sizing.load(output)
    unit = point.mdac.unit
    assert point.mdac.units == {name: sizing.SUB_UNITS for name in sizing.MDAC_CAPACITORS}
    assert sizing.SUB_UNITS * requirements.cmim_capacitance(unit.w * unit.l) >= guesses["adc10"].unit
    assert sizing.SUB_UNITS * unit.w * unit.l >= guesses["adc10"].minimums.matching_area
    assert requirements.cmim_capacitance(point["miller"].w * point["miller"].l) >= guesses["adc10"].cc
    assert not output.with_name(output.name + ".partial").exists()


# ERRORS
def test_point_the_reader_refuses_writes_nothing(tmp_path, guesses):
    broken = dataclasses.replace(guesses["adc10"], point=copy.deepcopy(guesses["adc10"].point))
    broken.point["ota"]["tail"]["w"] = 2000.0
    with pytest.raises(GuessError, match="not a size in um"):
        guess.write(broken, tmp_path / "out" / "first_guess.toml")
    assert not (tmp_path / "out").exists()


def refused(tmp_path, spec, tables=None, match=""):
    output = tmp_path / "out" / "first_guess.toml"
    with pytest.raises(GuessError, match=match):
        guess.first_guess(requirements.load(spec), tables or gmid.FOLDER)
    arguments = ["guess", str(spec), "--output", str(output), "--tables", str(tables or gmid.FOLDER)]
    assert main(arguments) == 2
    assert not (tmp_path / "out").exists()


def test_unreadable_specification_writes_nothing(tmp_path, capsys):
    output = tmp_path / "out" / "first_guess.toml"
    assert main(["guess", str(ROOT / "tests" / "cases" / "spec_garbled.toml"), "--output", str(output)]) == 2
    assert "not a TOML file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_specification_writes_nothing(tmp_path, capsys):
    output = tmp_path / "out" / "first_guess.toml"
    assert main(["guess", str(tmp_path / "none.toml"), "--output", str(output)]) == 2
    assert "no such specification" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_nokit_writes_nothing(tmp_path, capsys):
    output = tmp_path / "out" / "first_guess.toml"
    assert main(["guess", str(spec_with(tmp_path, "kit", '"nokit"')), "--output", str(output)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    with pytest.raises(GuessError, match="nokit"):
        guess.Tables.load(gmid.FOLDER, kit="nokit")


def test_missing_table_writes_nothing(tmp_path):
    folder = tables_copy(tmp_path)
    gmid.path("sg13_lv_pmos", guess.SWITCH_CORNER, folder).unlink()
    refused(tmp_path, SPECS / "adc10.toml", folder, "missing")


def test_garbled_table_writes_nothing(tmp_path):
    folder = tables_copy(tmp_path)
    table = gmid.path("sg13_lv_nmos", guess.DESIGN_CORNER, folder)
    lines = table.read_text().splitlines()
    lines[20] = lines[20].replace(" ", " x", 1)
    table.write_text("\n".join(lines) + "\n")
    refused(tmp_path, SPECS / "adc10.toml", folder, "not a number")


def test_off_table_point_writes_nothing(tmp_path):
    # The input pair at 30 /V lies above the PMOS table's gm/ID peak at ss_hot, though below the solver's q/kT ceiling.
    refused(tmp_path, spec_with(tmp_path, "input_gm_id", '"30 /V"'), match="above the table")
