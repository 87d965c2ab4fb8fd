from collections import namedtuple

import pytest

from bakgain import sizing
from bakgain.layout import pattern
from bakgain.netlist import TERMINALS, Instance, instance, number, read, subcircuit
from conftest import SIZING

CELL = "mdac"
PORTS = ("vinp", "vinn", "voutp", "voutn", "vrefp", "vrefn", "vcm", "vcmi", "ibias",
         "ps", "psb", "pse", "pseb", "rs", "rsb", "pa", "pab", "pae", "paeb",
         "pr", "prb", "pre", "preb", "dp", "dpb", "dz", "dzb", "dn", "dnb", "vdd", "vss")
KIT = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BODIES = {"nmos": "vss", "pmos": "vdd"}

# Top plate first, then bottom plate.
CAPACITORS = {"c1": ("inner_p", "outer_p"), "c2": ("summing_p", "fed_p"),
              "c3": ("inner_n", "outer_n"), "c4": ("summing_n", "fed_n")}
LOADS = {"load_p": ("voutp", "voutn"), "load_n": ("voutn", "voutp")}
SAMPLING = {"p": "c1", "n": "c3"}
FEEDBACK = {"p": "c2", "n": "c4"}
LEVELS = {"p": {"dp": "vrefp", "dz": "vcm", "dn": "vrefn"},
          "n": {"dp": "vrefn", "dz": "vcm", "dn": "vrefp"}}

Gate = namedtuple("Gate", "name group on on_bar nets")


def planned_gates():
    for side in ("p", "n"):
        vin, vout = f"vin{side}", f"vout{side}"
        summing, inner, outer, fed = f"summing_{side}", f"inner_{side}", f"outer_{side}", f"fed_{side}"

        # SAMPLING
        yield Gate(f"input_{SAMPLING[side]}_{side}", "input", "ps", "psb", {vin, outer})
        yield Gate(f"input_{FEEDBACK[side]}_{side}", "input", "ps", "psb", {vin, fed})
        yield Gate(f"summing_reset_{side}", "summing_reset", "pse", "pseb", {summing, "vcmi"})
        yield Gate(f"plate_reset_{side}", "summing_reset", "pse", "pseb", {inner, "vcmi"})

        # AMPLIFY
        yield Gate(f"feedback_{side}", "feedback", "psb", "ps", {fed, vout})
        yield Gate(f"summing_{side}", "summing", "pae", "paeb", {inner, summing})
        for select, level in LEVELS[side].items():
            yield Gate(f"dac_{select}_{side}", "dac", select, f"{select}b", {level, outer})

        # RESAMPLE
        yield Gate(f"resample_{side}", "resample", "pr", "prb", {vout, outer})
        yield Gate(f"plate_resample_{side}", "summing_reset", "pre", "preb", {inner, "vcmi"})

    yield Gate("short", "short", "ps", "psb", {"voutp", "voutn"})


# READING
def amplifier(line, ports):
    """The op-amp instance. The layout reader takes kit devices only, so we read this line here."""
    words = line.lower().split()
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    name, *nodes, model = [word for word in words if "=" not in word]
    assert len(nodes) == len(ports), f"{name} has {len(nodes)} nodes, the op-amp has {len(ports)} ports"
    return Instance(name[1:], model, dict(zip(ports, nodes)), parameters)


def parts(path, ota_ports):
    """The stage's kit devices, its op-amp instances and any other lines."""
    _, lines = subcircuit(path, CELL)
    devices, amplifiers, others = {}, [], []
    for line in lines:
        words = line.split()
        model = [word for word in words if "=" not in word][-1].lower()
        if words[0][0].lower() != "x" or len(words) < 3:
            others.append(line)
        elif model == "ota":
            amplifiers.append(amplifier(line, ota_ports))
        elif model in TERMINALS:
            item = instance(line, f"{path}: {CELL}")
            assert item.name not in devices, f"{item.name} is named twice"
            devices[item.name] = item
        else:
            others.append(line)
    return devices, amplifiers, others


@pytest.fixture(scope="module")
def stage(mdac_netlist_path, netlist_path):
    return parts(mdac_netlist_path, read(netlist_path, "ota").ports)


@pytest.fixture(scope="module")
def point():
    return sizing.load(SIZING).mdac


def switches(devices):
    return [item for item in devices.values() if item.model in KIT.values()]


def joined(item):
    return {item.nets["d"], item.nets["s"]}


# PORTS AND DEVICES
def test_ports(mdac_netlist_path):
    assert subcircuit(mdac_netlist_path, CELL)[0] == PORTS


def test_planned_devices(stage, point):
    devices, _, _ = stage
    plan = [f"{gate.name}_{kind}" for gate in planned_gates() for kind in KIT]
    plan += [f"{name}_{index}" for name in CAPACITORS for index in range(point.units[name])]
    plan += [f"dummy_{index}" for index in range(pattern.dummies(point.units))]
    plan += list(LOADS)
    assert sorted(devices) == sorted(plan)


