import math
import re
from dataclasses import dataclass

import pytest

from bakgain import spice
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "conversion.sp"
CORNERS = ("tt", "ss_hot")
CYCLES = 10
REFERENCE = 0.5
CLIMB_MV = 5
COLUMNS = ("code", "ideal_v", "residue_error_mv", "summing_cm_v", "tail_margin_mv")
PLATE_RESAMPLE = re.compile(r"(?m)^(xplate_resample_[pn]_[np]mos\n\+ inner_[pn] preb? )vcmi ")
MARGIN_MEASURE = "meas tran tail_margin_value min tail_margin from=$&amplify_start to=$&amplify_end"
MARGIN_ECHO = 'echo cycle_{$index}_tail_margin_mv = "$&margin"'


class ReadingError(Exception):
    pass


@dataclass(frozen=True)
class Conversion:
    rows: list
    least_margin_mv: float
    highest_cm_v: float

    @property
    def climb_mv(self):
        return 1000 * (self.rows[-1]["summing_cm_v"] - self.rows[0]["summing_cm_v"])

    def table(self):
        lines = ["cycle code ideal_v residue_error_mv summing_cm_v tail_margin_mv"]
        for cycle, row in enumerate(self.rows, 1):
            lines.append(f"{cycle} {row['code']:+.0f} {row['ideal_v']:+.4f} {row['residue_error_mv']:+.3f} "
                         f"{row['summing_cm_v']:.4f} {row['tail_margin_mv']:.1f}")
        return "\n".join(lines)


def read(figures):
    """Every cycle's figures, refused when one is missing or the deck's least and highest disagree with them."""
    def figure(name):
        if name not in figures:
            raise ReadingError(f"the conversion printed no {name}")
        return figures[name]

    rows = [{column: figure(f"cycle_{cycle}_{column}") for column in COLUMNS} for cycle in range(1, CYCLES + 1)]
    for cycle, row in enumerate(rows, 1):
        if row["code"] not in (-1, 0, 1):
            raise ReadingError(f"cycle {cycle} has code {row['code']:g}")
    least = figure("least_tail_margin_mv")
    highest = figure("highest_summing_cm_v")
    if not math.isclose(least, min(row["tail_margin_mv"] for row in rows), abs_tol=1e-3):
        raise ReadingError(f"least_tail_margin_mv = {least:g} is not the least of the cycles")
    if not math.isclose(highest, max(row["summing_cm_v"] for row in rows), abs_tol=1e-6):
        raise ReadingError(f"highest_summing_cm_v = {highest:g} is not the highest of the cycles")
    return Conversion(rows, least, highest)


def in_range(conversion):
    return conversion.least_margin_mv >= 0


def climbs(conversion):
    return abs(conversion.climb_mv) > CLIMB_MV


def convert(deck, corner, folder, ota, stage):
    return spice.run(deck, spice.corners()[corner], folder, [ota, stage])


def synthetic(margins, cms, **changes):
    figures = {}
    for cycle, (margin, cm) in enumerate(zip(margins, cms), 1):
        figures.update({f"cycle_{cycle}_code": 0, f"cycle_{cycle}_ideal_v": 0.1, f"cycle_{cycle}_residue_error_mv": 0.1,
                        f"cycle_{cycle}_summing_cm_v": cm, f"cycle_{cycle}_tail_margin_mv": margin})
    figures.update(least_tail_margin_mv=min(margins), highest_summing_cm_v=max(cms))
    figures.update(changes)
    return figures


@pytest.fixture(scope="module")
def conversions(tmp_path_factory, netlist_path, mdac_netlist_path):
    done = {}

    def conversion(corner):
        if corner not in done:
            folder = tmp_path_factory.mktemp(f"conversion_{corner}")
            done[corner] = read(convert(CASE.read_text(), corner, folder, netlist_path, mdac_netlist_path))
        return done[corner]
    return conversion


# DESIGN
@pytest.mark.parametrize("corner", CORNERS)
def test_codes_follow_the_ideal_residue(conversions, corner):
    residue = float(re.search(r"(?m)^\.param input=(\S+)$", CASE.read_text())[1])
    codes = []
    for row in conversions(corner).rows:
        code = 1 if residue > REFERENCE / 4 else -1 if residue < -REFERENCE / 4 else 0
        residue = 2 * residue - code * REFERENCE
        codes.append(code)
        assert row["code"] == code
        assert row["ideal_v"] == pytest.approx(residue, abs=1e-6)
    assert set(codes) == {-1, 0, 1}


