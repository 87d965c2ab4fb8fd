import json
import os
import re
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from bakgain.benches.wiring import STAGE_NETS, mismatch, stage
from bakgain.layout import ota, tech
from bakgain.layout.mdac import asymmetry
from bakgain.netlist import read
from bakgain.sizing import load
from bakgain.sizing.constraints import with_wiring
from conftest import ROOT, SIZING
from test_layout import labels_on_metal

GENERATOR = ROOT / "bakgain" / "layout" / "mdac.py"
MIRROR_SCRIPT = ROOT / "tests" / "cases" / "mirror_wiring.py"
CAPACITORS = ("c1", "c2", "c3", "c4")
DUMMY = "dummy"

# GDS layers
MIM = (36, 0)
LABEL_DATATYPE = 25
ACTIV, GATPOLY, PSD = (1, 0), (5, 0), (14, 0)
CONDUCTORS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
              "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}

# The drawn stage's cell that holds the array
ARRAY_CELL = "array_band"

# MIM capacitance as the fault test merges it, per um2 of area and per um of perimeter
MIM_AREA_F = 1.5e-15
MIM_PERIMETER_F = 40e-18

# Percent of its twin's that a net's extracted wiring may differ by
WIRING_MATCH_PCT = 5.0


class GdsError(Exception):
    pass


# RUNNING KLAYOUT
def klayout(script, cwd=ROOT, **values):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    # Own temp folder, as in the Makefile: the kit's PCell library writes a fixed file there.
    with tempfile.TemporaryDirectory() as temporary:
        environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", TMPDIR=temporary)
        return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=600)


def draw(output, sizing, netlist, ota_netlist, generator=GENERATOR):
    """Run the stage's layout generator, from the root of the tree that holds it."""
    return klayout(generator, cwd=Path(generator).resolve().parents[2], sizing=sizing, netlist=netlist,
                   ota_netlist=ota_netlist, output=output)


def with_units(text, counts):
    """The sizing text with [mdac.units] giving counts, {capacitor: sub-units}."""
    head = text.index("[mdac.units]\n")
    end = text.index("\n\n", head)
    block = text[head:end]
    for name, count in counts.items():
        block, found = re.subn(rf"^{name} = \d+$", f"{name} = {count}", block, flags=re.M)
        assert found == 1, f"[mdac.units] has no single line for {name}"
    return text[:head] + block + text[end:]


# READING THE GDS
def read_gds(path, cell="mdac"):
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise GdsError(f"{path}: no cell {cell}")
    return layout, layout.cell(cell)


def placed_box(layout, top, name):
    """The box of the one placement of cell name under top, in top's coordinates."""
    if not layout.has_cell(name):
        raise GdsError(f"no cell {name} under {top.name}")
    walk = db.RecursiveInstanceIterator(layout, top)
    walk.targets = [layout.cell(name).cell_index()]
    boxes = []
    while not walk.at_end():
        placement = walk.dtrans() * walk.current_inst_element().inst().dcplx_trans
        boxes.append(layout.cell(name).dbbox().transformed(placement))
        walk.next()
    if len(boxes) != 1:
        raise GdsError(f"{top.name} places {name} {len(boxes)} times, not once")
    return boxes[0]


def mim_boxes(layout, top):
    boxes = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).each():
        if not polygon.is_box():
            raise GdsError(f"a MIM that is no rectangle at {polygon.bbox().to_dtype(layout.dbu)}")
        boxes.append(polygon.bbox().to_dtype(layout.dbu))
    return boxes


def close(a, b):
    return abs(a - b) < tech.DBU / 2


def mim_sizes(path):
    """Counter of (w, l) in um of every MIM in the stage, w along x."""
    layout, top = read_gds(path)
    return Counter((round(box.width(), 3), round(box.height(), 3)) for box in mim_boxes(layout, top))


def gate_fingers(path):
    """Counter of (kind, l, finger width) in um of every gate, a GatPoly over Activ region.

    A gate under pSD is pmos.
    """
    layout, top = read_gds(path)

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    gates, implant = region(ACTIV) & region(GATPOLY), region(PSD)
    found = Counter()
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        kind = "pmos" if db.Region(polygon).interacting(implant).count() else "nmos"
        found[(kind, round(box.width(), 3), round(box.height(), 3))] += 1
    return found


