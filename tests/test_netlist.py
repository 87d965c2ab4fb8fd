import pytest

from bakgain import sizing
from bakgain.netlist import read
from conftest import SIZING

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "rppd": "rppd", "rhigh": "rhigh"}
PAIRS = {"input", "sink", "cmfb_sink", "ncascode", "pcascode", "psource", "driver", "load", "miller", "nulling",
         "sense_resistor", "sense_capacitor"}
SINGLE_NAMES = {"cmfb_pair": ["cmfb_sense", "cmfb_reference"],
                "cmfb_load": ["cmfb_load_sense", "cmfb_load_reference"]}
DUMMIES = {"input": ["input_dummy_left", "input_dummy_right"]}


def planned():
    point = sizing.load(SIZING)
    for group, device in point.devices.items():
        names = SINGLE_NAMES.get(group) or ([f"{group}_p", f"{group}_n"] if group in PAIRS else [group])
        for name in names:
            yield name, device
        for name in DUMMIES.get(group, []):
            yield name, device.one_finger()


def test_ports(netlist_path):
    assert read(netlist_path, "ota").ports == ("inp", "inn", "outp", "outn", "vcm", "ibias", "rs", "rsb", "vdd", "vss")


def test_planned_devices(netlist_path):
    found = read(netlist_path, "ota").instances
    plan = dict(planned())
    assert sorted(found) == sorted(plan)
    for name, device in plan.items():
        item = found[name]
        assert item.model == MODELS[device.kind], name
        assert item.parameters["w"] == pytest.approx(device.w * 1e-6, rel=1e-9), name
        assert item.parameters["l"] == pytest.approx(device.l * 1e-6, rel=1e-9), name
        if device.kind in ("nmos", "pmos"):
            assert item.parameters["ng"] == device.fingers, name


def test_sizes_in_metres(netlist_path):
    for name, item in read(netlist_path, "ota").instances.items():
        for key in ("w", "l"):
            assert 1e-7 <= item.parameters[key] <= 1e-3, f"{name} {key}={item.parameters[key]} is not in metres"


def test_no_multiplier_on_own_cells(netlist_path):
    for name, item in read(netlist_path, "ota").instances.items():
        assert item.model in MODELS.values(), f"{name} instantiates {item.model}, which is no kit device"
        assert item.parameters.get("m", 1) == 1, name


def test_pair_body_and_bulk(netlist_path):
    found = read(netlist_path, "ota").instances
    assert found["input_p"].nets == {"d": "fold_p", "g": "inp", "s": "tail", "b": "tail"}
    assert found["input_n"].nets == {"d": "fold_n", "g": "inn", "s": "tail", "b": "tail"}
    for name in ("nulling_p", "sense_resistor_p"):
        assert found[name].nets["b"] == "vss"


def test_reset_gate_across_the_first_stage(netlist_path):
    found = read(netlist_path, "ota").instances
    assert found["reset_nmos"].model == "sg13_lv_nmos"
    assert found["reset_nmos"].nets == {"d": "first_p", "g": "rs", "s": "first_n", "b": "vss"}
    assert found["reset_pmos"].model == "sg13_lv_pmos"
    assert found["reset_pmos"].nets == {"d": "first_p", "g": "rsb", "s": "first_n", "b": "vdd"}


def test_input_dummies_are_one_off_finger_on_the_tail(netlist_path):
    found = read(netlist_path, "ota").instances
    device = sizing.load(SIZING)["input"]
    for name in DUMMIES["input"]:
        item = found[name]
        assert item.model == found["input_p"].model
        assert item.nets == {"d": "tail", "g": "tail", "s": "tail", "b": "tail"}
        assert item.parameters["w"] == pytest.approx(device.w / device.fingers * 1e-6, rel=1e-9)
        assert item.parameters["l"] == pytest.approx(found["input_p"].parameters["l"], rel=1e-9)
        assert item.parameters["ng"] == 1
