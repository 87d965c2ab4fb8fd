import re

import pytest

from bakgain import spice
from conftest import ROOT
from bakgain.netlist import read

DECK = ROOT / "tests" / "cases" / "startup.sp"
DRIVEN = {"vdd", "vss", "vcm", "0"}
WATCHED = ["outp", "outn", "first_p", "first_n", "fold_p", "tail", "cmfb_gate", "bias_p"]


def every_node(netlist_path):
    circuit = read(netlist_path, "ota")
    inner = sorted({net for item in circuit.instances.values() for net in item.nets.values()} - set(circuit.ports))
    top = ["inp", "inn", "outp", "outn", "ibias"]
    return [f"v({node})" for node in top] + [f"v(xota.{node})" for node in inner]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
def test_same_state_from_both_rails(tmp_path, netlist_path, corner):
    deck = DECK.read_text()
    starts = {}
    for start, level in (("ground", "0"), ("supply", "{vdd}")):
        initial = " ".join(f"{node}={level}" for node in every_node(netlist_path))
        probe = "\n".join(f"let start_{name} = v({'' if name.startswith('out') else 'xota.'}{name})[0]" for name in WATCHED)
        probe += "\nprint " + " ".join(f"start_{name}" for name in WATCHED)
        text = deck.replace(".control\n", f".ic {initial}\n.control\n", 1).replace("op\n", probe + "\nop\n", 1)
        starts[start] = spice.run(text, spice.corners()[corner], tmp_path / start, [netlist_path])
    vdd = spice.corners()[corner].vdd
    for start, values in starts.items():
        for name in WATCHED:
            assert values[f"start_{name}"] == pytest.approx(0 if start == "ground" else vdd, abs=0.02), (start, name)
            assert values[f"final_{name}"] == pytest.approx(values[f"settled_{name}"], abs=2e-3), (start, name)


def test_every_inner_net_started(netlist_path):
    nodes = every_node(netlist_path)
    assert "v(xota.first_p)" in nodes and "v(xota.cmfb_gate)" in nodes
    assert not any(re.search(r"\b(vdd|vss)\)", node) for node in nodes)
