import json
import math
import os
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from bakgain.__main__ import main
from bakgain import netlist as spice_netlist
from bakgain.layout import pattern, tech
from bakgain.sizing import KINDS, MDAC_SWITCHES, OTA_GROUPS, Device, SizingError, area, load
from conftest import ROOT, SIZING
from test_sizing import change

POINT = load(SIZING)


# HAND CALCULATIONS
def test_transistor_footprint_by_hand():
    # Kit MOS PCell: finger pitch l + Cnt_a + 2 Cnt_f = 0.3 + 0.16 + 0.22 = 0.68 um
    # active 10 fingers x 0.68 + 2 Cnt_c + Cnt_a = 6.8 + 0.14 + 0.16 = 7.10 um
    # part: a gate pad 0.31 um and its gap 0.14 um each end, 7.10 + 2 x 0.45 = 8.00 um wide
    # finger 40 / 10 = 4 um, a strap 0.30 um and its gap 0.25 um above and below, 4 + 2 x 0.55 = 5.10 um high
    driver = Device("driver", "pmos", 40.0, 0.3, 10)
    footprint = area.footprint(driver, "transistor")
    assert (footprint.width, footprint.height) == pytest.approx((8.00, 5.10), abs=1e-9)
    assert footprint.area == pytest.approx(40.80, abs=1e-9)


def test_capacitor_footprint_by_hand():
    # Kit cmim PCell: Metal5 plate Mim_c = 0.6 um past the MIM on each side, 16.5 + 1.2 = 17.7 um wide
    # via stacks 0.6 + 0.8 + (0.42 + 2 x 0.10) / 2 = 1.71 um below the MIM
    # the top plate's TopMetal1 strip ends TopVia1 / 2 + 0.42 = 0.63 um below that, 2.34 um below the MIM
    # 16.5 + 0.6 above + 2.34 below = 19.44 um high
    miller = Device("miller", "cmim", 16.5, 16.5)
    footprint = area.footprint(miller, "capacitor")
    assert (footprint.width, footprint.height) == pytest.approx((17.70, 19.44), abs=1e-9)
    assert footprint.area == pytest.approx(344.088, abs=1e-6)


def test_rhigh_footprint_by_hand():
    # Kit rhigh PCell: past each end Cnt_a + Cnt_d + Rhi_d + Rhi_c = 0.16 + 0.07 + 0.20 + 0.18 = 0.61 um
    # past each side SalBlock's Sal_c = 0.20 um
    # lying along x 37 + 2 x 0.61 = 38.22 um wide, 0.5 + 2 x 0.20 = 0.90 um high
    sense = Device("sense_resistor", "rhigh", 0.5, 37.0)
    footprint = area.footprint(sense, "lying")
    assert (footprint.width, footprint.height) == pytest.approx((38.22, 0.90), abs=1e-9)
    assert footprint.area == pytest.approx(34.398, abs=1e-6)


# THE LAYOUT'S OWN DRAWING
def klayout(script, **variables):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    command = ["klayout", "-zz", "-r", script] + [item for name, value in variables.items() for item in ("-rd", f"{name}={value}")]
    # Own temp folder, as in the Makefile: the kit's PCell library writes a fixed file there.
    with tempfile.TemporaryDirectory() as temporary:
        environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", TMPDIR=temporary)
        return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def drawn_parts():
    result = klayout("tests/cases/draw_parts.py", sizing=SIZING)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_klayout_reads_the_same_rules(drawn_parts):
    assert Path(drawn_parts["tech"]) == Path(tech.__file__).resolve()


@pytest.mark.parametrize("form, group", [
    ("transistor", "driver"), ("switch", "reset_nmos"), ("pair", "input"),
    ("capacitor", "miller"), ("lying", "sense_resistor"), ("standing", "nulling"),
])
def test_footprint_is_the_drawn_outline(drawn_parts, form, group):
    footprint = area.footprint(POINT[group], form)
    assert drawn_parts[form]["extent"] == pytest.approx([footprint.width, footprint.height], abs=tech.DBU / 2)


@pytest.mark.parametrize("form, group", [("transistor", "driver"), ("lying", "sense_resistor"), ("standing", "nulling")])
def test_footprint_is_the_bounding_box(drawn_parts, form, group):
    footprint = area.footprint(POINT[group], form)
    assert drawn_parts[form]["bbox"] == pytest.approx([footprint.width, footprint.height], abs=tech.DBU / 2)


# The layout stops when the kit's resistor PCell reaches past its body by other than tech.py's numbers.
@pytest.mark.parametrize("shift, drawn", [(0.0, True), (0.0004, True), (0.0006, False), (-0.0006, False)])
def test_layout_checks_the_resistor_reach(shift, drawn):
    result = klayout("tests/cases/draw_resistor.py", shift=shift)
    if drawn:
        assert result.returncode == 0 and "drawn 38.220 x 0.900 um" in result.stdout, result.stdout + result.stderr
    else:
        assert result.returncode == 1 and "the rhigh PCell reaches" in result.stdout, result.stdout + result.stderr