@pytest.mark.parametrize("gate", list(planned_gates()), ids=lambda gate: gate.name)
def test_transmission_gate(stage, point, gate):
    devices, _, _ = stage
    for kind, control in (("nmos", gate.on), ("pmos", gate.on_bar)):
        item = devices[f"{gate.name}_{kind}"]
        device = getattr(point[gate.group], kind)
        assert item.model == KIT[kind], item.name
        assert item.nets["g"] == control, item.name
        assert joined(item) == gate.nets, item.name
        assert item.nets["b"] == BODIES[kind], item.name
        assert item.parameters["w"] == pytest.approx(device.w * 1e-6, rel=1e-9), item.name
        assert item.parameters["l"] == pytest.approx(device.l * 1e-6, rel=1e-9), item.name
        assert item.parameters["ng"] == device.fingers, item.name


def test_capacitors(stage, point):
    devices, amplifiers, _ = stage
    inputs = {amplifiers[0].nets["inp"], amplifiers[0].nets["inn"]}
    summing_side = set(inputs)
    for item in switches(devices):
        if item.nets["g"] == "pae" and joined(item) & inputs:
            summing_side |= joined(item)

    for name, (top, bottom) in CAPACITORS.items():
        for index in range(point.units[name]):
            item = devices[f"{name}_{index}"]
            assert item.model == "cap_cmim", item.name
            assert item.nets == {"top": top, "bottom": bottom}, item.name
            assert item.nets["top"] in summing_side and item.nets["bottom"] not in summing_side, item.name
            assert item.parameters["w"] == pytest.approx(point.unit.w * 1e-6, rel=1e-9), item.name
            assert item.parameters["l"] == pytest.approx(point.unit.l * 1e-6, rel=1e-9), item.name


def test_dummies_ring_the_core_on_vss(stage, point):
    devices, _, _ = stage
    count = pattern.dummies(point.units)
    assert count == 4 * pattern.core_side(point.units["c1"]) + 4
    dummies = [item for item in devices.values() if item.name.startswith("dummy_")]
    assert sorted(item.name for item in dummies) == sorted(f"dummy_{index}" for index in range(count))
    for item in dummies:
        assert item.model == "cap_cmim", item.name
        assert item.nets == {"top": "vss", "bottom": "vss"}, item.name
        assert item.parameters["w"] == pytest.approx(point.unit.w * 1e-6, rel=1e-9), item.name
        assert item.parameters["l"] == pytest.approx(point.unit.l * 1e-6, rel=1e-9), item.name


def test_load_across_the_outputs_both_ways(stage, point):
    devices, _, _ = stage
    for name, (top, bottom) in LOADS.items():
        item = devices[name]
        assert item.model == "cap_cmim", name
        assert item.nets == {"top": top, "bottom": bottom}, name
        assert item.parameters["w"] == pytest.approx(point.load.w * 1e-6, rel=1e-9), name
        assert item.parameters["l"] == pytest.approx(point.load.l * 1e-6, rel=1e-9), name


def test_op_amp(stage):
    _, amplifiers, _ = stage
    assert len(amplifiers) == 1
    item = amplifiers[0]
    assert item.model == "ota"
    assert item.nets == {"inp": "summing_n", "inn": "summing_p", "outp": "voutp", "outn": "voutn", "vcm": "vcm",
                         "ibias": "ibias", "rs": "rs", "rsb": "rsb", "vdd": "vdd", "vss": "vss"}
    assert "m" not in item.parameters


def test_only_kit_devices_and_the_op_amp(stage):
    devices, amplifiers, others = stage
    assert others == []
    assert [item.model for item in amplifiers] == ["ota"]
    for item in devices.values():
        assert item.model in TERMINALS, item.name


def test_no_multiplier_other_than_one(mdac_netlist_path):
    _, lines = subcircuit(mdac_netlist_path, CELL)
    for line in lines:
        for word in line.split():
            key, _, value = word.partition("=")
            if key.lower() == "m":
                assert number(value, line.split()[0]) == 1, line


# REVIEW FINDINGS
def test_inner_plate_resamples_to_vcmi(stage, point):
    """Review R1 puts C1's inner plate on vcmi in resample, never on vcm."""
    devices, _, _ = stage
    for name in ("c1", "c3"):
        plates = {devices[f"{name}_{index}"].nets["top"] for index in range(point.units[name])}
        assert len(plates) == 1, name
        plate = plates.pop()
        touching = [item for item in switches(devices) if plate in joined(item)]
        resample = [item for item in touching if item.nets["g"] in ("pre", "preb")]
        assert sorted(item.model for item in resample) == sorted(KIT.values()), name
        for item in resample:
            assert joined(item) == {plate, "vcmi"}, item.name
        for item in touching:
            assert "vcm" not in joined(item), f"{item.name} joins {name}'s inner plate to vcm"
