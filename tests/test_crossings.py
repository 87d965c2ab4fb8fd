import tomllib

import pytest

from bakgain import spice
from bakgain.benches import crossings
from conftest import ROOT

STAGE_COLUMNS = [column for column in crossings.COLUMNS if column[0] in crossings.STAGE_BENCHES]


def spec_rows():
    """{figure: (bound, limit)} of the rows at every corner, from the limits and the configuration."""
    rows = {}
    for name in ("mdac.limits.toml", "mdac.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            if "samples" in row or row.get("stretch"):
                continue
            bound = "min" if "min" in row else "max"
            rows[row["figure"]] = (bound, row[bound])
    return rows


def figures(**changed):
    found = {(bench, name): 0.1 for bench, name, *_ in crossings.COLUMNS}
    found.update({("loop", "dc_gain_db"): 80, ("loop", "phase_margin_deg"): 65, ("saturation", "saturation_margin_mv"): 20,
                  ("saturation", "device"): "psource_p", ("residue", "sequence"): "zero"})
    found.update({tuple(key.split(".")): value for key, value in changed.items()})
    return found


# CROSSINGS
def test_crossings_are_not_locked_corners():
    locked = {(c.process, c.vdd, c.temp, c.res, c.cap) for c in spice.corners().values()}
    found = [(c.process, c.vdd, c.temp, c.res, c.cap) for c in crossings.CROSSINGS]
    assert len(set(found)) == len(found) == 11
    assert not locked & set(found)


def test_crossings_stay_in_the_ranges():
    for corner in crossings.CROSSINGS:
        assert corner.process in {"tt", "ss", "ff", "sf", "fs"}
        assert corner.vdd in {1.08, 1.32} and corner.temp in {0, 85}
        assert corner.res in {"typ", "bcs", "wcs"} and corner.cap in {"typ", "bcs", "wcs"}


def test_every_locked_corner_has_its_passives_crossed():
    crossed = {"bcs": "wcs", "wcs": "bcs"}
    found = {(c.process, c.vdd, c.temp, c.res, c.cap) for c in crossings.CROSSINGS}
    for corner in spice.corners().values():
        if corner.res in crossed:
            assert (corner.process, corner.vdd, corner.temp, crossed[corner.res], crossed[corner.cap]) in found, corner.name


# BOUNDS
def test_columns_hold_the_rows_limits():
    rows = spec_rows()
    for bench, name, title, bound, limit in crossings.COLUMNS:
        if bound is not None:
            assert rows[f"{bench}.{name}"] == (bound, limit), title


@pytest.mark.parametrize("bound, limit, value, held", [
    ("min", 60, 60.01, True), ("min", 60, 59.99, False), ("max", 0.35, 0.349, True), ("max", 0.35, 0.351, False)])
def test_bound_just_inside_and_outside(bound, limit, value, held):
    assert crossings.holds(value, bound, limit) is held


@pytest.mark.parametrize("bench, name, title, bound, limit", STAGE_COLUMNS, ids=[column[1] for column in STAGE_COLUMNS])
def test_stage_column_just_inside_and_past(bench, name, title, bound, limit):
    assert bound == "max"
    inside = crossings.table({corner.name: figures(**{f"{bench}.{name}": limit * 0.999}) for corner in crossings.CROSSINGS})
    past = crossings.table({corner.name: figures(**{f"{bench}.{name}": limit * 1.001}) for corner in crossings.CROSSINGS})
    assert "miss" not in inside
    assert past.count("miss") == len(crossings.CROSSINGS)


# SHORT FORM
def test_worst_of_the_short_form():
    runs = {"zero": {"settle_error_mv": 0.2, "residue_error_mv": 0.4, "recycled_error_mv": 0.8},
            "forced_minus": {"settle_error_mv": 0.3, "residue_error_mv": 0.01, "recycled_error_mv": 0.4}}
    worst, sequence = crossings.worst_sequence(runs)
    assert worst == {"settle_error_mv": 0.3, "residue_error_mv": 0.4, "recycled_error_mv": 0.8}
    assert sequence == "forced_minus"


def test_worst_of_the_short_form_in_the_other_order():
    runs = {"forced_minus": {"settle_error_mv": 0.2, "residue_error_mv": 0.01, "recycled_error_mv": 0.8},
            "zero": {"settle_error_mv": 0.3, "residue_error_mv": 0.4, "recycled_error_mv": 0.4}}
    worst, sequence = crossings.worst_sequence(runs)
    assert worst == {"settle_error_mv": 0.3, "residue_error_mv": 0.4, "recycled_error_mv": 0.8}
    assert sequence == "zero"


def test_short_form_sequences_are_the_benchs():
    from bakgain.benches import stage

    names = stage.sequences(stage.RESIDUE.read_text())["names"]
    assert set(crossings.SEQUENCES) <= set(names)


@pytest.mark.parametrize("runs", [{}, {"zero": {"settle_error_mv": 0.2, "residue_error_mv": 0.4}},
                                  {"zero": {"settle_error_mv": float("nan"), "residue_error_mv": 0.4, "recycled_error_mv": 0.8}}],
                         ids=["no sequence", "no recycled_error", "nan settling"])
def test_short_form_without_a_figure_fails(runs):
    with pytest.raises(crossings.CrossingError):
        crossings.worst_sequence(runs)


# MISSING INPUTS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.run(tmp_path / "absent.spice", tmp_path / "out")


def test_missing_stage_netlist_fails(tmp_path, netlist_path):
    with pytest.raises(crossings.CrossingError, match="absent.spice: no such netlist"):
        crossings.run(netlist_path, tmp_path / "out", tmp_path / "absent.spice")


def test_stage_without_its_cell_fails(tmp_path, netlist_path):
    from bakgain.benches import stage

    garbled = tmp_path / "mdac.spice"
    garbled.write_text("* no stage here\nr1 a b 1k\n")
    with pytest.raises(stage.StageError, match="defines no mdac"):
        crossings.run(netlist_path, tmp_path / "out", garbled)


def test_missing_figure_fails(tmp_path, monkeypatch, netlist_path):
    monkeypatch.setattr(crossings, "BENCHES", ("loop",))
    monkeypatch.setattr(crossings, "STAGE_BENCHES", ())
    with pytest.raises(crossings.CrossingError, match="cmfb.cm_error_mv"):
        crossings.measure(crossings.CROSSINGS[0], netlist_path, tmp_path / "stage.spice", tmp_path)


def test_missing_stage_figure_fails(tmp_path, monkeypatch, netlist_path, mdac_netlist_path):
    op_amp = {key: value for key, value in figures().items() if key[0] not in crossings.STAGE_BENCHES}
    monkeypatch.setattr(crossings, "op_amp", lambda *_: op_amp)
    monkeypatch.setattr(crossings, "STAGE_BENCHES", ("noise",))
    stage_netlist = crossings.stage_netlist(netlist_path, mdac_netlist_path, tmp_path)
    with pytest.raises(crossings.CrossingError, match=r"no figure residue\.settle_error_mv, residue\.residue_error_mv, residue\.recycled_error_mv$"):
        crossings.measure(crossings.CROSSINGS[0], netlist_path, stage_netlist, tmp_path)
