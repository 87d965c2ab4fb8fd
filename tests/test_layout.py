import os
import shutil
import subprocess
import tempfile
from collections import Counter

import klayout.db as db
import pytest

from bakgain.layout.cells import cell_name
from bakgain.sizing import load
from conftest import ROOT, SIZING
from test_sizing import change

PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "rs", "rsb", "vdd", "vss")
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}


def generate(output, sizing=SIZING, netlist=None):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    command = ["klayout", "-zz", "-r", "bakgain/layout/ota.py",
               "-rd", f"sizing={sizing}", "-rd", f"netlist={netlist}", "-rd", f"output={output}"]
    # Own temp folder, as in the Makefile: the kit's PCell library writes a fixed file there.
    with tempfile.TemporaryDirectory() as temporary:
        environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", TMPDIR=temporary)
        return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def gds(tmp_path_factory, netlist_path):
    output = tmp_path_factory.mktemp("layout") / "ota.gds"
    result = generate(output, netlist=netlist_path)
    assert result.returncode == 0, result.stderr
    return output


def labels_on_metal(layout, top):
    """Counter of the label texts in the top cell, each held to lie on its metal."""
    found = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in METALS:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(info.layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            spot = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))), f"{shape.text.string} is off {METALS[info.layer]}"
            found[shape.text.string] += 1
    return found


def test_every_port_is_labelled_once_on_metal(gds):
    layout = db.Layout()
    layout.read(str(gds))
    assert labels_on_metal(layout, layout.cell("ota")) == Counter(PORTS)


