import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from bakgain.layout import tech
from bakgain.layout.cells import Kit, LayoutError, capacitor, matched_pair, resistor, switch, tie_strip, transistor
from bakgain.layout.place import Band, BandPin, Row, Slot, band
from bakgain.layout.route import RoomError, differential, label_ports, stack
from bakgain.layout.tech import snap
from bakgain.netlist import NetlistError, read
from bakgain.sizing import SizingError, load

CELL = "ota"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "rs", "rsb", "vdd", "vss")
SUBSTRATE, SUPPLY = "vss", "vdd"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd", "rhigh": "rhigh"}

# Instances whose sizing group is not their name less _p or _n.
GROUPS = {
    "cmfb_sense": "cmfb_pair",
    "cmfb_reference": "cmfb_pair",
    "cmfb_load_sense": "cmfb_load",
    "cmfb_load_reference": "cmfb_load",
}


@dataclass(frozen=True)
class RowPlan:
    """One row of transistors.

    Pairs go from the outside in, each with its _p half on the left and its _n half mirrored
    on the right. Centre instances sit on the axis, where a (group, pattern) entry is a
    matched pair in its own well. Left and right instances sit beyond the ends.

    An axis entry (name, half) is a switch between the two halves of a differential net. It
    stands among the centre instances with its middle on the axis, and the net's half (p or
    n) goes on its strap next to the channel.
    """
    pairs: tuple = ()
    centre: tuple = ()
    left: tuple = ()
    right: tuple = ()
    axis: tuple = None


# FLOORPLAN
# Bands from the bottom up, each a name, its rail's net, the row below the rail and the row
# above it. Channels lie between bands, and the passives band comes last.
# The reset's two switches bridge first_p and first_n, so each sits on the axis: the NMOS in
# the loads row, since the input pair holds the axis of the mirrors band's upper row, and the
# PMOS among the CMFB loads. Each half has its near strap in one switch and its far one in the
# other.
BANDS = (
    ("loads", SUBSTRATE, None, RowPlan(pairs=("load",), axis=("reset_nmos", "p"))),
    ("mirrors", SUBSTRATE,
     RowPlan(pairs=("cmfb_sink", "sink"),
             centre=("bias_pmos_sink", "bias_reference", "bias_pcascode_sink", "cmfb_tail", "cmfb_sense", "cmfb_reference")),
     RowPlan(pairs=("ncascode",), centre=(("input", "ABBA"),), left=("cmfb_diode",), right=("bias_ncascode_diode",))),
    ("sources", SUPPLY,
     RowPlan(pairs=("driver", "pcascode"), centre=("cmfb_load_sense", "cmfb_load_reference", "cmfb_mirror"), right=("bias_pcascode_diode",),
             axis=("reset_pmos", "n")),
     RowPlan(pairs=("psource",), centre=("bias_pmos_diode", "tail", "bias_ncascode_source"))),
)
PASSIVES = ("sense_resistor", "nulling", "sense_capacitor", "miller")

# Each single port's track spans at least this far either side of the centre line, so that a cell around
# the op-amp finds room beside the trunks there to take the port up to Metal5.
PORT_REACH = 20.0

# A stub with no room widens its part's slot by a wire pitch at a time, up to this much.
MOST_SPARE = 8 * tech.WIRE_PITCH


# A matched pair has an off dummy of one finger at each end, named after its group.
DUMMY_SIDES = ("left", "right")


def dummy_names(group):
    return [f"{group}_dummy_{side}" for side in DUMMY_SIDES]


def group_of(name, sizing):
    if name in GROUPS:
        return GROUPS[name]
    if name.endswith(("_p", "_n")) and name[:-2] in sizing.devices:
        return name[:-2]
    for side in DUMMY_SIDES:
        if name.endswith(f"_dummy_{side}") and name[:-len(f"_dummy_{side}")] in sizing.devices:
            return name[:-len(f"_dummy_{side}")]
    return name


def device_of(name, sizing):
    device = sizing[group_of(name, sizing)]
    return device.one_finger() if name in dummy_names(device.name) else device


