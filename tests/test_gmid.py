import math
import shutil

import numpy as np
import pytest

from bakgain import gmid, requirements, spice
from bakgain.__main__ import main
from bakgain.gmid import TableError, sweep
from conftest import ROOT

TABLES = ROOT / "build" / "gmid"
SMALL = ROOT / "tests" / "cases" / "gmid"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.fixture(scope="session")
def tables():
    if not (TABLES / "ready").is_file():
        pytest.fail(f"{TABLES} is not built: run make tables first")
    return TABLES


def small(tmp_path, text=None):
    """The hand-made table in tests/cases, or a changed copy of it."""
    target = tmp_path / "sg13_lv_nmos_tt.txt"
    target.write_text(text if text is not None else (SMALL / "sg13_lv_nmos_tt.txt").read_text())
    return gmid.load("sg13_lv_nmos", "tt", tmp_path)


def replace(text, old, new, count=1):
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


# SECOND SIMULATION
def operating_point(device, vgs, vds, length, folder):
    """One device biased at |VGS| and |VDS| with VSB = 0. The PMOS has its source and bulk at 1.2 V."""
    top = 1.2 if device == "sg13_lv_pmos" else 0.0
    sign = -1 if device == "sg13_lv_pmos" else 1
    names = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
    deck = "\n".join([
        "table point",
        f"vs s 0 {top}",
        f"vg g 0 {top + sign * vgs}",
        f"vd d 0 {top + sign * vds}",
        f"xm1 d g s s {device} w=5u l={length * 1e6:g}u ng=1",
        ".control",
        "op",
        *(f"let {name} = @n.xm1.n{device}[{name}]" for name in names),
        *(f'echo "{name} = $&{name}"' for name in names),
        ".endc",
        ".end",
    ])
    return spice.run(deck, spice.corners()["tt"], folder)


@pytest.mark.parametrize("device", DEVICES)
def test_point_against_operating_point(tables, tmp_path, device):
    point = gmid.load(device, "tt", tables).at(12, 0.5e-6, 0.6)
    op = operating_point(device, point.vgs, 0.6, 0.5e-6, tmp_path)
    gate = op["cgg"] + op["cgsol"] + op["cgdol"]
    assert op["ids"] > 0 and op["gm"] > 0
    assert op["gm"] / op["ids"] == pytest.approx(12, rel=0.01)
    assert op["ids"] / 5e-6 == pytest.approx(point.id_w, rel=0.01)
    assert op["gm"] / op["gds"] == pytest.approx(point.gm_gds, rel=0.01)
    assert op["gm"] / (2 * math.pi * gate) == pytest.approx(point.ft, rel=0.01)


def test_table_against_the_kit_notes(tables):
    # IHP SG13G2 notes, ngspice, at |VDS| = 0.6 V, W = 5 um, 27 C and gm/ID = 12
    notes = [
        ("sg13_lv_nmos", 0.13e-6, 0.54, 17.6, 15.9e9),
        ("sg13_lv_nmos", 0.3e-6, 0.42, 22.6, 6.5e9),
        ("sg13_lv_nmos", 1e-6, 0.36, 32.6, 0.88e9),
        ("sg13_lv_pmos", 0.13e-6, 0.53, 17.7, 9.1e9),
        ("sg13_lv_pmos", 0.3e-6, 0.50, 61.5, 1.8e9),
        ("sg13_lv_pmos", 1e-6, 0.48, 160, 0.21e9),
    ]
    for device, length, vgs, gain, ft in notes:
        point = gmid.load(device, "tt", tables).at(12, length, 0.6)
        assert point.vgs == pytest.approx(vgs, abs=0.01), (device, length)
        assert point.gm_gds == pytest.approx(gain, rel=0.02), (device, length)
        assert point.ft == pytest.approx(ft, rel=0.03), (device, length)


def test_solver_fastest_device(tables):
    # The solver refuses a closed loop faster than the fastest device, taken from the notes before the tables were built.
    fastest = max(gmid.load(device, "tt", tables).at(12, gmid.LENGTHS[0], 0.6).ft for device in DEVICES)
    assert fastest == pytest.approx(requirements.FASTEST_FT_HZ, rel=0.01)


@pytest.mark.parametrize("device", DEVICES)
def test_gm_against_finite_difference(tables, device):
    curve = gmid.load(device, "tt", tables).curve(0.5e-6, 0.6)
    slope = np.gradient(curve["id_w"], curve["vgs"])
    gm_w = curve["gm_id"] * curve["id_w"]
    chosen = (curve["gm_id"] > 4) & (curve["gm_id"] < 25)
    assert chosen.sum() > 20
    assert np.allclose(slope[chosen][1:-1], gm_w[chosen][1:-1], rtol=0.02)


