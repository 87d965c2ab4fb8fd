import pytest

from bakgain import crossings, spice


def test_crossings_are_not_locked_corners():
    locked = {(c.process, c.vdd, c.temp, c.res, c.cap) for c in spice.corners().values()}
    found = [(c.process, c.vdd, c.temp, c.res, c.cap) for c in crossings.CROSSINGS]
    assert len(set(found)) == len(found) == 8
    assert not locked & set(found)


def test_crossings_stay_in_the_ranges():
    for corner in crossings.CROSSINGS:
        assert corner.process in {"tt", "ss", "ff", "sf", "fs"}
        assert corner.vdd in {1.08, 1.32} and corner.temp in {0, 85}
        assert corner.res in {"typ", "bcs", "wcs"} and corner.cap in {"typ", "bcs", "wcs"}


@pytest.mark.parametrize("bound, limit, value, held", [
    ("min", 60, 60.01, True), ("min", 60, 59.99, False), ("max", 0.35, 0.349, True), ("max", 0.35, 0.351, False)])
def test_bound_just_inside_and_outside(bound, limit, value, held):
    assert crossings.holds(value, bound, limit) is held


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.run(tmp_path / "absent.spice", tmp_path / "out")


def test_missing_figure_fails(tmp_path, monkeypatch, netlist_path):
    monkeypatch.setattr(crossings, "BENCHES", ("loop",))
    with pytest.raises(crossings.CrossingError, match="cmfb.cm_error_mv"):
        crossings.measure(crossings.CROSSINGS[0], netlist_path, tmp_path)
