import re
from pathlib import Path

import pytest

from bakgain import spice
from bakgain.benches import stage
from conftest import ROOT

NETLIST = """.subckt ota inp inn outp outn vcm ibias rs rsb vdd vss
xfirst a b c d sg13_lv_nmos w=1u l=1u
.ends ota
.subckt mdac vinp vinn voutp voutn
xota summing_n summing_p voutp voutn vcm ibias rs rsb vdd vss ota
.ends mdac
"""

SECOND_OTA = """.subckt ota inp inn outp outn vcm ibias rs rsb vdd vss
xsecond a b c d sg13_lv_nmos w=2u l=1u
.ends ota
"""


# NETLIST EDITS
def test_first_definition_kept():
    text = stage.first_definitions(NETLIST.replace(".subckt mdac", SECOND_OTA + ".subckt mdac"))
    assert "xfirst" in text and "xsecond" not in text
    assert text.count(".subckt ota") == 1 and ".subckt mdac" in text


def test_first_definition_kept_in_the_other_order():
    text = stage.first_definitions(SECOND_OTA + NETLIST)
    assert "xsecond" in text and "xfirst" not in text


@pytest.mark.parametrize("cell", ["ota", "mdac"])
def test_missing_cell_fails(cell):
    text = re.sub(rf"\.subckt {cell} .*?\.ends {cell}\n", "", NETLIST, flags=re.S)
    with pytest.raises(stage.StageError, match=f"defines no {cell}"):
        stage.first_definitions(text)


def test_offset_in_series_with_the_positive_input():
    text = stage.with_offset(NETLIST, 9.5)
    assert "voffset offset_input summing_n 9.5m" in text
    assert "xota offset_input summing_p voutp voutn" in text
    assert "xfirst a b c d" in text


def test_offset_refuses_a_changed_instance():
    with pytest.raises(stage.StageError, match="not as the generator writes it"):
        stage.with_offset(NETLIST.replace("xota summing_n summing_p", "xota summing_p summing_n"), 1)


# The stage's flat extraction as signoff writes it: the input pair's positive half on summing_n in
# the op-amp's well, its negative half, a dummy and a switch on summing_n.
EXTRACTED = """.subckt ota inp inn outp outn vcm ibias rs rsb vdd vss
xfirst a b c d sg13_lv_nmos w=1u l=1u
.ends ota
.subckt mdac vinp vinn voutp voutn summing_n summing_p
X1 xota_fold_p summing_n xota_tail xota_tail sg13_lv_pmos w=2u l=0.3u
X2 xota_tail summing_n xota_fold_p xota_tail sg13_lv_pmos w=2u l=0.3u
X3 xota_fold_n summing_p xota_tail xota_tail sg13_lv_pmos w=2u l=0.3u
X4 xota_tail xota_tail xota_tail xota_tail sg13_lv_pmos w=2u l=0.3u
X5 summing_n pse vcmi vdd sg13_lv_pmos w=0.5u l=0.13u
X6 summing_n pse vcmi vss sg13_lv_nmos w=1u l=0.13u
Cw1 summing_n vss 1f
.ends mdac
"""


def test_offset_before_the_input_gates_of_an_extracted_stage():
    text = stage.with_offset(EXTRACTED, -9.5)
    lines = text.splitlines()
    assert "X1 xota_fold_p offset_input xota_tail xota_tail sg13_lv_pmos w=2u l=0.3u" in lines
    assert "X2 xota_tail offset_input xota_fold_p xota_tail sg13_lv_pmos w=2u l=0.3u" in lines
    assert "X3 xota_fold_n summing_p xota_tail xota_tail sg13_lv_pmos w=2u l=0.3u" in lines
    assert "X5 summing_n pse vcmi vdd sg13_lv_pmos w=0.5u l=0.13u" in lines
    assert "Cw1 summing_n vss 1f" in lines
    assert lines.index("voffset offset_input summing_n -9.5m") == lines.index(".ends mdac") - 1
    assert "xfirst a b c d sg13_lv_nmos w=1u l=1u" in lines


def test_offset_refuses_an_extracted_stage_with_no_input_pair():
    text = EXTRACTED.replace(" xota_tail sg13_lv_pmos", " xota_well sg13_lv_pmos")
    with pytest.raises(stage.StageError, match="0 op-amp instances"):
        stage.with_offset(text, 1)


def test_offset_refuses_an_instance_beside_the_input_pair():
    text = EXTRACTED.replace(".ends mdac", "xota summing_n summing_p voutp voutn vcm ibias rs rsb vdd vss ota\n.ends mdac")
    with pytest.raises(stage.StageError, match="both an op-amp instance"):
        stage.with_offset(text, 1)


def test_stage_defined_or_not():
    assert stage.defines(EXTRACTED, "mdac") and stage.defines(EXTRACTED, "ota")
    assert not stage.defines(SECOND_OTA, "mdac")


def test_offset_refuses_two_instances():
    text = NETLIST.replace(".ends mdac", "xota2 summing_n summing_p voutp voutn vcm ibias rs rsb vdd vss ota\n.ends mdac")
    with pytest.raises(stage.StageError, match="2 op-amp instances"):
        stage.with_offset(text, 1)


