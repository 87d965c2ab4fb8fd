import dataclasses
import tomllib
from types import SimpleNamespace

import pytest

from bakgain import requirements, spice
from bakgain.benches import wiring
from bakgain.sizing import constraints
from bakgain.sizing.constraints import ConstraintError
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
MARGINS_CASE = CASES / "margins" / "complete.toml"

BOUNDS = {
    "dc_gain": ("loop.dc_gain_db", "min"), "phase_margin": ("loop.phase_margin_deg", "min"),
    "supply_current": ("loop.supply_ua", "max"), "cm_settling": ("cmfb.cm_error_mv", "max"),
    "step_error": ("step.step_error_mv", "max"), "offset_step_error": ("offset.offset_step_error_mv", "max"),
    "saturation_margin": ("saturation.saturation_margin_mv", "min"), "settling": ("residue.settle_error_mv", "max"),
    "residue_error": ("residue.residue_error_mv", "max"), "recycled_error": ("residue.recycled_error_mv", "max"),
    "noise": ("noise.total_noise_mv", "max"), "stage_offset_settling": ("stage_offset.offset_settle_error_mv", "max"),
    "area": ("mdac.area_um2", "max"),
}


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in constraints.rows()}


def locked_entries():
    """The [[spec]] entries of the limits file and the configuration, read here on their own."""
    entries = []
    for path in (spice.LIMITS, constraints.CONFIGURATION):
        entries += tomllib.loads(path.read_text()).get("spec", [])
    return entries


# ROWS
def test_rows_are_the_measured_rows_with_their_bounds(rows):
    assert list(rows) == list(BOUNDS)
    entries = locked_entries()
    for name, (figure, bound) in BOUNDS.items():
        row = rows[name]
        plain = [entry for entry in entries if entry["name"] == name and not entry.get("samples")]
        assert len(plain) == 1, name
        assert (row.figure, row.bound, row.limit) == (figure, bound, plain[0][bound]), name


def test_rows_leave_out_sample_and_stretch_rows(rows):
    for entry in locked_entries():
        if entry.get("samples") or entry.get("stretch"):
            assert entry["name"] not in rows


def spec_with_current(current):
    spec = requirements.load(ROOT / "specs" / "adc10.toml")
    return dataclasses.replace(spec, supply_current=current)


@pytest.mark.parametrize("current, limit", [(None, 350), (30e-6, 30), (349e-6, 349), (351e-6, 350), (500e-6, 350)])
def test_spec_current_tightens_supply_current_only_when_lower(current, limit, rows):
    tightened = {row.name: row for row in constraints.rows(spec_with_current(current))}
    assert tightened["supply_current"].limit == pytest.approx(limit)
    for name, row in rows.items():
        if name != "supply_current":
            assert tightened[name] == row


def test_spec_file_current_limit_reaches_the_row():
    spec = requirements.load(CASES / "spec_30ua.toml")
    assert spec.supply_current == pytest.approx(30e-6)
    assert {row.name: row.limit for row in constraints.rows(spec)}["supply_current"] == pytest.approx(30)


def configuration(tmp_path, text):
    path = tmp_path / "mdac.toml"
    path.write_text(text)
    return path


def limits_text():
    return spice.LIMITS.read_text()


def test_row_of_two_bounds_fails(tmp_path):
    text = limits_text().replace('figure = "loop.dc_gain_db"\ncell = "ota"\nmin = 70\n',
                                 'figure = "loop.dc_gain_db"\ncell = "ota"\nmin = 70\nmax = 120\n')
    assert text != limits_text()
    with pytest.raises(ConstraintError, match="dc_gain has min and max"):
        constraints.rows(path=configuration(tmp_path, text))


def test_row_of_no_number_fails(tmp_path):
    text = limits_text().replace("max = 350", 'max = "350 uA"')
    assert text != limits_text()
    with pytest.raises(ConstraintError, match="supply_current has max"):
        constraints.rows(path=configuration(tmp_path, text))