@dataclass
class Group:
    """Array units whose plates share a top net and a bottom net, named by label where one is."""
    boxes: list
    nets: tuple
    dummy: bool
    side: str
    feeds_amplifier: bool


def unit_groups(path, width, length=None):
    """The array's units of the given width, and length unless it is None, grouped by plate nets.

    Each unit's top plate is the TopMetal1 over its MIM and its bottom plate the Metal5 under
    it, followed through the metals and vias of the flattened stage. A group's side is where
    its nets' Metal1 outside the op-amp lies, left for p. A group feeds the op-amp where one of
    its nets reaches Metal1 inside it, as a summing node reaches the input gates.
    """
    layout, top = read_gds(path)
    array = placed_box(layout, top, ARRAY_CELL)
    amplifier = placed_box(layout, top, ota.CELL)
    layout.flatten(top.cell_index(), -1, True)

    # Nets
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    order = list(CONDUCTORS)
    for name in order:
        extractor.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name, (number, _) in CONDUCTORS.items():
        if not name.startswith("Via") and name != "TopVia1":
            extractor.connect(layers[name], extractor.make_text_layer(layout.layer(number, LABEL_DATATYPE), f"{name} labels"))
    extractor.extract_netlist()

    # Units
    found = {}
    for box in mim_boxes(layout, top):
        if not array.contains(box.center()) or not close(box.width(), width):
            continue
        if length is not None and not close(box.height(), length):
            continue
        top_net = extractor.probe_net(layers["TopMetal1"], box.center())
        bottom_net = extractor.probe_net(layers["Metal5"], box.center())
        if top_net is None or bottom_net is None:
            raise GdsError(f"{path}: the unit at {box} has no {'top' if top_net is None else 'bottom'} plate")
        key = (top_net.cluster_id, bottom_net.cluster_id)
        found.setdefault(key, ([top_net, bottom_net], []))[1].append(box)
    if not found:
        raise GdsError(f"{path}: no MIM {width:g} um wide in {ARRAY_CELL}")

    # Sides
    inside = db.Region(amplifier.to_itype(layout.dbu))
    groups = []
    for (top_id, bottom_id), (nets, boxes) in sorted(found.items()):
        metal1 = db.Region()
        for net in nets:
            metal1 += extractor.shapes_of_net(net, layers["Metal1"], True)
        outside = metal1 - inside
        middle = outside.bbox().to_dtype(layout.dbu).center().x if not outside.is_empty() else 0.0
        dummy = top_id == bottom_id
        if not dummy and abs(middle) < tech.GRID:
            raise GdsError(f"{path}: the nets of the unit at {boxes[0]} reach no switch off the centre line")
        groups.append(Group(boxes, tuple(net.expanded_name() for net in nets), dummy, "p" if middle < 0 else "n",
                            not (metal1 & inside).is_empty()))
    return groups


def named(groups):
    """{name: Group} with c1 to c4 and the dummies.

    C2 and C4 are the feedback capacitors, whose top plates are the summing nodes at the
    op-amp's inputs. C1 and C2 are the p side's.
    """
    found = {}
    for group in groups:
        if group.dummy:
            name = DUMMY
        else:
            name = {("p", False): "c1", ("p", True): "c2", ("n", False): "c3", ("n", True): "c4"}[(group.side, group.feeds_amplifier)]
        if name in found:
            raise GdsError(f"two groups of units look like {name}")
        found[name] = group
    return found


def centroid(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def capacitance(box):
    return MIM_AREA_F * box.width() * box.height() + MIM_PERIMETER_F * 2 * (box.width() + box.height())


def merged(path, width):
    """{capacitor: F} of c1 to c4, the sum over each one's units of the given width."""
    return {name: sum(capacitance(box) for box in group.boxes) for name, group in named(unit_groups(path, width)).items()
            if name != DUMMY}


# SIZED POINTS
@dataclass(frozen=True)
class Point:
    sizing: Path
    netlist: Path
    ota_netlist: Path
    gds: Path


def built(result):
    # A failed view fails the fixture with no AssertionError, so that no listed miss takes it for its own.
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, result.args))}: {result.stderr}")


@pytest.fixture(scope="module")
def committed(tmp_path_factory, mdac_netlist_path, netlist_path):
    gds = tmp_path_factory.mktemp("committed") / "mdac.gds"
    built(draw(gds, SIZING, mdac_netlist_path, netlist_path))
    return Point(SIZING, mdac_netlist_path, netlist_path, gds)


