import dataclasses
import math
import os
import shutil
from types import SimpleNamespace

import pytest

from bakgain import gmid, sizing, spice
from bakgain.__main__ import main
from bakgain.benches import offset
from bakgain.sizing import area, predict
from bakgain.sizing.predict import PredictError
from conftest import ROOT, SIZING
from test_sizing import change, write

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def point():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def at_tt(point):
    if not (TABLES / "ready").is_file():
        pytest.fail(f"{TABLES} is not built: run make tables first")
    return predict.figures(point, spice.corners()["tt"])


def small_signal(at_tt, point, group):
    """gm and gds of one device, read again here from its table at the gm/ID, L and VDS the prediction found.
    The table's ID/W there must give the device's current back."""
    found = at_tt.devices[group]
    device = point[group]
    table = gmid.load(f"sg13_lv_{device.kind}", "tt")
    again = table.at(found.point.gm_id, device.l * 1e-6, found.point.vds)
    assert again.id_w * device.w * 1e-6 == pytest.approx(at_tt.currents[group], rel=1e-6)
    gm = again.gm_id * at_tt.currents[group]
    return gm, gm / again.gm_gds


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


# HAND CALCULATION
def test_dc_gain_and_gbw_by_hand(at_tt, point):
    gm1, gds1 = small_signal(at_tt, point, "input")
    _, gds_sink = small_signal(at_tt, point, "sink")
    _, gds_cmfb = small_signal(at_tt, point, "cmfb_sink")
    gm_n, gds_n = small_signal(at_tt, point, "ncascode")
    gm_p, gds_p = small_signal(at_tt, point, "pcascode")
    _, gds_source = small_signal(at_tt, point, "psource")
    gm2, gds_driver = small_signal(at_tt, point, "driver")
    _, gds_load = small_signal(at_tt, point, "load")

    # First stage. The folding node's sinks and the pair's drain take part of the signal current from the
    # NMOS cascode's source, k = (gm + gds) / (gm + gds + G_fold). The cascodes raise the resistance below
    # and above the first-stage output, R = r_cascode + R_below (1 + gm r_cascode).
    fold = 1 / (gds1 + gds_sink + gds_cmfb)
    share = (gm_n + gds_n) / (gm_n + gds_n + 1 / fold)
    down = 1 / gds_n + fold * (1 + gm_n / gds_n)
    up = 1 / gds_p + (1 + gm_p / gds_p) / gds_source
    first = gm1 * share * parallel(down, up)

    # Second stage. Each output also sees its rhigh sense resistor to the CMFB's average, a differential
    # ground: 1360 Ohm/sq at tt over 37 um and 0.42 um of model width, with two ends of 80 Ohm um / 0.5 um,
    # 120.13 kOhm as the passives' test has ngspice give it.
    sense = 1360 * 37 / 0.42 + 2 * 80 / 0.5
    second = gm2 * parallel(1 / gds_driver, 1 / gds_load, sense)
    assert at_tt.dc_gain_db == pytest.approx(20 * math.log10(first * second), abs=0.05)

    # GBW. The Miller capacitor is 16.5 um square at 1.5 fF/um2 and 40 aF/um of perimeter, 411.0 fF, and the
    # folding node passes the share above. The prediction reads the gain a decade below the loop's crossover,
    # where the second stage's gain has begun to fall, and comes out about 6 % lower; 10 % holds a factor of two.
    miller = 1.5e-15 * 16.5 ** 2 + 40e-18 * 4 * 16.5
    assert at_tt.gbw_mhz * 1e6 == pytest.approx(gm1 * share / (2 * math.pi * miller), rel=0.10)


@pytest.mark.parametrize("corner, capacitance, kelvin", [
    # Four sub-units of 1.5 fF/um2 times 5.92 um squared plus 40 aF/um times 4 x 5.92 um, 210.28 + 3.79 fF,
    # at 27 C.
    ("tt", 214.07e-15, 300.15),
    # ss_hot takes cmim's wcs section, 1.1 times the area term, at 85 C. cmim's temperature
    # coefficients move it by 2e-4, below the tolerance.
    ("ss_hot", 1.1 * 210.28e-15 + 3.79e-15, 358.15),
])
def test_sampled_noise_by_hand(point, corner, capacitance, kelvin):
    # C1 and C2 both sample, and the two sides are independent: 2 kT / (C1 + C2) across the input.
    figures = predict.figures(point, spice.corners()[corner])
    hand = math.sqrt(2 * 1.380649e-23 * kelvin / (2 * capacitance))
    assert figures.sampled_noise_mv * 1e-3 == pytest.approx(hand, rel=1e-3)
    assert figures.total_noise_mv == pytest.approx(math.hypot(figures.sampled_noise_mv, figures.amplify_noise_mv), rel=1e-9)