def test_input_pair_has_a_dummy_at_each_end(gds):
    device = load(SIZING)["input"]
    dummy = cell_name("pmos", w=device.finger_w, l=device.l, f=1)
    unit = cell_name("pmos", w=device.w / 2, l=device.l, f=device.fingers // 2)
    layout = db.Layout()
    layout.read(str(gds))
    boxes = {dummy: [], unit: []}
    for item in layout.cell("input_pair").each_inst():
        boxes.setdefault(item.cell.name, []).append(item.dbbox())
    units = boxes[unit]
    left, right = sorted(boxes[dummy], key=lambda box: box.left)
    assert len(units) == 4 and len(boxes[dummy]) == 2
    assert left.right < min(box.left for box in units) and right.left > max(box.right for box in units)
    middle = (min(box.left for box in units) + max(box.right for box in units)) / 2
    assert right.right - middle == pytest.approx(middle - left.left, abs=0.01)
    assert (left.bottom, left.top) == (right.bottom, right.top)


def switch_actives(gds):
    """{cell name: [active box in the top cell]} of each reset switch."""
    layout = db.Layout()
    layout.read(str(gds))
    active = layout.find_layer(1, 0)
    found = {}
    walk = db.RecursiveInstanceIterator(layout, layout.cell("ota"))
    while not walk.at_end():
        cell = walk.inst_cell()
        if "_switch_" in cell.name:
            box = cell.dbbox_per_layer(active).transformed(walk.dtrans() * walk.current_inst_element().inst().dcplx_trans)
            found.setdefault(cell.name, []).append(box)
        walk.next()
    return found


def test_reset_switches_sit_on_the_centre_line(gds):
    sizing = load(SIZING)
    found = switch_actives(gds)
    for group in ("reset_nmos", "reset_pmos"):
        device = sizing[group]
        name = cell_name(f"{device.kind}_switch", w=device.w, l=device.l, f=device.fingers, s=0.0)
        assert len(found.get(name, [])) == 1, f"{name} among {sorted(found)}"
        box = found[name][0]
        assert box.center().x == pytest.approx(0.0, abs=0.01), group
        assert box.width() == pytest.approx(device.fingers * (device.l + 0.38) + 0.30, abs=0.01), group


RESET_SIZES = {
    "two fingers": ((4.0, 0.5, 2), (8.0, 0.5, 2)),
    "shortest": ((1.0, 0.13, 1), (2.0, 0.13, 1)),
}


def resized_reset(text, sizes):
    for group, (w, l, fingers) in zip(("reset_nmos", "reset_pmos"), sizes):
        for key, value in (("w", w), ("l", l), ("fingers", fingers)):
            text = change(text, group, key, str(value))
    return text


@pytest.mark.parametrize("sizes", RESET_SIZES.values(), ids=RESET_SIZES.keys())
def test_other_reset_sizes_draw_on_the_centre_line(tmp_path, hdl_python, sizes):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(resized_reset(SIZING.read_text(), sizes))
    netlist = tmp_path / "ota.spice"
    subprocess.run([str(hdl_python), "-m", "bakgain.circuits.ota", str(sizing), str(netlist)], cwd=ROOT, check=True)
    output = tmp_path / "ota.gds"
    result = generate(output, sizing=sizing, netlist=netlist)
    assert result.returncode == 0, result.stderr
    boxes = [box for found in switch_actives(output).values() for box in found]
    assert len(boxes) == 2
    assert all(box.center().x == pytest.approx(0.0, abs=0.01) for box in boxes)


def test_same_inputs_give_the_same_gds(gds, tmp_path, netlist_path):
    again = tmp_path / "again.gds"
    assert generate(again, netlist=netlist_path).returncode == 0
    assert again.read_bytes() == gds.read_bytes()


SIZED_POINT_FAULTS = [path for path in sorted((ROOT / "tests" / "faults").glob("*.patch")) if "+++ b/designs/" in path.read_text()]


def test_sized_point_faults_found():
    assert {path.stem for path in SIZED_POINT_FAULTS} >= {"cascode_l_min", "half_cc"}


@pytest.mark.parametrize("patch", SIZED_POINT_FAULTS, ids=lambda path: path.stem)
def test_each_planted_fault_draws(tmp_path, hdl_python, patch):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    sizing = tmp_path / "designs" / "adc10" / "sizing.toml"
    netlist = tmp_path / "ota.spice"
    subprocess.run([str(hdl_python), "-m", "bakgain.circuits.ota", str(sizing), str(netlist)], cwd=ROOT, check=True)

    output = tmp_path / "ota.gds"
    result = generate(output, sizing=sizing, netlist=netlist)
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 0


def spare_tail(text):
    tail = text[text.index("xtail\n"):]
    return text.replace(".ENDS", tail[:tail.index("\n\n")].replace("xtail", "xtail_n", 1) + "\n\n.ENDS")


LOAD = load(SIZING)["load"]


def wider_load(text):
    drawn = f"l='{LOAD.l:g}u' ng='{LOAD.fingers}'"
    return text.replace(f"w='{LOAD.w:g}u' {drawn}", f"w='{LOAD.w + 2:g}u' {drawn}", 1)


def dummy_off_the_well(text):
    return text.replace("xinput_dummy_left\n+ tail tail tail tail", "xinput_dummy_left\n+ tail vdd tail tail", 1)


def reset_off_the_pair(text):
    return text.replace("xreset_nmos\n+ first_p rs first_n vss", "xreset_nmos\n+ first_p rs fold_n vss", 1)


CHANGES = {"unplaced instance": spare_tail, "size disagrees": wider_load, "dummy off the well": dummy_off_the_well,
           "reset off the pair": reset_off_the_pair}


@pytest.mark.parametrize("fault, message", [
    ("no sizing", "no such sizing file"),
    ("unplaced instance", "no place in the layout: tail_n"),
    ("size disagrees", f"load_p has w = {LOAD.w + 2:g} but sizing group load says {LOAD.w:g}"),
    ("dummy off the well", "input_dummy_left must have every terminal on tail"),
    ("reset off the pair", "reset_nmos must join the two halves of a differential net, not first_p and fold_n"),
])
def test_a_bad_input_fails_and_writes_nothing(tmp_path, netlist_path, fault, message):
    sizing, netlist = SIZING, netlist_path
    if fault == "no sizing":
        sizing = tmp_path / "missing.toml"
    else:
        netlist = tmp_path / "ota.spice"
        changed = CHANGES[fault](netlist_path.read_text())
        assert changed != netlist_path.read_text()
        netlist.write_text(changed)
    output = tmp_path / "ota.gds"
    result = generate(output, sizing=sizing, netlist=netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