@pytest.fixture(scope="module")
def sixteen(tmp_path_factory, hdl_python):
    folder = tmp_path_factory.mktemp("sixteen")
    sizing = folder / "sizing.toml"
    sizing.write_text(with_units(SIZING.read_text(), {name: 16 for name in CAPACITORS}))
    netlists = {}
    for cell in ("mdac", "ota"):
        netlists[cell] = folder / f"{cell}.spice"
        built(subprocess.run([str(hdl_python), "-m", f"bakgain.circuits.{cell}", str(sizing), str(netlists[cell])],
                             cwd=ROOT, capture_output=True, text=True))
    gds = folder / "mdac.gds"
    built(draw(gds, sizing, netlists["mdac"], netlists["ota"]))
    return Point(sizing, netlists["mdac"], netlists["ota"], gds)


@pytest.fixture(params=["committed", "sixteen"])
def point(request):
    return request.getfixturevalue(request.param)


def stage_netlist(point):
    return read(point.netlist, "mdac", {ota.CELL: ota.PORTS})


def sizes(point):
    unit = load(point.sizing).mdac.unit
    return unit.w, unit.l


def drawn_size(item):
    return round(item.parameters["w"] * 1e6, 3), round(item.parameters["l"] * 1e6, 3)


# COMMON CENTROID
def test_each_capacitor_is_centred_on_the_array(point):
    groups = named(unit_groups(point.gds, *sizes(point)))
    everything = [box for group in groups.values() for box in group.boxes]
    middle_x, middle_y = centroid(everything)
    for name in CAPACITORS:
        x, y = centroid(groups[name].boxes)
        assert abs(x - middle_x) <= tech.GRID and abs(y - middle_y) <= tech.GRID, \
            f"{name} centroid ({x:.4f}, {y:.4f}) um, centre of all units ({middle_x:.4f}, {middle_y:.4f}) um"


def test_the_capacitors_share_one_centroid_on_the_centre_line(point):
    groups = named(unit_groups(point.gds, *sizes(point)))
    middle_x, _ = centroid([box for group in groups.values() for box in group.boxes])
    places = {name: centroid(groups[name].boxes) for name in CAPACITORS}
    first_x, first_y = places["c1"]
    for name, (x, y) in places.items():
        assert abs(x - middle_x) <= tech.GRID, f"{name} centroid x {x:.4f} um, array's centre {middle_x:.4f} um"
        assert abs(x - first_x) <= tech.GRID and abs(y - first_y) <= tech.GRID, places


def test_the_groups_are_the_four_capacitors_and_the_dummies(point):
    units = load(point.sizing).mdac.units
    dummies = [name for name in stage_netlist(point).instances if name.startswith("dummy_")]
    groups = named(unit_groups(point.gds, *sizes(point)))
    assert sorted(groups) == sorted([*CAPACITORS, DUMMY])
    counts = {name: len(groups[name].boxes) for name in CAPACITORS}
    assert len(set(counts.values())) == 1 and counts == {name: units[name] for name in CAPACITORS}
    assert len(groups[DUMMY].boxes) == len(dummies) > 0
    assert groups[DUMMY].nets == ("vss", "vss")
    assert all("vss" not in groups[name].nets for name in CAPACITORS)


# DEVICE COUNT
def test_every_mim_of_the_netlists_is_drawn(point):
    sizing = load(point.sizing).mdac
    instances = stage_netlist(point).instances
    units = [name for name, item in instances.items() if item.model == "cap_cmim" and re.fullmatch(r"(c[1-4]|dummy)_\d+", name)]
    loads = [name for name, item in instances.items() if item.model == "cap_cmim" and name.startswith("load_")]
    op_amp = read(point.ota_netlist, ota.CELL).instances.values()
    wanted = Counter(drawn_size(item) for item in [*instances.values(), *op_amp] if item.model == "cap_cmim")
    drawn = mim_sizes(point.gds)
    assert len(units) > sum(sizing.units.values()) and len(loads) == 2
    assert drawn[(sizing.unit.w, sizing.unit.l)] == len(units)
    assert drawn[(sizing.load.w, sizing.load.l)] == len(loads)
    assert drawn == wanted


