import re
import subprocess

import pytest

from bakgain import sizing
from conftest import ROOT, SIZING


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def change(text, group, key, value):
    """The sized point with one value of one group replaced."""
    pattern = rf"(\[ota\.{group}\][^\[]*?\n{key} = )[^\n]+"
    changed, count = re.subn(pattern, lambda match: match[1] + value, text)
    assert count == 1, f"no {group}.{key} in the sized point"
    return changed


def without(text, group, key):
    changed, count = re.subn(rf"(\[ota\.{group}\][^\[]*?)\n{key} = [^\n]+", lambda match: match[1], text)
    assert count == 1
    return changed


# READER
def test_sized_point_reads():
    point = sizing.load(SIZING)
    assert set(point.devices) == set(sizing.OTA_GROUPS)
    assert point["input"].kind == "pmos"
    assert point["miller"].kind == "cmim"


def test_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_file():
    with pytest.raises(sizing.SizingError, match="not a TOML file"):
        sizing.load(ROOT / "tests" / "cases" / "sizing_garbled.toml")


def test_missing_top_key():
    with pytest.raises(sizing.SizingError, match="missing key 'ibias_ua'"):
        sizing.load(ROOT / "tests" / "cases" / "sizing_missing_ibias.toml")


def test_missing_device_key(tmp_path):
    path = write(tmp_path, without(SIZING.read_text(), "driver", "l"))
    with pytest.raises(sizing.SizingError, match=r"ota\.driver is missing key 'l'"):
        sizing.load(path)


def test_missing_group(tmp_path):
    text = re.sub(r"\[ota\.nulling\][^\[]*", "", SIZING.read_text())
    with pytest.raises(sizing.SizingError, match=r"missing table \[ota\.nulling\]"):
        sizing.load(write(tmp_path, text))


def test_wrong_kind(tmp_path):
    path = write(tmp_path, change(SIZING.read_text(), "tail", "kind", '"nmos"'))
    with pytest.raises(sizing.SizingError, match="kind must be 'pmos'"):
        sizing.load(path)


def test_unknown_key(tmp_path):
    text = SIZING.read_text().replace("[ota.tail]\n", "[ota.tail]\nwidth = 3.0\n")
    with pytest.raises(sizing.SizingError, match="unknown keys: width"):
        sizing.load(write(tmp_path, text))


# LIMITS
# Each device limit, with a value on its edge and one just past it.
DEVICE_LIMITS = [
    ("driver", "l", "0.13", 0.13, None),
    ("driver", "l", "0.129", None, "below the kit's"),
    ("load", "w", "1000", 1000.0, None),
    ("load", "w", "1000.5", None, "not a size in um"),
    ("tail", "fingers", "1", 1, None),
    ("tail", "fingers", "0", None, "whole number"),
    ("tail", "fingers", "2.5", None, "whole number"),
    ("tail", "fingers", "true", None, "whole number"),
    ("input", "w", "24e-6", None, "below the kit's"),
]


@pytest.mark.parametrize("group, key, value, read, refusal", DEVICE_LIMITS)
def test_device_limit(tmp_path, group, key, value, read, refusal):
    path = write(tmp_path, change(SIZING.read_text(), group, key, value))
    if refusal is None:
        assert getattr(sizing.load(path)[group], key) == read
    else:
        with pytest.raises(sizing.SizingError, match=refusal):
            sizing.load(path)


@pytest.mark.parametrize("value, passes", [("0.0", True), ("-0.01", False), ("1.2", True), ("1.21", False), ('"0.3"', False)])
def test_vcmi_range(tmp_path, value, passes):
    path = write(tmp_path, SIZING.read_text().replace("vcmi = 0.3", f"vcmi = {value}"))
    if passes:
        assert sizing.load(path).vcmi == float(value)
    else:
        with pytest.raises(sizing.SizingError):
            sizing.load(path)


# GENERATOR WRITES NOTHING ON BAD INPUT
@pytest.mark.parametrize("case", ["absent.toml", "sizing_garbled.toml", "sizing_missing_ibias.toml"])
def test_generator_refuses(tmp_path, hdl_python, case):
    output = tmp_path / "cells" / "ota.spice"
    source = ROOT / "tests" / "cases" / case
    result = subprocess.run([str(hdl_python), "-m", "bakgain.circuits.ota", str(source), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("error: ")
    assert not (tmp_path / "cells").exists()