def test_pmos_magnitudes(tables):
    table = gmid.load("sg13_lv_pmos", "tt", tables)
    for length in gmid.LENGTHS:
        for vds in (0.2, 0.6):
            curve = table.curve(length, vds)
            assert np.all(curve["vgs"] >= 0) and curve["vgs"][-1] == pytest.approx(1.2)
            assert np.all(curve["id_w"] > 0) and np.all(np.diff(curve["id_w"]) > 0)
            assert np.all(curve["vth"] > 0) and np.all(curve["vdsat"] > 0)
            assert np.all(curve["ft"] > 0) and np.all(curve["cgg_w"] > 0) and np.all(curve["cdd_w"] > 0)


@pytest.mark.parametrize("device", DEVICES)
def test_every_corner_loads(tables, device):
    for name, corner in spice.corners().items():
        table = gmid.load(device, name, tables)
        assert float(table.header["vdd"]) == corner.vdd
        assert table.lengths == [round(length * 1e9) for length in gmid.LENGTHS]
        assert table.drain_voltages == [round(vds * 1e3) for vds in gmid.DRAIN_VOLTAGES]
        assert table.at(12, 0.5e-6, 0.4).vgs > 0


# INTERPOLATION BY HAND
def test_interpolation_by_hand(tmp_path):
    # Halfway along gm/ID, halfway in VDS, and at the geometric mean of 200 nm and 800 nm. Voltages mix
    # linearly, power-law quantities as geometric means.
    point = small(tmp_path).at(12.5, 400e-9, 0.3)
    assert point.vgs == pytest.approx((0.45 + 0.35) / 2)
    assert point.vth == pytest.approx((0.29 + 0.19) / 2)
    assert point.id_w == pytest.approx(math.sqrt(3 * 0.75))
    assert point.gm_gds == pytest.approx(math.sqrt(math.sqrt(10 * 20) * math.sqrt(40 * 80)))
    assert point.ft == pytest.approx(1e9)
    assert (point.gm_id, point.l, point.vds) == (12.5, 400e-9, 0.3)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_kept_branch_reads_as_numpy_interpolation(tables, device):
    table = gmid.load(device, "tt", tables)
    branch = table.branch(0.5e-6, 0.4)
    rising = branch["gm_id"][::-1]
    for gm_id in (rising[0], rising[1], (rising[3] + rising[4]) / 2, 12.0, rising[-1]):
        for _ in range(2):
            found = table.on_curve(gm_id, 500, 400)
            for column, values in branch.items():
                assert found[column] == pytest.approx(np.interp(gm_id, rising, values[::-1]), rel=1e-12, abs=1e-30), column


def test_grid_point_is_the_curve(tmp_path):
    point = small(tmp_path).at(15, 200e-9, 0.4)
    assert (point.vgs, point.id_w, point.gm_gds) == pytest.approx((0.4, 2, 20))


def test_branch_starts_at_the_greatest_gm_id(tmp_path):
    text = (SMALL / "sg13_lv_nmos_tt.txt").read_text()
    peak_first = small(tmp_path, text).at(17.5, 200e-9, 0.2)
    assert peak_first.vgs == pytest.approx(0.35)

    peak_second = replace(text, "2e-07 0.2 0.3 1 20", "2e-07 0.2 0.3 1 8")
    peak_second = replace(peak_second, "2e-07 0.2 0.4 2 15", "2e-07 0.2 0.4 2 20")
    peak_second = replace(peak_second, "2e-07 0.2 0.5 4 10", "2e-07 0.2 0.5 4 15")
    assert small(tmp_path, peak_second).at(17.5, 200e-9, 0.2).vgs == pytest.approx(0.45)


def test_gm_id_rising_above_its_peak_fails(tmp_path):
    text = replace((SMALL / "sg13_lv_nmos_tt.txt").read_text(), "2e-07 0.2 0.5 4 10", "2e-07 0.2 0.5 4 16")
    with pytest.raises(TableError, match="does not fall steadily"):
        small(tmp_path, text).at(12, 200e-9, 0.2)


# OFF THE TABLE
@pytest.mark.parametrize("gm_id, length, vds, message", [
    (20.001, 200e-9, 0.2, "above the table's 20.00"),
    (4.999, 200e-9, 0.2, "below the table's 5.00"),
    (12, 199e-9, 0.2, "L = 199"),
    (12, 801e-9, 0.2, "L = 801"),
    (12, 200e-9, 0.199, "VDS = 199"),
    (12, 200e-9, 0.401, "VDS = 401"),
])
def test_just_off_the_table_fails(tmp_path, gm_id, length, vds, message):
    table = small(tmp_path)
    with pytest.raises(TableError, match=message):
        table.at(gm_id, length, vds)


@pytest.mark.parametrize("gm_id, length, vds", [(20, 200e-9, 0.2), (5, 800e-9, 0.4)])
def test_table_edges_hold(tmp_path, gm_id, length, vds):
    assert small(tmp_path).at(gm_id, length, vds).gm_id == gm_id


