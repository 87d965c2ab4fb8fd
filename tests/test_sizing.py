import re
import subprocess
import tomllib

import pytest

from bakgain import sizing
from conftest import ROOT, SIZING


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def change(text, group, key, value, part="ota"):
    """The sized point with one value of one group replaced."""
    pattern = rf"(\[{part}\.{group}\][^\[]*?\n{key} = )[^\n]+"
    changed, count = re.subn(pattern, lambda match: match[1] + value, text)
    assert count == 1, f"no {part}.{group}.{key} in the sized point"
    return changed


def without(text, group, key, part="ota"):
    changed, count = re.subn(rf"(\[{part}\.{group}\][^\[]*?)\n{key} = [^\n]+", lambda match: match[1], text)
    assert count == 1
    return changed


def without_table(text, table):
    changed, count = re.subn(rf"\[{re.escape(table)}\][^\[]*", "", text)
    assert count == 1, f"no [{table}] in the sized point"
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


# RESIDUE STAGE
def test_residue_stage_reads():
    stage = sizing.load(SIZING).mdac
    table = tomllib.loads(SIZING.read_text())["mdac"]
    assert set(stage.switches) == set(sizing.MDAC_SWITCHES)
    for group in sizing.MDAC_SWITCHES:
        for kind in ("nmos", "pmos"):
            device, entry = getattr(stage[group], kind), table[f"{group}_{kind}"]
            assert (device.kind, device.w, device.l, device.fingers) == (kind, entry["w"], entry["l"], entry["fingers"])
    assert (stage.unit.kind, stage.unit.w, stage.unit.l) == ("cmim", table["unit"]["w"], table["unit"]["l"])
    assert (stage.load.kind, stage.load.w, stage.load.l) == ("cmim", table["load"]["w"], table["load"]["l"])
    assert stage.units == table["units"]


def test_residue_stage_missing(tmp_path):
    text = re.sub(r"\[mdac\.\w+\][^\[]*", "", SIZING.read_text())
    assert "[mdac" not in text
    with pytest.raises(sizing.SizingError, match=r"missing table \[mdac\]"):
        sizing.load(write(tmp_path, text))


@pytest.mark.parametrize("table, refusal", [
    ("mdac.dac_pmos", r"missing table \[mdac\.dac_pmos\]"),
    ("mdac.input_nmos", r"missing table \[mdac\.input_nmos\]"),
    ("mdac.units", r"missing table \[mdac\.units\]"),
    ("mdac.unit", r"mdac\.unit must be a table"),
    ("mdac.load", r"missing table \[mdac\.load\]"),
])
def test_residue_stage_missing_group(tmp_path, table, refusal):
    with pytest.raises(sizing.SizingError, match=refusal):
        sizing.load(write(tmp_path, without_table(SIZING.read_text(), table)))


@pytest.mark.parametrize("group, key", [("feedback_nmos", "l"), ("resample_pmos", "fingers"), ("unit", "w"),
                                        ("load", "l")])
def test_residue_stage_missing_key(tmp_path, group, key):
    path = write(tmp_path, without(SIZING.read_text(), group, key, part="mdac"))
    with pytest.raises(sizing.SizingError, match=rf"mdac\.{group} is missing key '{key}'"):
        sizing.load(path)


@pytest.mark.parametrize("group, kind, wanted", [("dac_pmos", "nmos", "pmos"), ("input_nmos", "pmos", "nmos"),
                                                 ("unit", "rppd", "cmim"), ("load", "rhigh", "cmim")])
def test_residue_stage_wrong_kind(tmp_path, group, kind, wanted):
    path = write(tmp_path, change(SIZING.read_text(), group, "kind", f'"{kind}"', part="mdac"))
    with pytest.raises(sizing.SizingError, match=rf"mdac\.{group}\.kind must be '{wanted}'"):
        sizing.load(path)


@pytest.mark.parametrize("before, after, refusal", [
    ("[mdac.short_pmos]\n", "[mdac.bootstrap_nmos]\nkind = \"nmos\"\nw = 1.0\nl = 0.13\nfingers = 1\n\n[mdac.short_pmos]\n",
     r"\[mdac\] has unknown entries: bootstrap_nmos"),
    ("c4 = 4\n", "c4 = 4\nc5 = 4\n", r"\[mdac\.units\] has unknown entries: c5"),
    ("[mdac.short_nmos]\n", "[mdac.short_nmos]\nwidth = 3.0\n", r"mdac\.short_nmos has unknown keys: width"),
])
def test_residue_stage_unknown_entry(tmp_path, before, after, refusal):
    text = SIZING.read_text()
    assert text.count(before) == 1
    with pytest.raises(sizing.SizingError, match=refusal):
        sizing.load(write(tmp_path, text.replace(before, after)))