def test_every_transistor_finger_is_drawn(point):
    # We count gate fingers, each a GatPoly over Activ region, by kind, length and finger width.
    # Devices would not do: the op-amp draws its input pair as units of a few fingers each.
    # The netlists give each switch of the stage, and each op-amp transistor with the input
    # pair's dummies, ng fingers of w / ng.
    wanted = Counter()
    for item in [*stage_netlist(point).instances.values(), *read(point.ota_netlist, ota.CELL).instances.values()]:
        if item.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers = int(round(item.parameters["ng"]))
            kind = item.model.rsplit("_", 1)[1]
            wanted[(kind, round(item.parameters["l"] * 1e6, 3), round(item.parameters["w"] * 1e6 / fingers, 3))] += fingers
    assert wanted
    assert gate_fingers(point.gds) == wanted


# UNREADABLE GDS
def garbled(folder):
    path = folder / "garbled.gds"
    path.write_text("not a stream file\n")
    return path


def truncated(folder, source):
    path = folder / "truncated.gds"
    path.write_bytes(source.read_bytes()[:2000])
    return path


READERS = {
    "unit groups": lambda path: unit_groups(path, 5.92, 5.92),
    "mim sizes": mim_sizes,
    "gate fingers": gate_fingers,
}


@pytest.mark.parametrize("reader", READERS.values(), ids=READERS.keys())
@pytest.mark.parametrize("fault, message", [("missing", "no such GDS"), ("garbled", "unknown format"), ("truncated", "end-of-file")])
def test_an_unreadable_gds_is_refused(tmp_path, committed, reader, fault, message):
    path = {"missing": lambda: tmp_path / "missing.gds", "garbled": lambda: garbled(tmp_path),
            "truncated": lambda: truncated(tmp_path, committed.gds)}[fault]()
    with pytest.raises(GdsError, match=message):
        reader(path)


def test_a_gds_with_no_array_is_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("mdac")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(GdsError, match=f"no cell {ARRAY_CELL}"):
        unit_groups(path, 5.92, 5.92)


# MIRROR SYMMETRY
PAIR = [("summing_p", "summing_n")]
STUB = ("Metal2", db.DBox(-5.13, 0.0, -4.87, 3.0))
TRACK = ("Metal3", db.DBox(-8.0, 2.87, -2.0, 3.13))
TRUNK = ("Metal4", db.DBox(-8.15, 1.0, -7.85, 9.0))


def mirrored(shapes):
    return [(layer, db.DBox(-box.right, box.bottom, -box.left, box.top)) for layer, box in shapes]


def wiring(shapes=(STUB, TRACK, TRUNK)):
    return {"summing_p": list(shapes), "summing_n": mirrored(shapes)}


def replaced(found, net, index, box):
    changed = {name: list(shapes) for name, shapes in found.items()}
    changed[net][index] = (changed[net][index][0], box)
    return changed


def names_both(faults):
    return len(faults) == 1 and "summing_p" in faults[0] and "summing_n" in faults[0]


def test_a_mirrored_pair_passes():
    assert asymmetry(wiring(), PAIR) == []


# A wire offset grid steps from its place above, moved one more grid step right.
MOVES = [pytest.param(net, wire, offset, id=f"{net}-{wire}-{offset}")
         for net in ("summing_p", "summing_n") for wire in ("stub", "trunk") for offset in range(6)]


@pytest.mark.parametrize("net, wire, offset", MOVES)
def test_a_wire_moved_a_grid_step_is_refused(net, wire, offset):
    index = {"stub": 0, "trunk": 2}[wire]
    layer, box = (STUB, TRACK, TRUNK)[index]
    start = box.moved(db.DVector(offset * tech.GRID, 0.0))
    shapes = [STUB, TRACK, TRUNK]
    shapes[index] = (layer, start)
    found = wiring(shapes)
    assert asymmetry(found, PAIR) == []
    _, placed = found[net][index]
    step = replaced(found, net, index, placed.moved(db.DVector(tech.GRID, 0.0)))
    assert names_both(asymmetry(step, PAIR))


@pytest.mark.parametrize("net", ["summing_p", "summing_n"])
def test_wiring_on_one_net_only_is_refused(net):
    found = {net: wiring()[net]}
    faults = asymmetry(found, PAIR)
    assert names_both(faults) and "wiring on one only" in faults[0]


def test_a_pair_with_no_wiring_is_refused():
    faults = asymmetry({}, PAIR)
    assert names_both(faults) and "no wiring" in faults[0]


