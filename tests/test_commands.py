import os
import signal
import subprocess
import sys
import tomllib
from importlib import metadata

import pytest

from bakgain import gmid, requirements, spice
from bakgain.benches import offset, stage
from bakgain.sizing import predict
from bakgain.__main__ import main, quantity, version
from conftest import ROOT, SIZING

SPEC = ROOT / "specs" / "adc10.toml"
CASES = ROOT / "tests" / "cases"
LOOKUP = ["lookup", "sg13_lv_nmos", "--gm-id", "12", "--length", "0.5u", "--vds", "0.6"]
NETLISTS = ("ota.spice", "ota_conditions.spice", "mdac.spice", "mdac_conditions.spice")


def environment():
    """The caller's environment with our tree first on the path and no signoff run told."""
    kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return dict(kept, PYTHONPATH=str(ROOT))


def bakgain(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "bakgain", *map(str, arguments)], cwd=cwd, env=environment(),
                          capture_output=True, text=True, timeout=300)


def from_both(arguments, outside):
    """The command run from the project root and from an empty folder outside it."""
    inside = bakgain(*arguments, cwd=ROOT)
    away = bakgain(*arguments, cwd=outside)
    return inside, away


@pytest.fixture
def outside(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    assert not folder.resolve().is_relative_to(ROOT)
    return folder


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in offset.SIGNOFF:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)


@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("predict") / "elsewhere"
    folder.mkdir()
    return folder, from_both(["predict", SIZING], folder)


# FROM ANOTHER FOLDER
@pytest.mark.parametrize("arguments", [
    ["requirements", SPEC],
    LOOKUP,
    ["area", SIZING],
    ["offset", SIZING],
    ["--version"],
    ["--help"],
    ["lookup", "--help"],
], ids=["requirements", "lookup", "area", "offset", "version", "help", "lookup_help"])
def test_command_from_another_folder(arguments, outside, outside_signoff):
    inside, away = from_both(arguments, outside)
    assert inside.returncode == 0, inside.stderr
    assert (away.returncode, away.stdout, away.stderr) == (0, inside.stdout, inside.stderr)
    assert list(outside.iterdir()) == []


def test_predict_from_another_folder(predicted):
    folder, (inside, away) = predicted
    assert inside.returncode == 0, inside.stderr
    assert (away.returncode, away.stdout, away.stderr) == (0, inside.stdout, inside.stderr)
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("command, source", [("guess", SPEC), ("netlist", SIZING)])
def test_output_elsewhere_from_another_folder(command, source, outside, tmp_path):
    written = tmp_path / "written"
    output = written / "first_guess.toml" if command == "guess" else written
    inside, away = from_both([command, source, "--output", output], outside)
    assert inside.returncode == 0, inside.stderr
    assert (away.returncode, away.stdout) == (0, inside.stdout)
    assert list(outside.iterdir()) == []
    assert sorted(path.name for path in written.iterdir()) == (["first_guess.toml"] if command == "guess" else sorted(NETLISTS))


def test_defaults_lie_in_the_project(outside, outside_signoff):
    result = bakgain("requirements", SPEC, cwd=outside)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"wrote {ROOT / 'build' / 'requirements' / 'adc10.toml'}"
    assert list(outside.iterdir()) == []


def test_run_folders_of_two_points_differ():
    points = [SIZING, ROOT / "build" / "sizer" / "adc10" / "first_guess.toml", ROOT / "build" / "sizer" / "adc8" / "first_guess.toml"]
    for run_folder in (offset.run_folder, stage.run_folder, predict.run_folder):
        folders = [run_folder(point) for point in points]
        assert len(set(folders)) == len(points)
        assert all(folder.is_relative_to(ROOT / "build") for folder in folders)


def test_agreement_runs_where_its_output_says(outside, tmp_path):
    written = tmp_path / "agreement"
    result = bakgain("predict", SIZING, "--agreement", "--output", written, cwd=outside)
    assert result.returncode == 0, result.stderr
    assert "agreement at tt" in result.stdout
    assert sorted(path.name for path in written.iterdir()) == ["netlist", "tt"]
    assert list(outside.iterdir()) == []


def test_offset_and_predict_say_where_their_gm_and_id_come_from(predicted, outside, outside_signoff):
    _, (inside, _) = predicted
    assert "read from the tables" in inside.stdout
    result = bakgain("offset", SIZING, cwd=outside)
    assert result.returncode == 0, result.stderr
    assert "from ngspice's operating point" in result.stdout


