import pytest

from bakgain.__main__ import main
from bakgain.benches import wiring
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "wiring"


def figures(case):
    return wiring.pairs(wiring.totals(CASES / case))


# LIMIT
def test_just_past_the_limit_fails():
    found = figures("past.spice")
    assert found["zero"][2] == pytest.approx(5.1)
    assert not wiring.holds(found, wiring.limit())


def test_just_inside_the_limit_holds():
    found = figures("inside.spice")
    assert found["zero"][2] == pytest.approx(4.9)
    assert wiring.holds(found, wiring.limit())


# WORST
@pytest.mark.parametrize("case, pair", [("worst_first.spice", "in"), ("worst_last.spice", "zero")])
def test_worst_is_the_largest_mismatch_in_either_order(case, pair):
    found = figures(case)
    assert wiring.worst(found) == pair
    assert found[pair][2] == pytest.approx(4.0)


@pytest.mark.parametrize("case", ["larger_p.spice", "larger_n.spice"])
def test_the_smaller_total_divides(case):
    assert figures(case)["fold"][2] == pytest.approx(4.0)


def test_coupling_between_the_halves_counts_on_both():
    nets = wiring.totals(CASES / "coupling.spice")
    assert nets["inp"] == pytest.approx(10e-15)
    assert nets["inn"] == pytest.approx(10e-15)


# UNREADABLE NETLISTS
@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no such netlist"),
    ("no_subcircuit.spice", "no subcircuit ota"),
    ("bad_number.spice", "not a capacitance"),
    ("bad_fields.spice", "wants two nets and a value"),
])
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.totals(CASES / case)


def test_net_without_capacitance_fails():
    with pytest.raises(wiring.WiringError, match="top_n"):
        figures("missing_net.spice")


# COMMAND
@pytest.mark.parametrize("case, status", [("inside.spice", 0), ("past.spice", 1), ("bad_number.spice", 2), ("missing_net.spice", 2)])
def test_command_exit(case, status, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["wiring", str(CASES / case)]) == status


def test_signoff_run_prints_every_pair_and_the_worst(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "past.spice"))
    assert main(["wiring"]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if "=" in line)
    assert list(printed) == [f"wiring_{pair}_pct" for pair in wiring.PAIRS] + ["wiring_mismatch_pct"]
    assert float(printed["wiring_mismatch_pct"]) == pytest.approx(5.1)
    assert any(line.split()[:3] == ["zero", "zero_p", "zero_n"] for line in lines)


def test_signoff_run_without_netlist_can_not_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "absent.spice"))
    assert main(["wiring"]) == 2


# STAGE
# Each net's wiring to every other net in stage.spice, in fF, coupling counted on both of its nets
STAGE = {"summing_p": 15.0, "summing_n": 13.0, "inner_p": 5.0, "inner_n": 6.0,
         "outer_p": 7.0, "outer_n": 8.5, "voutp": 21.0, "voutn": 19.0}


def swapped(nets):
    return {net[:-1] + {"p": "n", "n": "p"}[net[-1]]: farads for net, farads in nets.items()}


@pytest.mark.parametrize("case, wanted", [("stage.spice", STAGE), ("stage_swapped.spice", swapped(STAGE))])
def test_stage_nets_read_back_on_their_own_halves(case, wanted):
    found = wiring.stage(CASES / case)
    assert list(found) == list(wiring.STAGE_NETS)
    assert {net: farads * 1e15 for net, farads in found.items()} == pytest.approx(wanted)


def test_stage_leaves_out_other_nets():
    assert "fold_p" in wiring.totals(CASES / "stage.spice", "mdac")
    assert set(wiring.stage(CASES / "stage.spice")) == set(wiring.STAGE_NETS)


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no such netlist"),
    ("inside.spice", "no subcircuit mdac"),
    ("stage_bad_number.spice", "not a capacitance"),
    ("stage_bad_fields.spice", "wants two nets and a value"),
    ("stage_missing_net.spice", "no wiring capacitance on outer_n$"),
])
def test_unusable_stage_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.stage(CASES / case)


@pytest.mark.parametrize("net", wiring.STAGE_NETS)
def test_each_stage_net_without_wiring_fails(tmp_path, net):
    lines = (CASES / "stage.spice").read_text().splitlines()
    kept = [line for line in lines if not (line.lower().startswith("cw") and net in line.split()[1:3])]
    case = tmp_path / "stage.spice"
    case.write_text("\n".join(kept) + "\n")
    with pytest.raises(wiring.WiringError, match=f"no wiring capacitance on {net}$"):
        wiring.stage(case)