# PASSIVES
@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_passives_against_the_kit(point, corner, tmp_path):
    locked = spice.corners()[corner]
    sense, nulling, miller = point["sense_resistor"], point["nulling"], point["miller"]
    deck = "\n".join([
        "passives of the sized point",
        "vsense a 0 0.01",
        f"xsense a 0 0 rhigh w={sense.w}u l={sense.l}u",
        "vnulling b 0 0.01",
        f"xnulling b 0 0 rppd w={nulling.w}u l={nulling.l}u",
        "vmiller c 0 dc 0 ac 1",
        f"xmiller c 0 cap_cmim w={miller.w}u l={miller.l}u",
        ".control",
        "op",
        "let sense_ohm = -0.01/i(vsense)",
        "let nulling_ohm = -0.01/i(vnulling)",
        'echo "sense_ohm = $&sense_ohm"',
        'echo "nulling_ohm = $&nulling_ohm"',
        "ac lin 1 1e6 1e6",
        "let miller_f = abs(i(vmiller))/(2*pi*1e6)",
        'echo "miller_f = $&miller_f"',
        ".endc",
        ".end",
    ])
    figures = spice.run(deck, locked, tmp_path)
    assert predict.resistance(sense, locked) == pytest.approx(figures["sense_ohm"], rel=1e-4)
    assert predict.resistance(nulling, locked) == pytest.approx(figures["nulling_ohm"], rel=1e-4)
    assert predict.capacitance(miller, locked) == pytest.approx(figures["miller_f"], rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "no kit corner file"),
    (".LIB res_typ\n.param rsh_rhigh = 1360x\n.ENDL res_typ\n", "not a number"),
    (".LIB res_typ\n.param rsh_rppd = 260\n.ENDL res_typ\n", "no rsh_rhigh in section res_typ"),
])
def test_unreadable_kit_corner_file_fails(tmp_path, text, message):
    path = tmp_path / "cornerRES.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PredictError, match=message):
        predict.corner_parameter(path, "res_typ", "rsh_rhigh")


# WORST CORNER
@pytest.mark.parametrize("name, values, expected", [
    ("dc_gain_db", (71.0, 74.0), 71.0),
    ("phase_margin_deg", (63.0, 61.0), 61.0),
    ("total_noise_mv", (0.21, 0.25), 0.25),
    ("supply_ua", (330.0, 310.0), 330.0),
])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_in_either_order(name, values, expected, order):
    corners = ("first", "second")
    results = {corners[index]: SimpleNamespace(**{name: values[index]}) for index in order}
    corner, value = predict.worst(results, name)
    assert value == expected
    assert corner == corners[values.index(expected)]


def test_worst_of_no_figure_fails():
    with pytest.raises(PredictError, match="no predicted figure"):
        predict.worst({"tt": SimpleNamespace(gain=1.0)}, "gain")


# OFF THE TABLE
@pytest.mark.parametrize("length, refused", [(2.0, False), (2.01, True), (0.13, False), (0.12, True)])
def test_length_at_and_past_the_table(point, length, refused):
    # The reader refuses 0.12 um itself, so the point is built here rather than read.
    sink = dataclasses.replace(point["sink"], l=length)
    changed = dataclasses.replace(point, devices={**point.devices, "sink": sink})
    lookup = predict.Lookup(spice.corners()["tt"], TABLES)
    if refused:
        with pytest.raises(PredictError, match=r"ota\.sink at tt .*outside the table's 130 to 2000 nm"):
            lookup.at_current(sink, 20e-6, 0.3)
    else:
        lookup.at_current(sink, 20e-6, 0.3)
    if length == 2.01:
        with pytest.raises(PredictError, match=r"ota\.sink"):
            predict.figures(changed, spice.corners()["tt"])


@pytest.mark.parametrize("end, scale, refused", [
    ("full", 0.999, False), ("full", 1.001, True), ("peak", 1.001, False), ("peak", 0.999, True)])