# SEQUENCES
def test_only_cuts_every_list():
    text = stage.only((ROOT / "benches" / "residue.sp").read_text(), "forced_minus")
    assert stage.sequences(text) == {"names": ["forced_minus"], "inputs": ["0.25"], "firsts": ["1"], "seconds": ["-1"]}


def test_only_refuses_an_unknown_sequence():
    with pytest.raises(stage.StageError, match="no sequence nokind"):
        stage.only((ROOT / "benches" / "residue.sp").read_text(), "nokind")


def test_unequal_lists_fail():
    text = (ROOT / "benches" / "residue.sp").read_text().replace("set firsts = ( 1 0 -1 1 1 )", "set firsts = ( 1 0 -1 1 )")
    with pytest.raises(stage.StageError, match="differ in length"):
        stage.sequences(text)


def figures(values):
    found = {}
    for name, (first, second) in values.items():
        found[f"{name}_settle_first_mv"] = first
        found[f"{name}_settle_second_mv"] = second
    return found


@pytest.mark.parametrize("values, expected", [
    ({"plus": (0.30, 0.01), "zero": (0.31, 0.02)}, "zero"),
    ({"plus": (0.31, 0.01), "zero": (0.30, 0.02)}, "plus"),
    ({"plus": (0.30, 0.01), "forced_plus": (0.02, 0.40)}, "forced_plus"),
    ({"plus": (0.02, 0.40), "forced_plus": (0.30, 0.01)}, "plus"),
])
def test_worst_sequence(values, expected):
    assert stage.worst(figures(values), list(values)) == expected


def test_worst_of_equals_is_the_first():
    assert stage.worst(figures({"zero": (0.3, 0.3), "plus": (0.3, 0.1)}), ["zero", "plus"]) == "zero"


@pytest.mark.parametrize("value", [None, float("nan"), -0.1])
def test_worst_refuses_a_missing_or_garbled_figure(value):
    found = figures({"plus": (0.3, 0.1), "zero": (0.2, 0.1)})
    if value is None:
        del found["zero_settle_second_mv"]
    else:
        found["zero_settle_second_mv"] = value
    with pytest.raises(stage.StageError, match="zero_settle_second_mv"):
        stage.worst(found, ["plus", "zero"])


def test_worst_refuses_an_unlisted_sequence():
    found = figures({"plus": (0.3, 0.1), "zero": (0.2, 0.1)})
    with pytest.raises(stage.StageError, match="does not list: zero"):
        stage.worst(found, ["plus"])


def test_case_takes_the_worse_sign():
    runs = []

    def run(deck, netlist, name):
        runs.append(name)
        if name == "nominal":
            return {**figures({"plus": (0.2, 0.1), "zero": (0.25, 0.1), "minus": (0.2, 0.1),
                               "forced_plus": (0.01, 0.3), "forced_minus": (0.01, 0.29)}), "settle_error_mv": 0.3}
        assert stage.sequences(deck)["names"] == ["forced_plus"]
        assert "voffset" in netlist
        return {"settle_error_mv": {"plus": 0.32, "minus": 0.35}[name]}

    name, nominal, found = stage.case(2.0, (ROOT / "benches" / "residue.sp").read_text(), NETLIST, run)
    assert (name, nominal, runs) == ("forced_plus", 0.3, ["nominal", "plus", "minus"])
    assert found.offset_mv == pytest.approx(6.0)
    assert (found.worst_mv, found.worse_sign) == (0.35, "-")


def test_case_refuses_a_run_without_its_figure():
    def run(deck, netlist, name):
        if name == "nominal":
            return {**figures({name: (0.2, 0.1) for name in ("plus", "zero", "minus", "forced_plus", "forced_minus")}),
                    "settle_error_mv": 0.2}
        return {}

    with pytest.raises(stage.StageError, match="no usable settle_error_mv"):
        stage.case(2.0, (ROOT / "benches" / "residue.sp").read_text(), NETLIST, run)


# SECOND SIMULATION
def test_offset_moves_the_settled_residue_by_offset_over_beta(tmp_path, netlist_path, mdac_netlist_path):
    """The source in series with the op-amp's positive input holds the summing nodes offset apart, so the long
    first amplify's residue moves by +offset/beta, beta being C2 over the summing node's whole capacitance."""
    text = stage.only((ROOT / "benches" / "residue.sp").read_text(), "plus")
    netlist = stage.first_definitions(netlist_path.read_text() + mdac_netlist_path.read_text())
    corner = spice.corners()["tt"]
    residues = {}
    for name, offset_mv in (("none", 0.0), ("shifted", 20.0)):
        path = tmp_path / name / "stage.spice"
        path.parent.mkdir(parents=True)
        path.write_text(stage.with_offset(netlist, offset_mv))
        figures_found = spice.run(text, corner, tmp_path / name, [path])
        data = (tmp_path / name / "residue_plus_first_long.txt").read_text().split()
        residues[name] = float(data[-1])
        assert figures_found["plus_ideal_first_v"] == 0.5
    gain = (residues["shifted"] - residues["none"]) / 20e-3
    assert 1.8 < gain < 2.7, f"the residue moved {gain:.3f} times the offset, where 1/beta is about 2.2"