# CHECKS
def check_ports(circuit):
    if sorted(circuit.ports) != sorted(PORTS):
        raise LayoutError(f"the netlist's {CELL} has ports {' '.join(circuit.ports)}, but the layout draws {' '.join(PORTS)}")


def check_sizes(circuit, sizing):
    for name, item in sorted(circuit.instances.items()):
        group = group_of(name, sizing)
        if group not in sizing.devices:
            raise LayoutError(f"netlist instance {name} belongs to no sizing group")
        device = device_of(name, sizing)
        source = f"one finger of sizing group {group}" if device is not sizing[group] else f"sizing group {group}"
        if MODELS[item.model] != device.kind:
            raise LayoutError(f"netlist instance {name} is {item.model} but sizing group {group} is {device.kind}")
        wanted = {"w": device.w, "l": device.l}
        if device.kind in ("nmos", "pmos"):
            wanted["ng"] = device.fingers
        check_parameters(name, item, wanted, source)


def check_parameters(name, item, wanted, source):
    """Each of wanted, {key: value in um or a count}, against the netlist instance's parameter."""
    for key, value in wanted.items():
        if key not in item.parameters:
            raise LayoutError(f"netlist instance {name} has no {key}")
        given = item.parameters[key] * (1e6 if key in ("w", "l") else 1)
        if abs(given - value) > 1e-6 * max(1.0, value):
            raise LayoutError(f"netlist instance {name} has {key} = {given:g} but {source} says {value:g}")


def instance(circuit, name, placed):
    if name not in circuit.instances:
        raise LayoutError(f"the floorplan places {name}, which the netlist lacks")
    if name in placed:
        raise LayoutError(f"the floorplan places {name} twice")
    placed.add(name)
    return circuit.instances[name]


# ROWS
def transistor_slot(kit, circuit, sizing, name, mirror, bulk, placed, spare):
    item = instance(circuit, name, placed)
    if item.nets["b"] != bulk:
        raise LayoutError(f"{name} has its bulk on {item.nets['b']}, but its row sits on {bulk}")
    nets = {role: item.nets[role] for role in ("g", "d", "s")}
    if nets["d"] in (SUBSTRATE, SUPPLY) and nets["s"] not in (SUBSTRATE, SUPPLY):
        nets["d"], nets["s"] = nets["s"], nets["d"]
    group = group_of(name, sizing)
    device = sizing[group]
    part = transistor(kit, device.kind, device.w, device.l, device.fingers)
    return Slot(name, part, nets, mirror, spare=spare.get(group, 0.0))


def switch_slot(kit, circuit, sizing, name, half, bulk, placed, spare):
    """A switch on the axis, with the net's given half on its drain strap next to the channel.

    The other half goes on the source strap. The part is mirrored where the near half is the
    n one, so that each half's stub lies on its own side of the axis.
    """
    item = instance(circuit, name, placed)
    if item.nets["b"] != bulk:
        raise LayoutError(f"{name} has its bulk on {item.nets['b']}, but its row sits on {bulk}")
    ends = (item.nets["d"], item.nets["s"])
    near = next((net for net in ends if net.endswith(f"_{half}")), None)
    far = next((net for net in ends if net != near), None)
    if near is None or far is None or far != near[:-1] + {"p": "n", "n": "p"}[half]:
        raise LayoutError(f"{name} must join the two halves of a differential net, not {' and '.join(ends)}")
    group = group_of(name, sizing)
    device = sizing[group]
    part = switch(kit, device.kind, device.w, device.l, device.fingers, spare.get(group, 0.0))
    return Slot(name, part, {"g": item.nets["g"], "d": near, "s": far}, mirror=half == "n")