def test_off_table_on_the_kit(tables):
    table = gmid.load("sg13_lv_nmos", "tt", tables)
    for gm_id, length, vds in [(40, 0.5e-6, 0.6), (12, 0.1e-6, 0.6), (12, 3e-6, 0.6), (12, 0.5e-6, 0.05), (12, 0.5e-6, 0.9)]:
        with pytest.raises(TableError):
            table.at(gm_id, length, vds)


# BAD TABLE FILES
@pytest.mark.parametrize("old, new, message", [
    ("2e-07 0.2 0.4 2 15", "2e-07 0.2 0.4 x 15", "not a number"),
    ("2e-07 0.2 0.4 2 15 10", "2e-07 0.2 0.4 2 15", "10 values"),
    ("2e-07 0.2 0.4 2 15", "2e-07 0.2 0.4 nan 15", "not finite"),
    ("2e-07 0.2 0.4 2", "2e-07 0.2 0.2 2", "VGS does not rise"),
    ("# kit = ihp-sg13g2", "# kit = nokit", "made for kit nokit"),
    ("# kit = ihp-sg13g2\n", "", "header lacks kit"),
    ("# corner = tt", "# corner = ss_hot", "not sg13_lv_nmos at tt"),
    ("# width = 5e-06", "# wide = 5e-06", "unknown header line"),
    ("l vds vgs id_w", "l vds id_w vgs", "columns"),
    ("8e-07 0.4 0.4 1 10 80 2.5e+08 1e-09 1e-09 0.18 0.1\n8e-07 0.4 0.5 2 5 80 2.5e+08 1e-09 1e-09 0.18 0.1\n", "",
     "has 2 points"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = replace((SMALL / "sg13_lv_nmos_tt.txt").read_text(), old, new)
    with pytest.raises(TableError, match=message):
        small(tmp_path, text)


def test_table_without_rows_fails(tmp_path):
    text = "".join(line + "\n" for line in (SMALL / "sg13_lv_nmos_tt.txt").read_text().splitlines()[:8])
    with pytest.raises(TableError, match="no rows"):
        small(tmp_path, text)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        gmid.load("sg13_lv_nmos", "tt", tmp_path)


def test_unknown_device_fails(tables):
    with pytest.raises(TableError, match="no table for device"):
        gmid.load("sg13_hv_nmos", "tt", tables)


def test_wrong_kit_fails(tables, tmp_path, capsys):
    with pytest.raises(TableError, match="not nokit"):
        gmid.load("sg13_lv_nmos", "tt", tables, kit="nokit")
    assert main(["tables", "--kit", "nokit", "--output", str(tmp_path / "tables")]) == 2
    assert "not nokit" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


# SWEEP FILES
@pytest.fixture
def sweep_file(tables):
    return (tables / "runs" / "sg13_lv_pmos_tt_500nm" / "sweep.txt").read_text()


def read_sweep(text):
    return sweep.read(text, "sg13_lv_pmos", spice.corners()["tt"], 0.5e-6, "sweep.txt")


def test_sweep_file_reads(sweep_file):
    rows = read_sweep(sweep_file)
    assert len(rows) == len(gmid.DRAIN_VOLTAGES) * 121
    assert all(row[1] > 0 and row[2] >= 0 for row in rows)


def test_garbled_sweep_fails(sweep_file):
    lines = sweep_file.splitlines()
    with pytest.raises(TableError, match="empty"):
        read_sweep("")
    with pytest.raises(TableError, match="columns"):
        read_sweep("\n".join([lines[0].replace("[gds]", "[gdss]"), *lines[1:]]))
    with pytest.raises(TableError, match="not a number"):
        read_sweep("\n".join([*lines[:5], lines[5].replace("e", "x", 1), *lines[6:]]))
    with pytest.raises(TableError, match="garbled row"):
        read_sweep("\n".join([*lines[:5], " ".join(lines[5].split()[:-1]), *lines[6:]]))
    with pytest.raises(TableError, match="points by VDS"):
        read_sweep("\n".join(lines[:-1]))


def test_pmos_current_of_the_wrong_sign_fails():
    raw = {"v(d)": -0.6, "v(g)": -0.5, "ids": -1e-5, "gm": 1e-4, "gds": 1e-6, "cgg": 1e-15, "cgsol": 1e-15,
           "cgdol": 1e-15, "cdd": 0.0, "cjd": 1e-15, "vth": 0.4, "vdss": 0.1}
    with pytest.raises(TableError, match="not a positive magnitude"):
        sweep.quantities("sg13_lv_pmos", raw)
    row = sweep.quantities("sg13_lv_pmos", dict(raw, ids=1e-5))
    assert (row["vds"], row["vgs"], row["gm_id"]) == pytest.approx((0.6, 0.5, 10))
