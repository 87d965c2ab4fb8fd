import pytest

from bakgain import spice
from bakgain.__main__ import main
from bakgain.benches import bodies
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "bodies"


def elements(text, cell="ota"):
    """{name: line} of the cell's element lines."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            found[words[0]] = words[1:]
    return found


def farads(words):
    return bodies.value(words[2], "test")


def owner(case):
    _, found = bodies.split(CASES / case)
    return {body.node: body.resistor.name for body in found}


# SPLIT
def test_split_by_hand():
    text, found = bodies.split(CASES / "split.spice")
    before, after = elements((CASES / "split.spice").read_text()), elements(text)
    femto = 1e-15

    # Each body capacitor goes half to each terminal, and the half that meets its own terminal is dropped.
    expected = {
        "Cw0_p": ("outp", "vss", 1.0), "Cw0_n": ("zero_p", "vss", 1.0),
        "Cw1_n": ("zero_p", "outp", 0.2),
        "Cw2_p": ("outp", "zero_p", 0.1),
        "Cw3_p": ("cm_sense", "vss", 2.0), "Cw3_n": ("outn", "vss", 2.0),
        "Cw4_p": ("cm_sense", "outn", 0.15),
        "Cw5_n": ("outn", "cm_sense", 0.05),
        "Cw7_pp": ("outp", "cm_sense", 0.2), "Cw7_pn": ("outp", "outn", 0.2),
        "Cw7_np": ("zero_p", "cm_sense", 0.2), "Cw7_nn": ("zero_p", "outn", 0.2),
    }
    moved = {"Cw0", "Cw1", "Cw2", "Cw3", "Cw4", "Cw5", "Cw7"}
    assert set(after) == (set(before) - moved) | set(expected)
    for name, (first, second, value) in expected.items():
        assert after[name][:2] == [first, second]
        assert farads(after[name]) == pytest.approx(value * femto)

    # Nothing else changed
    for name in set(before) - moved:
        assert after[name] == before[name]
    assert elements(text, "other") == elements((CASES / "split.spice").read_text(), "other")
    assert "* body of X1" in text

    # Totals kept
    total_before = sum(farads(words) for name, words in before.items() if name.startswith("C"))
    total_after = sum(farads(words) for name, words in after.items() if name.startswith("C"))
    dropped = sum(body.dropped for body in found)
    assert dropped == pytest.approx(0.5 * femto)
    assert total_after + dropped == pytest.approx(total_before)

    # Per resistor
    assert [(body.resistor.name, body.node) for body in found] == [("X1", "body_a"), ("X2", "body_b")]
    assert [body.farads for body in found] == pytest.approx([3.4 * femto, 5.2 * femto])
    assert [body.dropped for body in found] == pytest.approx([0.3 * femto, 0.2 * femto])


def test_write_puts_the_split_netlist_in_place(tmp_path):
    output = tmp_path / "deep" / "ota_split.spice"
    bodies.write(CASES / "split.spice", output)
    assert output.read_text() == bodies.split(CASES / "split.spice")[0]


# OWNER
@pytest.mark.parametrize("case, resistor", [("owner_first.spice", "X1"), ("owner_second.spice", "X2")])
def test_owner_couples_most_in_either_order(case, resistor):
    assert owner(case) == {"body": resistor}


def test_owner_just_clear():
    assert owner("margin_inside.spice") == {"body": "X1"}


def test_owner_just_unclear_fails(tmp_path):
    with pytest.raises(bodies.BodyError, match="not clear"):
        bodies.write(CASES / "margin_past.spice", tmp_path / "out.spice")
    assert not any(tmp_path.iterdir())


def test_a_taken_resistor_leaves_the_next_free_one():
    assert owner("taken.spice") == {"nulling_body": "X1", "sense_body": "X2"}


# UNREADABLE OR UNDECIDED NETLISTS
@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no such netlist"),
    ("no_ota.spice", "no subcircuit ota"),
    ("bad_capacitor.spice", "not a capacitance"),
    ("bad_resistor.spice", "not a number"),
    ("unowned.spice", "belongs to no resistor"),
    ("two_bodies.spice", "two bodies"),
    ("wired.spice", "not floating"),
])
def test_refused_netlist_writes_nothing(case, message, tmp_path):
    with pytest.raises(bodies.BodyError, match=message):
        bodies.write(CASES / case, tmp_path / "out.spice")
    assert not any(tmp_path.iterdir())


# COMMAND
def figures(netlist, corner, bench, folder):
    return {name: float(index) for index, name in enumerate(bodies.BENCHES[bench])}


def test_command_prints_each_corner_and_netlist(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(bodies, "measure", figures)
    assert main(["bodies", str(CASES / "split.spice"), "--output", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split(" | ")[:2] for line in lines if line.startswith("| ff_cold") or line.startswith("| ss_hot")]
    assert rows == [["| ff_cold", "plain"], ["| ff_cold", "split"], ["| ss_hot", "plain"], ["| ss_hot", "split"]]
    assert any(line.startswith("| X1 | rppd | outp zero_p | body_a | 3.400 | 0.300 |") for line in lines)
    assert (tmp_path / "ota_split.spice").is_file()
    assert (tmp_path / "table.md").is_file()


def test_command_fails_when_a_run_fails(monkeypatch, tmp_path):
    def fail(netlist, corner, bench, folder):
        raise spice.SimulationError(f"ngspice failed in {folder}")

    monkeypatch.setattr(bodies, "measure", fail)
    assert main(["bodies", str(CASES / "split.spice"), "--output", str(tmp_path)]) == 2


def test_command_fails_when_a_figure_is_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, corner, folder, includes: {"dc_gain_db": 80.0})
    assert main(["bodies", str(CASES / "split.spice"), "--output", str(tmp_path)]) == 2


def test_command_on_a_missing_netlist_writes_nothing(tmp_path):
    assert main(["bodies", str(CASES / "absent.spice"), "--output", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()
