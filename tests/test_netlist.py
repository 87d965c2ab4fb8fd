import re

import pytest

from bakgain import sizing
from conftest import SIZING

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "rppd": "rppd", "rhigh": "rhigh"}
PAIRS = {"input", "sink", "cmfb_sink", "ncascode", "pcascode", "psource", "driver", "load", "miller", "nulling",
         "sense_resistor", "sense_capacitor"}
SINGLE_NAMES = {"cmfb_pair": ["cmfb_sense", "cmfb_reference"],
                "cmfb_load": ["cmfb_load_sense", "cmfb_load_reference"]}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def metres(text):
    match = re.fullmatch(r"'?([-+0-9.eE]+)([fpnum]?)'?", text)
    assert match, f"unreadable size {text}"
    return float(match[1]) * SUFFIX[match[2]]


def instances(path):
    """{instance: (nodes, model, {parameter: text})} of the one subcircuit in a generated netlist."""
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"(?ims)^\.subckt ota\s+(.*?)$(.*?)^\.ends", text)
    assert body, "no .SUBCKT ota"
    found = {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0][1:]] = (names[:-1], names[-1], parameters)
    return body[1].split(), found


def planned():
    point = sizing.load(SIZING)
    for group, device in point.devices.items():
        names = SINGLE_NAMES.get(group) or ([f"{group}_p", f"{group}_n"] if group in PAIRS else [group])
        for name in names:
            yield name, device


def test_ports(netlist_path):
    ports, _ = instances(netlist_path)
    assert ports == ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]


def test_planned_devices(netlist_path):
    _, found = instances(netlist_path)
    plan = dict(planned())
    assert sorted(found) == sorted(plan)
    for name, device in plan.items():
        nodes, model, parameters = found[name]
        assert model == MODELS[device.kind], name
        assert metres(parameters["w"]) == pytest.approx(device.w * 1e-6, rel=1e-9), name
        assert metres(parameters["l"]) == pytest.approx(device.l * 1e-6, rel=1e-9), name
        if device.kind in ("nmos", "pmos"):
            assert int(parameters["ng"].strip("'")) == device.fingers, name


def test_sizes_in_metres(netlist_path):
    _, found = instances(netlist_path)
    for name, (_, _, parameters) in found.items():
        for key in ("w", "l"):
            assert 1e-7 <= metres(parameters[key]) <= 1e-3, f"{name} {key}={parameters[key]} is not in metres"


def test_no_multiplier_on_own_cells(netlist_path):
    _, found = instances(netlist_path)
    for name, (_, model, parameters) in found.items():
        assert model in MODELS.values(), f"{name} instantiates {model}, which is no kit device"
        assert parameters.get("m", "'1'").strip("'") == "1", name


def test_pair_body_and_bulk(netlist_path):
    _, found = instances(netlist_path)
    assert found["input_p"][0] == ["fold_p", "inp", "tail", "tail"]
    assert found["input_n"][0] == ["fold_n", "inn", "tail", "tail"]
    for name in ("nulling_p", "sense_resistor_p"):
        assert found[name][0][2] == "vss"