def pair_slot(kit, circuit, sizing, group, pattern, placed, spare):
    halves = [instance(circuit, f"{group}_{side}", placed) for side in ("p", "n")]
    if halves[0].nets["b"] != halves[1].nets["b"]:
        raise LayoutError(f"{group}_p and {group}_n have their bulks on different nets")
    for name in dummy_names(group):
        dummy = instance(circuit, name, placed)
        if set(dummy.nets.values()) != {halves[0].nets["b"]}:
            raise LayoutError(f"{name} must have every terminal on {halves[0].nets['b']}, the well of {group}")
    device = sizing[group]
    part = matched_pair(kit, f"{group}_pair", device.kind, device.w, device.l, device.fingers, pattern, spare.get(group, 0.0),
                        dummies=True)
    nets = {"well": halves[0].nets["b"]}
    for pin in part.pins:
        if pin.role != "well":
            unit, role = pin.role.split(".")
            nets[pin.role] = halves["AB".index(unit[0])].nets[role]
    return Slot(f"{group}_p and {group}_n", part, nets, base=0.0)


def row(kit, circuit, sizing, spec, bulk, placed, spare):
    def single(name, mirror=False):
        return transistor_slot(kit, circuit, sizing, name, mirror, bulk, placed, spare)

    slots = [single(name) for name in spec.left]
    start = len(slots)
    slots += [single(f"{group}_p") for group in spec.pairs]
    centre = [pair_slot(kit, circuit, sizing, *name, placed, spare) if isinstance(name, tuple) else single(name) for name in spec.centre]
    # The axis switch goes where the centre instances on either side come nearest an even split.
    axis = None
    if spec.axis:
        widths = [slot.part.extent.width() + slot.spare + tech.DEVICE_GAP for slot in centre]
        split = min(range(len(centre) + 1), key=lambda index: (abs(sum(widths[:index]) - sum(widths[index:])), index))
        axis = len(slots) + split
        centre.insert(split, switch_slot(kit, circuit, sizing, *spec.axis, bulk, placed, spare))
    slots += centre
    slots += [single(f"{group}_n", mirror=True) for group in reversed(spec.pairs)]
    stop = len(slots)
    slots += [single(name) for name in spec.right]
    return Row(tuple(slots), range(start, stop), axis)


# PASSIVES
def passives(kit, circuit, sizing, placed):
    """The sense resistors lying end to end along the bottom, a substrate rail over them, then
    the capacitors with the nulling resistors standing between them. Every pin faces down."""
    cell = kit.new_cell("passives_band")
    result = Band("passives", cell)
    items = {}
    for group in PASSIVES:
        for side in ("p", "n"):
            name = f"{group}_{side}"
            items[name] = instance(circuit, name, placed)
            if items[name].nets.get("b", SUBSTRATE) != SUBSTRATE:
                raise LayoutError(f"{name} has its body on {items[name].nets['b']}, but it sits on {SUBSTRATE}")
    boxes = []

    def put(name, part, x_inner, y_bottom, mirror):
        """Place part beside x = x_inner, to the left for a _p instance and to the right for a _n one."""
        extent = part.extent.transformed(db.DTrans(db.DTrans.M90)) if mirror else part.extent
        origin_x = x_inner - (extent.right if name.endswith("_p") else extent.left)
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(origin_x), snap(y_bottom - extent.bottom)))
        cell.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        boxes.append(part.extent.transformed(transform))
        for pin in part.pins:
            result.pins.append(BandPin(items[name].nets[pin.role], name, pin.moved(transform), "down"))
        return boxes[-1]

    # Sense resistors
    # Their p ends lie outside and their n ends meet at the centre.
    sense = sizing["sense_resistor"]
    part = resistor(kit, sense.kind, sense.w, sense.l, lying=True)
    for side, sign in (("p", -1), ("n", 1)):
        put(f"sense_resistor_{side}", part, sign * tech.RESISTOR_CLEARANCE / 2, 0.0, side == "p")

    # Rail
    rail_y = snap(max(box.top for box in boxes) + tech.RESISTOR_CLEARANCE + tech.PSD_OVER_TIE + tech.TIE / 2)
    result.rails.append((SUBSTRATE, rail_y))

    # Capacitors and nulling resistors
    nulling, sense_cap, miller = (sizing[group] for group in ("nulling", "sense_capacitor", "miller"))
    nulling_part = resistor(kit, nulling.kind, nulling.w, nulling.l, lying=False)
    sense_part = capacitor(kit, sense_cap.w, sense_cap.l)
    miller_part = capacitor(kit, miller.w, miller.l)
    nulling_bottom = rail_y + tech.TIE / 2 + tech.PSD_OVER_TIE + tech.RESISTOR_CLEARANCE
    cap_bottom = rail_y + tech.RAIL / 2 + tech.RAIL_TO_STRAP
    for side, sign in (("p", -1), ("n", 1)):
        box = put(f"sense_capacitor_{side}", sense_part, sign * tech.CAP_SPACE / 2, cap_bottom, side == "n")
        box = put(f"nulling_{side}", nulling_part, (box.left if side == "p" else box.right) + sign * tech.CAP_SPACE, nulling_bottom, side == "n")
        put(f"miller_{side}", miller_part, (box.left if side == "p" else box.right) + sign * tech.CAP_SPACE, cap_bottom, side == "n")

    outline = boxes[0]
    for box in boxes[1:]:
        outline += box
    tie_strip(kit, cell, "p", outline.left, rail_y - tech.TIE / 2, outline.right, rail_y + tech.TIE / 2)
    kit.box(cell, "Metal1", outline.left, rail_y - tech.RAIL / 2, outline.right, rail_y + tech.RAIL / 2)
    result.extent = outline
    return result