@pytest.mark.parametrize("value", ["0", "-1", "1.5", "1.0", "true", '"1"'])
def test_residue_stage_units_not_whole(tmp_path, value):
    path = write(tmp_path, change(SIZING.read_text(), "units", "c2", value, part="mdac"))
    with pytest.raises(sizing.SizingError, match=r"mdac\.units\.c2 must be a whole number of at least 1"):
        sizing.load(path)


def test_residue_stage_units_missing(tmp_path):
    path = write(tmp_path, without(SIZING.read_text(), "units", "c4", part="mdac"))
    with pytest.raises(sizing.SizingError, match=r"mdac\.units\.c4 must be a whole number"):
        sizing.load(path)


@pytest.mark.parametrize("name", sizing.MDAC_CAPACITORS)
@pytest.mark.parametrize("count", ["3", "5", "16"])
def test_residue_stage_unequal_units(tmp_path, name, count):
    # 16 is a count the array holds, but not beside three capacitors of 4.
    path = write(tmp_path, change(SIZING.read_text(), "units", name, count, part="mdac"))
    with pytest.raises(sizing.SizingError, match=rf"equal counts of sub-units, for a gain of two.*{name} = {count}"):
        sizing.load(path)


def equal_units(count):
    text = SIZING.read_text()
    for name in sizing.MDAC_CAPACITORS:
        text = change(text, "units", name, str(count), part="mdac")
    return text


@pytest.mark.parametrize("count", [1, 2, 3, 5, 8, 9, 15, 17])
def test_residue_stage_equal_units_the_array_refuses(tmp_path, count):
    # Equal counts keep the gain of two, but only an even square shares the centre of the core.
    given = ", ".join(f"{name} = {count}" for name in sizing.MDAC_CAPACITORS)
    with pytest.raises(sizing.SizingError, match=rf"mdac\.units gives {given}\. The sub-units of a capacitor of {count} can't share"):
        sizing.load(write(tmp_path, equal_units(count)))


@pytest.mark.parametrize("count", [4, 16, 36])
def test_residue_stage_equal_units_the_array_holds(tmp_path, count):
    point = sizing.load(write(tmp_path, equal_units(count)))
    assert point.mdac.units == {name: count for name in sizing.MDAC_CAPACITORS}


# Each residue stage limit, with a value on its edge and one just past it.
MDAC_LIMITS = [
    ("unit", "w", "1.14", 1.14, None),
    ("unit", "w", "1.13", None, "below the kit's"),
    ("summing_nmos", "l", "0.13", 0.13, None),
    ("summing_nmos", "l", "0.129", None, "below the kit's"),
    ("feedback_pmos", "fingers", "0", None, "whole number"),
    ("feedback_pmos", "w", "1000.5", None, "not a size in um"),
]


def stage_device(stage, name):
    if name == "unit":
        return stage.unit
    group, kind = name.rsplit("_", 1)
    return getattr(stage[group], kind)


@pytest.mark.parametrize("group, key, value, read, refusal", MDAC_LIMITS)
def test_residue_stage_limit(tmp_path, group, key, value, read, refusal):
    path = write(tmp_path, change(SIZING.read_text(), group, key, value, part="mdac"))
    if refusal is None:
        assert getattr(stage_device(sizing.load(path).mdac, group), key) == read
    else:
        with pytest.raises(sizing.SizingError, match=rf"mdac\.{group}.*{refusal}"):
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


@pytest.mark.parametrize("case", ["absent.toml", "sizing_garbled.toml", "missing_group"])
def test_residue_stage_generator_refuses(tmp_path, hdl_python, case):
    if case == "missing_group":
        source = write(tmp_path, without_table(SIZING.read_text(), "mdac.dac_pmos"))
    else:
        source = ROOT / "tests" / "cases" / case
    output = tmp_path / "cells" / "mdac.spice"
    result = subprocess.run([str(hdl_python), "-m", "bakgain.circuits.mdac", str(source), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith("error: ")
    assert not output.exists() and not output.with_name("mdac_conditions.spice").exists()
    assert not (tmp_path / "cells").exists()
    if case == "missing_group":
        assert "[mdac.dac_pmos]" in result.stderr