# A stub whose length is offset grid steps from 3 um, and its twin's one grid step longer.
LENGTHS = [pytest.param(net, offset, id=f"{net}-{offset}")
           for net in ("summing_p", "summing_n") for offset in range(6)]


@pytest.mark.parametrize("net, offset", LENGTHS)
def test_a_stub_a_grid_step_longer_is_refused(net, offset):
    layer, box = STUB
    shapes = [(layer, db.DBox(box.left, box.bottom, box.right, box.top + offset * tech.GRID)), TRACK, TRUNK]
    found = wiring(shapes)
    assert asymmetry(found, PAIR) == []
    _, placed = found[net][0]
    longer = replaced(found, net, 0, db.DBox(placed.left, placed.bottom, placed.right, placed.top + tech.GRID))
    faults = asymmetry(longer, PAIR)
    assert names_both(faults) and "unequal length" in faults[0]


@pytest.mark.parametrize("net", ["summing_p", "summing_n"])
def test_a_stub_half_a_micron_longer_is_refused(net):
    found = wiring()
    _, placed = found[net][0]
    longer = replaced(found, net, 0, db.DBox(placed.left, placed.bottom, placed.right, placed.top + 0.5))
    faults = asymmetry(longer, PAIR)
    assert names_both(faults) and "unequal length" in faults[0]


@pytest.mark.parametrize("net", ["summing_p", "summing_n"])
def test_tracks_at_other_heights_with_mirrored_spans_pass(net):
    found = wiring()
    _, placed = found[net][1]
    assert asymmetry(replaced(found, net, 1, placed.moved(db.DVector(0.0, 2 * tech.WIRE_PITCH))), PAIR) == []


def test_the_drawn_wiring_is_mirrored_and_a_moved_wire_is_refused(mdac_netlist_path, netlist_path):
    result = klayout(MIRROR_SCRIPT, sizing=SIZING, netlist=mdac_netlist_path, ota_netlist=netlist_path)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout.strip().splitlines()[-1])
    assert ["summing_p", "summing_n"] in found["pairs"]
    assert found["real"] == []
    assert names_both(found["moved"]), found["moved"]


# REFUSALS
REFUSED = {"unequal": (4, 4, 4, 16), "nine each": (9, 9, 9, 9), "two each": (2, 2, 2, 2)}


@pytest.mark.parametrize("counts", REFUSED.values(), ids=REFUSED.keys())
def test_a_count_the_array_cannot_hold_draws_nothing(tmp_path, mdac_netlist_path, netlist_path, counts):
    given = dict(zip(CAPACITORS, counts))
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(with_units(SIZING.read_text(), given))
    output = tmp_path / "mdac.gds"
    result = draw(output, sizing, mdac_netlist_path, netlist_path)
    assert result.returncode != 0
    assert ", ".join(f"{name} = {count}" for name, count in given.items()) in result.stderr
    assert not output.exists()


# EXTRACTED WIRING
def test_extracted_wiring_reads_into_the_sizer(capsys, mdac_netlist_path):
    result = subprocess.run(["signoff", "extract", "signoff/mdac.toml", "mdac"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = stage(ROOT / "build" / "extracted" / "mdac.spice")
    table = ", ".join(f"{net} {farads * 1e15:.2f} fF" for net, farads in extracted.items())
    with capsys.disabled():
        print(f"\nextracted wiring: {table}")
    assert list(extracted) == list(STAGE_NETS), table
    for positive in STAGE_NETS[::2]:
        negative = positive[:-1] + "n"
        assert mismatch(extracted[positive], extracted[negative]) <= WIRING_MATCH_PCT, table

    text = mdac_netlist_path.read_text()
    added = [line for line in with_wiring(text, extracted).splitlines() if line.lower().startswith("cwiring_")]
    assert sorted(line.split()[1] for line in added) == sorted(STAGE_NETS), table
    assert all(line.split()[2] == "vss" for line in added)


# PORTS
def test_every_port_is_labelled_once_on_metal_in_the_top_cell(point):
    layout, top = read_gds(point.gds)
    assert labels_on_metal(layout, top) == Counter(stage_netlist(point).ports)


def test_the_op_amp_brings_no_label_of_its_own(point):
    layout, top = read_gds(point.gds)
    for cell in top.each_child_cell():
        child = layout.cell(cell)
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype == LABEL_DATATYPE:
                assert child.begin_shapes_rec(index).at_end(), f"{child.name} holds labels on {layout.get_info(index)}"