def test_missing_measured_row_fails(tmp_path):
    # The locked rows alone leave out the project's step, offset and saturation rows.
    with pytest.raises(ConstraintError, match="no row holds step.step_error_mv"):
        constraints.rows(path=configuration(tmp_path, limits_text()))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ConstraintError, match="no sign-off configuration"):
        constraints.rows(path=tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(ConstraintError, match="mdac.toml"):
        constraints.rows(path=configuration(tmp_path, "[[spec]\nname = 1\n"))


# VIOLATION
@pytest.mark.parametrize("name, step, sign", [
    ("dc_gain", 1e-3, -1), ("dc_gain", -1e-3, 1),
    ("supply_current", -1e-3, -1), ("supply_current", 1e-3, 1),
])
def test_violation_just_inside_and_past(rows, name, step, sign):
    row = rows[name]
    violation = row.violation(row.limit + step)
    assert violation * sign > 0
    assert abs(violation) == pytest.approx(1e-3 / row.limit)


def test_violation_at_the_limit_is_zero(rows):
    for row in rows.values():
        assert row.violation(row.limit) == 0


@pytest.mark.parametrize("value, violation", [(1e-3, -1e-3), (-1e-3, 1e-3)])
def test_violation_of_a_zero_limit_row_is_in_its_unit(rows, value, violation):
    row = rows["saturation_margin"]
    assert row.limit == 0
    assert row.violation(value) == pytest.approx(violation)


# SCREEN
PASSING = {"dc_gain_db": 80.0, "phase_margin_deg": 70.0, "total_noise_mv": 0.3}


def predicted(**changes):
    return SimpleNamespace(**{**PASSING, **changes})


def screened(rows, first, second):
    table = list(rows.values())
    return (constraints.screen({"tt": first, "ss_hot": second}, table),
            constraints.screen({"tt": second, "ss_hot": first}, table))


@pytest.mark.parametrize("name, figure, inside, past", [
    ("dc_gain", "dc_gain_db", 70 - 2.99, 70 - 3.01),
    ("phase_margin", "phase_margin_deg", 60 - 7.99, 60 - 8.01),
    ("noise", "total_noise_mv", 0.4 * 1.2499, 0.4 * 1.2501),
])
def test_screen_just_inside_and_past_each_bound(rows, name, figure, inside, past):
    for found in screened(rows, predicted(), predicted(**{figure: inside})):
        assert found == {}
    for found in screened(rows, predicted(), predicted(**{figure: past})):
        assert found == {name: pytest.approx(rows[name].violation(past))}


@pytest.mark.parametrize("name, figure, worse, better", [
    ("dc_gain", "dc_gain_db", 60.0, 65.0),
    ("phase_margin", "phase_margin_deg", 40.0, 50.0),
    ("noise", "total_noise_mv", 0.7, 0.6),
])
def test_screen_takes_the_worse_corner_in_both_orders(rows, name, figure, worse, better):
    for found in screened(rows, predicted(**{figure: worse}), predicted(**{figure: better})):
        assert found == {name: pytest.approx(rows[name].violation(worse))}


def test_screen_holds_every_row_it_screens(rows):
    first = predicted(dc_gain_db=60.0, phase_margin_deg=40.0)
    second = predicted(total_noise_mv=0.7)
    for found in screened(rows, first, second):
        assert set(found) == {"dc_gain", "phase_margin", "noise"}


# WIRING
def subcircuits(text):
    """{name: [lines]} of each subcircuit of the text."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def test_wiring_adds_two_capacitors_inside_mdac(netlist_path, mdac_netlist_path):
    text = netlist_path.read_text() + mdac_netlist_path.read_text()
    wired = constraints.with_wiring(text, 20e-15)
    before, after = subcircuits(text), subcircuits(wired)
    assert set(after) == set(before)
    for name in before:
        added = [line for line in after[name] if line.lower().startswith("cwiring")]
        if name != "mdac":
            assert added == [], name
            continue
        assert sorted(added) == ["cwiring_summing_n summing_n vss 2e-14", "cwiring_summing_p summing_p vss 2e-14"]
    assert len(wired.splitlines()) == len(constraints.spice_netlist.logical_lines(text)) + 2


def test_wiring_lands_on_nets_the_stage_uses(mdac_netlist_path):
    body = subcircuits(mdac_netlist_path.read_text())["mdac"]
    for net in ("summing_p", "summing_n"):
        assert any(net in line.split() for line in body), net


def test_wiring_without_mdac_fails(netlist_path):
    with pytest.raises(ConstraintError, match="no mdac subcircuit"):
        constraints.with_wiring(netlist_path.read_text(), 20e-15)


@pytest.mark.parametrize("case", ["stage.spice", "stage_swapped.spice"])
def test_extracted_wiring_adds_one_capacitor_a_net(netlist_path, mdac_netlist_path, case):
    nets = wiring.stage(CASES / "wiring" / case)
    text = netlist_path.read_text() + mdac_netlist_path.read_text()
    after = subcircuits(constraints.with_wiring(text, nets))
    for name, lines in after.items():
        added = [line.split() for line in lines if line.lower().startswith("cwiring")]
        if name != "mdac":
            assert added == [], name
            continue
        assert [words[1:3] for words in added] == [[net, "vss"] for net in wiring.STAGE_NETS]
        assert {words[1]: float(words[3]) for words in added} == pytest.approx(nets, rel=1e-6)
    assert nets["summing_p"] != nets["summing_n"]


@pytest.mark.parametrize("nets, message", [
    ({}, "no net to add the wiring to"),
    ({"summing_p": 0.0}, "the wiring of summing_p is 0.0, not a capacitance"),
    ({"summing_p": -1e-15}, "not a capacitance"),
    ({"summing_p": float("nan")}, "not a capacitance"),
    ({"summing_p": 1e-15, "nonet": 1e-15}, "mdac subcircuit has no net nonet"),
])
def test_unusable_wiring_fails(mdac_netlist_path, nets, message):
    with pytest.raises(ConstraintError, match=message):
        constraints.with_wiring(mdac_netlist_path.read_text(), nets)


# MARGINS
@pytest.fixture(scope="module")
def case():
    return constraints.read_margins(MARGINS_CASE)


def test_margins_are_the_worsening_at_each_corner(case):
    for index, corner in enumerate(constraints.ORDER):
        assert case.of("loop.dc_gain_db", corner) == pytest.approx(index + 1)
        assert case.of("cmfb.cm_error_mv", corner) == pytest.approx(0.5)
        assert case.of("saturation.saturation_margin_mv", corner) == pytest.approx(5)
        assert case.of("stage_offset.offset_settle_error_mv", corner) == pytest.approx(0.05)


@pytest.mark.parametrize("figure", ["loop.supply_ua", "step.step_error_mv"])
def test_improvement_by_extraction_is_a_zero_margin(case, figure):
    for corner in constraints.ORDER:
        assert case.of(figure, corner) == 0.0


def test_phase_margin_adds_three_sigma(case):
    # Extraction raised the phase margin, so only the three sigma is left.
    assert case.phase_sigma == 0.5
    for corner in constraints.ORDER:
        assert case.of("loop.phase_margin_deg", corner) == pytest.approx(1.5)


def test_rows_outside_the_op_amp_take_no_margin(case):
    for figure in ("residue.settle_error_mv", "noise.total_noise_mv", "mdac.area_um2"):
        assert case.of(figure, "ss_hot") == 0.0


def test_written_margins_read_back(case, tmp_path):
    written = tomllib.loads(constraints.write_margins(case, tmp_path / "margins.toml").read_text())
    assert written["wiring_ff"] == pytest.approx(constraints.WIRING * 1e15)
    assert written["phase_sigma_deg"] == 0.5
    for corner in constraints.ORDER:
        assert written[corner] == {figure: case.of(figure, corner) for figure in constraints.OP_AMP}
        assert written[corner]["loop.supply_ua"] == 0.0


@pytest.mark.parametrize("bound, schematic, extracted, margin", [
    ("min", 80.0, 78.0, 2.0), ("min", 78.0, 80.0, 0.0), ("max", 1.0, 1.5, 0.5), ("max", 1.5, 1.0, 0.0),
])
def test_worsening_in_both_orders(bound, schematic, extracted, margin):
    row = constraints.Row("row", "figure", bound, 1.0, "")
    assert constraints.worsening(row, schematic, extracted) == pytest.approx(margin)


def test_committed_margins_read_back():
    if not constraints.MARGINS.is_file():
        pytest.fail(f"{constraints.MARGINS} is missing: run bakgain margins on the committed point after make")
    raw = tomllib.loads(constraints.MARGINS.read_text())
    margins = constraints.read_margins()
    table = {row.figure: row for row in constraints.rows()}
    for corner in constraints.ORDER:
        for figure in constraints.OP_AMP:
            change = raw["extracted"][corner][figure] - raw["schematic"][corner][figure]
            worse = -change if table[figure].bound == "min" else change
            extra = 3 * margins.phase_sigma if figure == constraints.PHASE_MARGIN else 0.0
            assert margins.of(figure, corner) == pytest.approx(max(0.0, worse) + extra), (corner, figure)
            assert margins.of(figure, corner) >= 0


def test_missing_margins_fail(tmp_path):
    with pytest.raises(ConstraintError, match="no margins file"):
        constraints.read_margins(tmp_path / "margins.toml")


def test_garbled_margins_fail():
    with pytest.raises(ConstraintError, match="not a TOML file"):
        constraints.read_margins(CASES / "margins" / "garbled.toml")


def without_section(text, header):
    start = text.index(header)
    end = text.index("\n\n", start)
    return text[:start] + text[end + 2:]


@pytest.mark.parametrize("change, message", [
    (lambda text: without_section(text, "[extracted.ff_cold]"), r"no \[schematic.ff_cold\] and \[extracted.ff_cold\]"),
    (lambda text: without_section(text, "[schematic.tt]"), r"no \[schematic.tt\] and \[extracted.tt\]"),
    (lambda text: text.replace('"loop.supply_ua" = 190.0\n', "", 1), "ss_hot has no number for loop.supply_ua"),
    (lambda text: text.replace('"cmfb.cm_error_mv" = 1.5', '"cmfb.cm_error_mv" = true', 1), "has no number for cmfb.cm_error_mv"),
    (lambda text: text.replace('"cmfb.cm_error_mv" = 1.5', '"cmfb.cm_error_mv" = nan', 1), "has no number for cmfb.cm_error_mv"),
    (lambda text: text.replace("sigma_deg = 0.5", ""), "sigma_deg is None"),
    (lambda text: text.replace("sigma_deg = 0.5", "sigma_deg = -0.5"), "sigma_deg is -0.5"),
])
def test_incomplete_margins_fail(tmp_path, change, message):
    text = MARGINS_CASE.read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "margins.toml"
    path.write_text(changed)
    with pytest.raises(ConstraintError, match=message):
        constraints.read_margins(path)