def test_current_at_and_past_the_table(point, end, scale, refused):
    # The sink at L = 2 um and VDS = 0.3 V, both on the grid, so the limits are the swept curve's own ends.
    table = gmid.load("sg13_lv_nmos", "tt", TABLES)
    branch = table.branch(2e-6, 0.3)
    density = branch["id_w"][-1] if end == "full" else branch["id_w"][0]
    current = scale * density * point["sink"].w * 1e-6
    lookup = predict.Lookup(spice.corners()["tt"], TABLES)
    if refused:
        limit = "above the table's .* at full VGS" if end == "full" else "below the table's .* at its gm/ID peak"
        with pytest.raises(PredictError, match=rf"ota\.sink at tt .*{limit}"):
            lookup.at_current(point["sink"], current, 0.3)
    else:
        found = lookup.at_current(point["sink"], current, 0.3)
        assert found.point.id_w * point["sink"].w * 1e-6 == pytest.approx(current, rel=1e-6)


def test_current_beyond_the_table_fails_and_writes_nothing(tmp_path, capsys):
    # 2 mA into the 6 um reference diode is 333 A/m, several times what L = 2 um carries at full VGS.
    path = write(tmp_path, SIZING.read_text().replace("ibias_ua = 10.0", "ibias_ua = 2000.0"))
    assert run_in(tmp_path, ["predict", str(path), "--tables", str(TABLES)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "ota.bias_reference at tt" in output.err and "above the table's" in output.err


# UNKNOWN DEVICE KIND
def test_unknown_kind_in_the_sized_point_fails(tmp_path, capsys):
    path = write(tmp_path, change(SIZING.read_text(), "sink", "kind", '"nmos_hv"'))
    assert run_in(tmp_path, ["predict", str(path), "--tables", str(TABLES)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "ota.sink.kind must be 'nmos', not 'nmos_hv'" in output.err


def test_device_kind_without_table_fails(point):
    lookup = predict.Lookup(spice.corners()["tt"], TABLES)
    with pytest.raises(PredictError, match=r"ota\.miller is a 'cmim', and only nmos, pmos have tables"):
        lookup.at_current(point["miller"], 1e-6, 0.3)


# TABLES
def tables_at_tt(folder, devices=("sg13_lv_nmos", "sg13_lv_pmos")):
    folder.mkdir()
    for device in devices:
        shutil.copy(gmid.path(device, "tt", TABLES), folder)
    return folder


def run_in(folder, argv):
    """The command with folder as the working directory, which must hold no new file afterwards."""
    before = sorted(folder.rglob("*"))
    here = os.getcwd()
    os.chdir(folder)
    try:
        code = main(argv)
    finally:
        os.chdir(here)
    assert sorted(folder.rglob("*")) == before
    return code


def test_missing_table_fails_and_writes_nothing(tmp_path, capsys):
    folder = tables_at_tt(tmp_path / "tables", devices=("sg13_lv_pmos",))
    with pytest.raises(PredictError, match="sg13_lv_nmos_tt.txt is missing"):
        predict.figures(sizing.load(SIZING), spice.corners()["tt"], folder)
    assert run_in(tmp_path, ["predict", str(SIZING), "--tables", str(folder)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "sg13_lv_nmos_tt.txt is missing" in output.err


def test_garbled_table_fails_and_writes_nothing(tmp_path, capsys):
    folder = tables_at_tt(tmp_path / "tables")
    table = gmid.path("sg13_lv_nmos", "tt", folder)
    lines = table.read_text().splitlines()
    words = lines[20].split()
    lines[20] = " ".join([words[0], "0.2x", *words[2:]])
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(PredictError, match="not a number"):
        predict.figures(sizing.load(SIZING), spice.corners()["tt"], folder)
    assert run_in(tmp_path, ["predict", str(SIZING), "--tables", str(folder)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "not a number" in output.err


# COMMAND
def test_command_prints_a_line_for_each_locked_corner(tmp_path, capsys):
    assert run_in(tmp_path, ["predict", str(SIZING), "--tables", str(TABLES)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split("|")[1].strip() for line in lines[2:3 + len(spice.corners())]]
    assert names == [*spice.corners(), "worst"]


# LOCKED ROWS
def limits_with(tmp_path, row, old, new):
    text = spice.LIMITS.read_text()
    start = text.index(f'name = "{row}"')
    end = text.index("[[", start)
    assert text.count(old, start, end) == 1, (row, old)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    return path


def test_rows_are_the_locked_ones_with_their_senses():
    found = {row.figure: (row.name, row.bound) for row in predict.rows()}
    assert found == {"dc_gain_db": ("dc_gain", "min"), "phase_margin_deg": ("phase_margin", "min"),
                     "supply_ua": ("supply_current", "max"), "settle_error_mv": ("settling", "max"),
                     "total_noise_mv": ("noise", "max"), "area_um2": ("area", "max")}


@pytest.mark.parametrize("bound, limit, inside, past", [("min", 60.0, 60.0, 59.999), ("max", 350.0, 350.0, 350.001)])
@pytest.mark.parametrize("order", [1, -1])
def test_row_just_inside_and_just_past(bound, limit, inside, past, order):
    figure = "phase_margin_deg" if bound == "min" else "supply_ua"
    row = predict.Row("row", figure, bound, limit, "")
    values = [("near", inside), ("far", inside + (1 if bound == "min" else -1))][::order]
    results = {name: SimpleNamespace(**{figure: value}) for name, value in values}
    [found] = predict.judge(results, [row])
    assert (found.corner, found.met, found.margin) == ("near", True, 0.0)
    values = [("near", inside), ("past", past)][::order]
    results = {name: SimpleNamespace(**{figure: value}) for name, value in values}
    [found] = predict.judge(results, [row])
    assert (found.corner, found.met) == ("past", False)
    assert "rows missed: row" in predict.verdict([found])


def test_area_row_is_judged_once_for_every_corner(at_tt):
    [row] = [row for row in predict.rows() if row.name == "area"]
    [found] = predict.judge({"tt": at_tt}, [row])
    assert found.corner == "every corner"
    assert found.value == pytest.approx(area.mdac(sizing.load(SIZING)).area)


@pytest.mark.parametrize("row, old, new, message", [
    ("phase_margin", "min = 60", "max = 60", "worsens as it goes to its min"),
    ("supply_current", "max = 350", "min = 350", "worsens as it goes to its max"),
    ("noise", "max = 0.4", "max = 0.4\nmin = 0.1", "min and max, not one bound"),
    ("settling", "max = 0.5", "", "neither min nor max"),
    ("dc_gain", "min = 70", 'min = "70"', "not a number"),
    ("area", 'name = "area"', 'name = "stage_area"', "no row area"),
])
def test_a_row_that_cannot_judge_its_figure_fails(tmp_path, row, old, new, message):
    with pytest.raises(PredictError, match=message):
        predict.rows(limits_with(tmp_path, row, old, new))


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(PredictError, match="no such limits file"):
        predict.rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(spice.LIMITS.read_text().replace("[[spec]]", "[[spec]", 1))
    with pytest.raises(PredictError, match="not a TOML file"):
        predict.rows(garbled)


@pytest.mark.parametrize("minimum, strict, code", [(50, False, 0), (50, True, 0), (70, False, 0), (70, True, 1)])
def test_a_missed_row_exits_one_only_when_strict(tmp_path, monkeypatch, capsys, at_tt, minimum, strict, code):
    monkeypatch.setattr(spice, "LIMITS", limits_with(tmp_path, "phase_margin", "min = 60", f"min = {minimum}"))
    monkeypatch.setattr(predict, "predict", lambda *arguments: {"tt": at_tt})
    assert predict.command(SIZING, TABLES, strict=strict) == code
    text = capsys.readouterr().out
    assert ("rows missed: phase_margin" in text) == (minimum > at_tt.phase_margin_deg)
    assert "every row met" in text or "rows missed" in text


def test_missing_limits_fail_the_command(tmp_path, monkeypatch, capsys, at_tt):
    monkeypatch.setattr(spice, "LIMITS", tmp_path / "none.toml")
    monkeypatch.setattr(predict, "predict", lambda *arguments: {"tt": at_tt})
    assert predict.command(SIZING, TABLES) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "no such limits file, so no row can be judged" in output.err


# AGREEMENT
@pytest.fixture(scope="module")
def agreement(tmp_path_factory):
    return predict.agreement(SIZING, "tt", tmp_path_factory.mktemp("agreement"))


@pytest.mark.parametrize("name", ["dc_gain_db", "gbw_mhz", "phase_margin_deg", "total_noise_mv"])
def test_agreement_at_tt(agreement, name):
    assert agreement.holds(name), agreement.table()


# OFFSET
def test_offset_sigma_near_bakgain_offset_at_tt(at_tt, point, tmp_path):
    # The same sum on ngspice's operating point. The committed point gave 3.527 mV here against 3.312 mV.
    netlist = offset.generate(point, tmp_path / "netlist")
    simulated = offset.estimate(point, netlist, netlist, spice.header(spice.corners()["tt"]), tmp_path / "tt",
                                offset.parameters())
    assert at_tt.offset_sigma_mv == pytest.approx(simulated.sigma_mv, rel=0.1)