# NETLIST
def test_netlist_is_what_make_writes(tmp_path, netlist_path, mdac_netlist_path, capsys):
    assert main(["netlist", str(SIZING), "--output", str(tmp_path)]) == 0
    for name in NETLISTS:
        assert (tmp_path / name).read_bytes() == (netlist_path.parent / name).read_bytes(), name
    assert capsys.readouterr().out.splitlines() == [f"wrote {tmp_path / name}" for name in NETLISTS]


def test_netlist_of_a_garbled_point_fails_and_writes_nothing(tmp_path, capsys):
    assert main(["netlist", str(CASES / "sizing_garbled.toml"), "--output", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("bakgain: ") and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_netlist_generator_failure_fails_and_writes_nothing(tmp_path, capsys, monkeypatch):
    # The tests' own Python has no hdl21, so the generator stops on its import.
    monkeypatch.setattr(offset, "GENERATOR", sys.executable)
    assert main(["netlist", str(SIZING), "--output", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("bakgain: the netlist generator failed") and error.count("\n") == 1
    assert "hdl21" in error
    assert not (tmp_path / "out").exists()


def test_netlist_generator_missing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(offset, "GENERATOR", tmp_path / "absent" / "python")
    assert main(["netlist", str(SIZING), "--output", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("bakgain: the netlist generator did not start") and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


# ONE KIND OF FILE IN THE OTHER'S PLACE
@pytest.fixture(scope="module")
def minimums(tmp_path_factory):
    return requirements.write(requirements.solve(requirements.load(SPEC)), tmp_path_factory.mktemp("minimums") / "adc10.toml")


@pytest.mark.parametrize("arguments, given, wanted", [
    (["requirements", SIZING], "a sized point", "a converter specification"),
    (["guess", SIZING], "a sized point", "a converter specification"),
    (["area", SPEC], "a converter specification", "a sized point"),
    (["offset", SPEC], "a converter specification", "a sized point"),
    (["offset", SPEC, "--stage"], "a converter specification", "a sized point"),
    (["predict", SPEC], "a converter specification", "a sized point"),
    (["netlist", SPEC, "--output", "OUT"], "a converter specification", "a sized point"),
], ids=["requirements", "guess", "area", "offset", "stage_offset", "predict", "netlist"])
def test_wrong_kind_of_file_fails(arguments, given, wanted, tmp_path, capsys, outside_signoff):
    arguments = [str(tmp_path / "out") if word == "OUT" else str(word) for word in arguments]
    if arguments[0] in ("requirements", "guess", "offset"):
        arguments += ["--output", str(tmp_path / "out")]
    assert main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.err == f"bakgain: {arguments[1]} is {given}, not {wanted}\n"
    assert captured.out == ""
    assert not (tmp_path / "out").exists()


def test_minimums_are_no_specification(minimums):
    with pytest.raises(requirements.RequirementError, match="is the minimums that bakgain requirements writes, not a converter specification"):
        requirements.load(minimums)


def test_minimums_are_no_sized_point(minimums):
    from bakgain.sizing import SizingError, load

    with pytest.raises(SizingError, match="is the minimums that bakgain requirements writes, not a sized point"):
        load(minimums)


@pytest.mark.parametrize("text, expected", [
    ('kit = "ihp-sg13g2"\n', "a converter specification"),
    ("[converter]\nresolution = 10\n", "a converter specification"),
    ("[ota]\nvcmi = 0.3\n", "a sized point"),
    ("[mdac.units]\nc1 = 1\n", "a sized point"),
    ("[gain]\ndc_gain_db = 60.0\n", None),
    ("", None),
])
def test_kind_of_file(text, expected):
    assert requirements.kind(tomllib.loads(text)) == expected


# LIMITS FILE
@pytest.mark.parametrize("text, message", [
    (None, "no such limits file"),
    ("[[corner]\n", "not a TOML file"),
    ("", "names no corner"),
    ('corner = "tt"\n', "array of tables"),
    ('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n', "corner 1 has no process"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "not numbers"),
], ids=["absent", "garbled", "empty", "not_tables", "no_process", "no_number"])
def test_unreadable_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "mdac.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.corners(path)


@pytest.mark.parametrize("arguments", [
    LOOKUP,
    ["saturation", "--output", "OUT"],
    ["offset", SIZING, "--output", "OUT"],
    ["predict", SIZING],
], ids=["lookup", "saturation", "offset", "predict"])
def test_command_without_limits_file_fails(arguments, tmp_path, capsys, monkeypatch, outside_signoff):
    monkeypatch.setattr(spice, "LIMITS", tmp_path / "absent.toml")
    arguments = [str(tmp_path / "out") if word == "OUT" else str(word) for word in arguments]
    assert main(arguments) == 2
    error = capsys.readouterr().err
    assert error == f"bakgain: {tmp_path / 'absent.toml'}: no such limits file, so no locked corner\n"


# LOOKUP
@pytest.mark.parametrize("unit, text, value", [
    ("m", "0.5u", 0.5e-6), ("m", "500n", 0.5e-6), ("m", "0.5e-6", 0.5e-6), ("m", "0.5um", 0.5e-6), ("m", "0.5U", 0.5e-6),
    ("v", "600m", 0.6), ("v", "600mV", 0.6), ("v", "0.6", 0.6), ("v", "0.6v", 0.6), ("v", "1meg", 1e6), ("", "12", 12.0),
])
def test_spice_suffix(unit, text, value):
    assert quantity(unit)(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.5x", "u", "", "0.5 u", "1e", "nan", "inf", "0.5uu", "0.6vv"])
def test_bad_suffix_is_refused(text, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["lookup", "sg13_lv_nmos", "--gm-id", "12", "--length", "0.5u", "--vds", text])
    assert stopped.value.code == 2
    assert f"argument --vds: {text!r} is not a number with an optional SPICE suffix" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [("0", "is not above zero"), ("-0.5u", "is not above zero"), ("1e999", "is not finite")])
def test_value_out_of_range_is_refused(text, message, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["lookup", "sg13_lv_nmos", "--gm-id", "12", f"--length={text}", "--vds", "0.6"])
    assert stopped.value.code == 2
    assert f"argument --length: {text!r} {message}" in capsys.readouterr().err


def test_lookup_reads_suffixes_as_plain_numbers(capsys):
    printed = []
    for length, vds in (("0.5e-6", "0.6"), ("0.5u", "600m"), ("500n", "600mV")):
        assert main(["lookup", "sg13_lv_nmos", "--gm-id", "12", "--length", length, "--vds", vds]) == 0
        printed.append(capsys.readouterr().out)
    assert printed[0].startswith("l = 5e-07 m\nvds = 0.6 V\n")
    assert printed[1] == printed[0] and printed[2] == printed[0]


def test_lookup_of_an_unlocked_corner_fails(capsys):
    assert main([*LOOKUP, "--corner", "nocorner"]) == 2
    assert capsys.readouterr().err == f"bakgain: nocorner is not a locked corner: {', '.join(spice.corners())}\n"


def test_lookup_help_names_devices_and_corners(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["lookup", "--help"])
    assert stopped.value.code == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"devices: {', '.join(gmid.DEVICES)}" in lines
    assert f"locked corners: {', '.join(spice.corners())}" in lines


# VERSION
def test_version_is_the_project_version(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["--version"])
    assert stopped.value.code == 0
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert capsys.readouterr().out == f"bakgain {project['version']}\n"


def test_version_without_pyproject_is_the_installed_one(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert version() == metadata.version("bakgain")


def test_no_version_fails(tmp_path, monkeypatch, capsys):
    def absent(name):
        raise metadata.PackageNotFoundError(name)

    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(metadata, "version", absent)
    with pytest.raises(SystemExit) as stopped:
        main(["--version"])
    assert stopped.value.code == 2
    assert capsys.readouterr().err.startswith("bakgain: no version")


# CLOSED PIPE
@pytest.mark.parametrize("arguments", [
    LOOKUP,
    ["--help"],
    ["--version"],
    ["lookup", "--help"],
    ["area", SIZING],
    ["requirements", SPEC, "--output", "OUT"],
], ids=["lookup", "help", "version", "lookup_help", "area", "requirements"])
def test_closed_pipe_ends_quietly(arguments, tmp_path):
    arguments = [str(tmp_path / "adc10.toml") if word == "OUT" else str(word) for word in arguments]
    process = subprocess.Popen([sys.executable, "-m", "bakgain", *arguments], cwd=tmp_path, env=environment(),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    process.stdout.close()
    error = process.stderr.read()
    process.stderr.close()
    assert process.wait(timeout=60) == -signal.SIGPIPE
    assert error == ""