# DEVICE LISTS
def sizes(kind, device):
    key = (kind, round(device.w, 4), round(device.l, 4))
    return key + (device.fingers,) if kind in ("nmos", "pmos") else key


def netlist_sizes(item):
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}.get(item.model, item.model)
    key = (kind, round(item.parameters["w"] * 1e6, 4), round(item.parameters["l"] * 1e6, 4))
    return key + (int(item.parameters["ng"]),) if kind in ("nmos", "pmos") else key


def test_groups_match_the_reader():
    assert set(area.OTA_PARTS) == set(OTA_GROUPS)
    assert set(area.STAGE_GATES) == set(MDAC_SWITCHES)
    assert set(area.KIND_FORMS) == set(KINDS)


def test_op_amp_parts_match_its_netlist(netlist_path):
    wanted = Counter()
    for group, (form, count) in area.OTA_PARTS.items():
        device = POINT[group]
        wanted[sizes(device.kind, device)] += 2 if form == "pair" else count
        if form == "pair":
            wanted[sizes(device.kind, device.one_finger())] += 2
    found = Counter(netlist_sizes(item) for item in spice_netlist.read(netlist_path, "ota").instances.values())
    assert found == wanted


def test_stage_parts_match_its_netlist(mdac_netlist_path):
    _, lines = spice_netlist.subcircuit(mdac_netlist_path, "mdac")
    items = [spice_netlist.instance(line, "mdac") for line in lines if line.split()[-1].lower() != "ota"]
    stage = POINT.mdac
    units = sum(stage.units.values()) + pattern.dummies(stage.units)
    wanted = Counter({sizes("cmim", stage.unit): units, sizes("cmim", stage.load): 2})
    for group, count in area.STAGE_GATES.items():
        wanted[sizes("nmos", stage[group].nmos)] += count
        wanted[sizes("pmos", stage[group].pmos)] += count
    assert Counter(netlist_sizes(item) for item in items) == wanted


# ESTIMATES
def test_stage_adds_its_parts_with_the_op_amp_factor():
    amplifier, stage = area.ota(POINT), area.mdac(POINT)
    assert amplifier.area == pytest.approx(area.ROUTING_FACTOR * amplifier.devices)
    assert stage.base.area == pytest.approx(amplifier.area)
    assert stage.area == pytest.approx(amplifier.area + area.ROUTING_FACTOR * stage.devices)
    # Four sub-units each for C1 to C4 is a 4 x 4 core, 6 x 6 sub-units with its ring of dummies
    assert stage.parts[0].count == 36
    assert stage.parts[2].count == 46


@pytest.mark.parametrize("count, grid", [(4, (2, 2)), (8, (2, 4)), (12, (3, 4)), (20, (4, 5))])
def test_array_grid(count, grid):
    assert area.array_grid(count) == grid


def test_fit_is_the_geometric_mean():
    assert area.fit([(100.0, 200.0), (100.0, 800.0)]) == pytest.approx(4.0)
    assert area.fit([(100.0, 800.0), (100.0, 200.0)]) == pytest.approx(4.0)
    with pytest.raises(area.AreaError, match="no drawn layout"):
        area.fit([])


@pytest.mark.parametrize("estimated, holds", [(1299.0, True), (1301.0, False), (701.0, True), (699.0, False)])
def test_agreement_bound(estimated, holds):
    assert area.agrees(estimated, 1000.0) is holds


# BAD INPUTS
def test_unknown_kind_has_no_footprint():
    with pytest.raises(area.AreaError, match="no footprint for device kind 'nokind'"):
        area.footprint(Device("odd", "nokind", 1.0, 1.0), "transistor")
    with pytest.raises(area.AreaError, match="a cmim is not drawn as a transistor"):
        area.footprint(POINT["miller"], "transistor")


def test_pair_needs_even_fingers():
    with pytest.raises(area.AreaError, match="3 fingers do not split into the pattern ABBA"):
        area.footprint(Device("input", "pmos", 6.0, 0.3, 3), "pair")