# ASSEMBLY
def build(sizing_path, netlist_path):
    if tech.broken():
        raise LayoutError("drawing choices break kit rules: " + "; ".join(tech.broken()))
    sizing = load(sizing_path)
    circuit = read(netlist_path, CELL)
    check_ports(circuit)
    check_sizes(circuit, sizing)

    # Room for stubs
    # A stub with no room on its pin widens the slot of its own part, or else of a part in its
    # way, and the whole layout is drawn again. Both halves of a pair widen together, and a
    # matched pair spreads its units instead.
    spare = {}
    while True:
        try:
            return assemble(circuit, sizing, spare)
        except RoomError as error:
            # A matched pair's slot is named after both its halves.
            groups = [group_of(owner.split(" and ")[0], sizing) for owner in error.owners]
            group = next((group for group in groups if sizing[group].kind in ("nmos", "pmos") and spare.get(group, 0.0) < MOST_SPARE - 1e-9), None)
            if group is None:
                widened = " and ".join(f"{group} by {room:g} um" for group, room in sorted(spare.items()))
                raise LayoutError(f"{error}. Widening {widened} did not make room" if widened else str(error)) from None
            spare[group] = snap(spare.get(group, 0.0) + tech.WIRE_PITCH)


def assemble(circuit, sizing, spare):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = tech.TECHNOLOGY
    kit = Kit(layout)
    top = kit.new_cell(CELL)
    placed, bands = set(), []
    for name, rail_net, lower, upper in BANDS:
        rows = [row(kit, circuit, sizing, spec, rail_net, placed, spare) if spec else None for spec in (lower, upper)]
        bands.append(band(kit, name, "p" if rail_net == SUBSTRATE else "n", rail_net, *rows))
    bands.append(passives(kit, circuit, sizing, placed))
    unplaced = sorted(set(circuit.instances) - placed)
    if unplaced:
        raise LayoutError(f"netlist instances with no place in the layout: {', '.join(unplaced)}")

    singles = [port for port in PORTS if port not in (SUPPLY, SUBSTRATE) and differential(port, PORTS) is None]
    frame = stack(kit, top, bands, wide={port: PORT_REACH for port in singles})

    # Port labels
    label_ports(kit, top, frame, PORTS)
    return layout, frame


def write(layout, output):
    """Write without time stamps or PCell context, so that the same inputs give the same bytes."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    partial = output.with_name(output.name + ".partial")
    layout.write(str(partial), options)
    os.replace(partial, output)


def main(sizing_path, netlist_path, output):
    try:
        layout, _ = build(sizing_path, netlist_path)
    except (SizingError, NetlistError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(layout, output)
    box = layout.cell(CELL).dbbox()
    print(f"{output}: {CELL} is {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    given = {name: globals().get(name) for name in ("sizing", "netlist", "output")}
    unset = [name for name, value in given.items() if not value]
    if unset:
        print(f"error: give {' '.join(f'-rd {name}=PATH' for name in unset)}", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(given["sizing"], given["netlist"], given["output"]))