@pytest.mark.parametrize("corner", CORNERS)
def test_input_pair_stays_in_range(conversions, corner):
    conversion = conversions(corner)
    assert in_range(conversion), conversion.table()


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=(
        "at tt the summing cm settles 27 to 28 mV above its cycle-1 value, 12 to 15 mV above vcmi. The output cm sits "
        "20 mV below vcm, and C1's outer plate carries that step onto the summing node from resample to amplify"))),
    "ss_hot",
])
def test_summing_cm_does_not_climb(conversions, corner):
    conversion = conversions(corner)
    assert not climbs(conversion), conversion.table()


# PLANTED RESAMPLE TO VCM
@pytest.mark.parametrize("corner", CORNERS)
def test_resample_to_vcm_climbs_out_of_range(tmp_path, netlist_path, mdac_netlist_path, corner):
    text, count = PLATE_RESAMPLE.subn(r"\1vcm ", mdac_netlist_path.read_text())
    assert count == 4
    planted = tmp_path / "mdac.spice"
    planted.write_text("* Deliberate test bug: C1's inner plate resamples to vcm, not vcmi (review R1).\n" + text)
    conversion = read(convert(CASE.read_text(), corner, tmp_path / "run", netlist_path, planted))
    cms = [row["summing_cm_v"] for row in conversion.rows]
    assert all(1000 * (later - earlier) > CLIMB_MV for earlier, later in zip(cms[:3], cms[1:4])), conversion.table()
    assert climbs(conversion), conversion.table()
    assert not in_range(conversion), conversion.table()


# BROKEN DECKS
def test_broken_measure_fails(tmp_path, netlist_path, mdac_netlist_path):
    _, _, body = CASE.read_text().partition("\n")
    assert MARGIN_MEASURE in body
    deck = "Deliberate test bug: the tail margin reads a vector that does not exist\n" + \
        body.replace(MARGIN_MEASURE, "meas tran tail_margin_value min nothing from=$&amplify_start to=$&amplify_end")
    with pytest.raises(spice.SimulationError):
        convert(deck, "tt", tmp_path, netlist_path, mdac_netlist_path)


def test_garbled_figure_is_refused(tmp_path, netlist_path, mdac_netlist_path):
    _, _, body = CASE.read_text().partition("\n")
    assert MARGIN_ECHO in body
    deck = "Deliberate test bug: each cycle's tail margin prints with its unit\n" + \
        body.replace(MARGIN_ECHO, MARGIN_ECHO + "mV")
    figures = convert(deck, "tt", tmp_path, netlist_path, mdac_netlist_path)
    with pytest.raises(ReadingError, match="cycle_1_tail_margin_mv"):
        read(figures)


# READER
MARGINS = [300.0, 290.0, 282.0, 277.0, 274.0, 273.0, 272.5, 272.0, 271.8, 271.7]
CMS = [0.2844, 0.2983, 0.3049, 0.3083, 0.3100, 0.3108, 0.3111, 0.3113, 0.3114, 0.3115]


@pytest.mark.parametrize("name", ["cycle_4_summing_cm_v", "cycle_10_tail_margin_mv", "least_tail_margin_mv",
                                  "highest_summing_cm_v"])
def test_missing_figure_is_refused(name):
    figures = synthetic(MARGINS, CMS)
    del figures[name]
    with pytest.raises(ReadingError, match=name):
        read(figures)


def test_code_out_of_range_is_refused():
    with pytest.raises(ReadingError, match="cycle 3"):
        read(synthetic(MARGINS, CMS, cycle_3_code=2))


@pytest.mark.parametrize("margins", [MARGINS, MARGINS[::-1]])
def test_least_margin_that_is_not_least_is_refused(margins):
    with pytest.raises(ReadingError, match="least_tail_margin_mv"):
        read(synthetic(margins, CMS, least_tail_margin_mv=max(margins[0], margins[-1])))


@pytest.mark.parametrize("cms", [CMS, CMS[::-1]])
def test_highest_cm_that_is_not_highest_is_refused(cms):
    with pytest.raises(ReadingError, match="highest_summing_cm_v"):
        read(synthetic(MARGINS, cms, highest_summing_cm_v=min(cms[0], cms[-1])))


@pytest.mark.parametrize("least, held", [(-0.01, False), (0.01, True)])
def test_margin_just_past_zero(least, held):
    margins = [least, *MARGINS[1:]]
    assert in_range(read(synthetic(margins, CMS))) is held


@pytest.mark.parametrize("last, climbing", [(0.285 + 0.00501, True), (0.285 + 0.00499, False),
                                            (0.285 - 0.00501, True), (0.285 - 0.00499, False)])
def test_climb_just_past_its_limit(last, climbing):
    cms = [0.285, *CMS[1:-1], last]
    assert climbs(read(synthetic(MARGINS, cms))) is climbing