@pytest.mark.parametrize("fault, message", [
    ("missing", "no such sizing file"),
    ("garbled", "not a TOML file"),
    ("unknown kind", "ota.driver.kind must be 'pmos', not 'nokind'"),
])
def test_bad_sized_point_fails_and_writes_nothing(tmp_path, capsys, fault, message):
    sizing = {
        "missing": tmp_path / "absent.toml",
        "garbled": ROOT / "tests" / "cases" / "sizing_garbled.toml",
        "unknown kind": tmp_path / "sizing.toml",
    }[fault]
    if fault == "unknown kind":
        sizing.write_text(change(SIZING.read_text(), "driver", "kind", '"nokind"'))
    output = tmp_path / "area.md"
    assert main(["area", str(sizing), "--output", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_layout_fails_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "area.md"
    assert main(["area", str(SIZING), "--drawn", str(tmp_path / "ota.gds"), "--output", str(output)]) == 2
    assert "no such layout" in capsys.readouterr().err
    assert not output.exists()


def test_report_is_written(tmp_path, capsys):
    output = tmp_path / "area.md"
    assert main(["area", str(SIZING), "--output", str(output)]) == 0
    text = output.read_text()
    assert text == capsys.readouterr().out
    assert f"| ota | | {area.ota(POINT).area:.0f} |" in text
    assert f"| mdac | | {area.mdac(POINT).area:.0f} |" in text


def test_drawn_op_amp_is_held_against_the_estimate(capsys):
    gds = ROOT / "build" / "gds" / "ota.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make views first")
    assert main(["area", str(SIZING), "--drawn", str(gds)]) == 0
    assert "within the 30 % bound" in capsys.readouterr().out


# DRAWN STAGE
def side(area_um2):
    return round(math.sqrt(area_um2) / tech.DBU)


def draw(path, stage_ratio=None, ota_ratio=1.1, cells=("mdac", "ota")):
    """A GDS whose ota is a square at its estimate over ota_ratio. With stage_ratio, mdac holds ota beside a
    box, the two filling a square at the stage's estimate over stage_ratio."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = tech.DBU
    made = {name: layout.create_cell(name) for name in cells}
    layer = layout.layer(1, 0)
    if "ota" in made:
        amplifier = side(area.ota(POINT).area / ota_ratio)
        made["ota"].shapes(layer).insert(db.Box(0, 0, amplifier, amplifier))
    if stage_ratio is not None:
        stage = side(area.mdac(POINT).area / stage_ratio)
        assert stage > amplifier
        made["mdac"].shapes(layer).insert(db.Box(0, 0, stage - amplifier, stage))
        made["mdac"].insert(db.CellInstArray(made["ota"].cell_index(), db.Trans(db.Point(stage - amplifier, 0))))
    layout.write(str(path))
    return path


def verdicts(text):
    """(cell, verdict) of each line that holds an estimate against a drawn box."""
    return [(line.split()[0], line.split(" um2. ")[1]) for line in text.splitlines() if " drawn in " in line]


def held(error):
    word = "within" if abs(error) < 0.3 else "outside"
    return f"The estimate is {error * 100:+.1f} % off, {word} the 30 % bound."


# Each estimate over its box, just inside and just outside the bound on both sides
@pytest.mark.parametrize("stage_ratio, ota_ratio, status", [
    (1.299, 1.1, 0), (0.701, 1.1, 0), (1.301, 1.1, 1), (0.699, 1.1, 1),
    (1.1, 1.299, 0), (1.1, 0.701, 0), (1.1, 1.301, 1), (1.1, 0.699, 1),
])
def test_drawn_stage_and_its_op_amp_are_held(tmp_path, capsys, stage_ratio, ota_ratio, status):
    gds = draw(tmp_path / "mdac.gds", stage_ratio, ota_ratio)
    output = tmp_path / "area.md"
    assert main(["area", str(SIZING), "--drawn", str(gds), "--output", str(output)]) == status
    text = capsys.readouterr().out
    assert verdicts(text) == [("ota", held(ota_ratio - 1)), ("mdac", held(stage_ratio - 1))]
    assert "The stage has no drawn layout" not in text
    assert output.read_text() == text


@pytest.mark.parametrize("ota_ratio, status", [(1.299, 0), (0.701, 0), (1.301, 1), (0.699, 1)])
def test_drawn_op_amp_alone_is_held_alone(tmp_path, capsys, ota_ratio, status):
    gds = draw(tmp_path / "ota.gds", ota_ratio=ota_ratio, cells=("ota",))
    assert main(["area", str(SIZING), "--drawn", str(gds)]) == status
    text = capsys.readouterr().out
    assert verdicts(text) == [("ota", held(ota_ratio - 1))]
    assert "The stage has no drawn layout" in text


def garbled(path):
    whole = draw(path.with_name("whole.gds"), 1.1)
    path.write_bytes(whole.read_bytes()[:100])
    return path


@pytest.mark.parametrize("fault, message", [
    ("missing", "no such layout"),
    ("garbled", "not a layout"),
    ("empty mdac", "cell mdac is empty"),
    ("mdac without ota", "cell mdac holds no subcell ota"),
    ("no cell", "has no cell ota"),
])
def test_unusable_drawn_stage_fails_and_writes_nothing(tmp_path, capsys, fault, message):
    import klayout.db as db

    gds = tmp_path / "mdac.gds"
    if fault == "garbled":
        garbled(gds)
    elif fault == "empty mdac":
        draw(gds, cells=("mdac", "ota"))
    elif fault == "mdac without ota":
        layout = db.Layout()
        layout.create_cell("mdac").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100000, 100000))
        layout.create_cell("ota").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 70000, 70000))
        layout.write(str(gds))
    elif fault == "no cell":
        draw(gds, cells=("nocell",))
    output = tmp_path / "area.md"
    assert main(["area", str(SIZING), "--drawn", str(gds), "--output", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()
