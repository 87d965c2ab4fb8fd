import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from bakgain.layout import ota, pattern, tech
from bakgain.layout.cells import Kit, LayoutError, Pin, capacitor, switch, transistor, via_stack
from bakgain.layout.pattern import PatternError
from bakgain.layout.place import Band, BandPin, Row, Slot, band
from bakgain.layout.route import MIRROR_TOLERANCE, RoomError, differential, label_ports, stack
from bakgain.layout.tech import snap
from bakgain.netlist import NetlistError, read
from bakgain.sizing import SizingError, load

CELL = "mdac"
SUBSTRATE, SUPPLY = "vss", "vdd"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}

# FLOORPLAN
# Transmission gates of each side from the outside in, {sampling} and {feedback} standing for
# the side's own capacitors. The plate gates drive the array's outer plates and face it across
# the first switch channel. The summing-node and inner-plate gates sit next to the op-amp.
SIDES = {"p": {"sampling": "c1", "feedback": "c2"}, "n": {"sampling": "c3", "feedback": "c4"}}
PLATE_GATES = ("dac_dp_{side}", "dac_dz_{side}", "dac_dn_{side}", "input_{sampling}_{side}", "resample_{side}",
               "feedback_{side}", "input_{feedback}_{side}")
INNER_GATES = ("plate_resample_{side}", "plate_reset_{side}", "summing_reset_{side}", "summing_{side}")
AXIS_GATE = "short"

# Sizing group of each gate, by the gate's name less its side.
GROUPS = {"dac": "dac", "input": "input", "resample": "resample", "feedback": "feedback", "summing": "summing",
          "summing_reset": "summing_reset", "plate_reset": "summing_reset", "plate_resample": "summing_reset",
          "short": "short"}

# ARRAY
# The array's own channels keep this margin, and its side trunks this far from its units.
ARRAY_TRUNK_GAP = 1.0
# Room under the op-amp for the via stacks at the foot of its port risers. Each foot carries a
# Metal2 bar this far either side, so that the stub below it can move clear of the switch stubs.
RISER_FOOT = 1.2
FOOT_REACH = 2 * tech.WIRE_PITCH
# A stub with no room widens its gate's slot by a wire pitch at a time, up to this much.
MOST_SPARE = 8 * tech.WIRE_PITCH


@dataclass(frozen=True)
class Gate:
    name: str
    group: str
    nmos: object
    pmos: object


def gate_names(side, names):
    return [name.format(side=side, **SIDES[side]) for name in names]


def group_of(gate):
    base = gate if gate == AXIS_GATE else gate.rsplit("_", 1)[0]
    if base not in GROUPS:
        base = base.split("_")[0]
    if base not in GROUPS:
        raise LayoutError(f"gate {gate} belongs to no sizing group")
    return GROUPS[base]


# CHECKS
def check_sizes(circuit, sizing):
    """Each drawn instance against the sized point, and every instance placed by the floorplan."""
    stage = sizing.mdac
    floor = {AXIS_GATE} | {gate for side in SIDES for gate in gate_names(side, PLATE_GATES + INNER_GATES)}
    expected = set()
    for gate in sorted(floor):
        for kind in ("nmos", "pmos"):
            expected.add(f"{gate}_{kind}")
    units = {name: [f"{name}_{index}" for index in range(count)] for name, count in stage.units.items()}
    expected |= {unit for names in units.values() for unit in names}
    expected |= {f"dummy_{index}" for index in range(pattern.dummies(stage.units))}
    expected |= {"load_p", "load_n", "ota"}
    missing, unplaced = sorted(expected - set(circuit.instances)), sorted(set(circuit.instances) - expected)
    if missing:
        raise LayoutError(f"the floorplan places {', '.join(missing)}, which the netlist lacks")
    if unplaced:
        raise LayoutError(f"netlist instances with no place in the layout: {', '.join(unplaced)}")
    for name, item in sorted(circuit.instances.items()):
        if name == "ota":
            continue
        if item.model == "cap_cmim":
            device, source = (stage.load, "mdac.load") if name.startswith("load_") else (stage.unit, "mdac.unit")
            wanted = {"w": device.w, "l": device.l}
        else:
            gate, kind = name.rsplit("_", 1)
            group = group_of(gate)
            device = getattr(stage[group], kind)
            source = f"sizing group {group}_{kind}"
            if MODELS[item.model] != kind:
                raise LayoutError(f"netlist instance {name} is {item.model}, not {kind}")
            wanted = {"w": device.w, "l": device.l, "ng": device.fingers}
        for key, value in wanted.items():
            if key not in item.parameters:
                raise LayoutError(f"netlist instance {name} has no {key}")
            given = item.parameters[key] * (1e6 if key in ("w", "l") else 1)
            if abs(given - value) > 1e-6 * max(1.0, value):
                raise LayoutError(f"netlist instance {name} has {key} = {given:g} but {source} says {value:g}")
    return units


# ARRAY
def mirror_net(net):
    return differential(net, {net[:-1] + "p", net[:-1] + "n"}) or net


def array_band(kit, circuit, sizing, units, wiring):
    """The capacitor array with its dummy ring and the two load capacitors, as a band whose pins face up.

    Each row of units drops its plates to Metal3 tracks in a channel below it. A unit left of
    the centre line takes its tracks to Metal4 trunks at the array's left, one on the right to
    trunks at its right, and the right side is the mirror image of the left with the p and n
    nets exchanged. Each net so has a trunk on both sides, and both trunk tops are pins that the
    channel above joins. The load capacitors stand at the upper corners with their pins on top.
    """
    stage = sizing.mdac
    try:
        rows = pattern.arrangement(stage.units)
    except PatternError as error:
        raise LayoutError(f"the capacitor array: {error}") from None
    cell = kit.new_cell("array_band")
    result = Band("array", cell)
    part = capacitor(kit, stage.unit.w, stage.unit.l)
    size = len(rows)
    pitch_x = part.extent.width() + tech.CAP_SPACE
    first_x = snap(-(size * pitch_x - tech.CAP_SPACE) / 2 - part.extent.left)

    # Units
    counters = {name: iter(names) for name, names in units.items()}
    dummies = iter(f"dummy_{index}" for index in range(pattern.dummies(stage.units)))
    placed = []
    for row, line in enumerate(rows):
        for column, name in enumerate(line):
            instance = next(dummies) if name == pattern.DUMMY else next(counters[name])
            item = circuit.instances[instance]
            placed.append((row, column, instance, item.nets["top"], item.nets["bottom"]))

    # Rows and their channels
    # Each channel holds one track for each net of a half of its row, outermost unit's nets lowest.
    half_nets = []
    for row, line in enumerate(rows):
        nets = []
        for unit_row, column, _, top, bottom in placed:
            if unit_row == row and column < size / 2:
                nets += [net for net in (bottom, top) if net not in nets]
        half_nets.append(nets)
    heights = [len(nets) * tech.WIRE_PITCH - (tech.WIRE_PITCH - tech.WIRE) + 2 * tech.CHANNEL_MARGIN for nets in half_nets]
    row_y, track_y, y = [], [], 0.0
    for row in range(size):
        channel_bottom = y
        track_y.append({net: snap(channel_bottom + tech.CHANNEL_MARGIN + tech.WIRE / 2 + index * tech.WIRE_PITCH)
                        for index, net in enumerate(half_nets[row])})
        y = channel_bottom + heights[row]
        row_y.append(snap(y - part.extent.bottom))
        y = row_y[-1] + part.extent.top

    # Trunks
    # The left side's trunks go outwards in the order the nets first appear from the bottom row up.
    order = []
    for nets in half_nets:
        order += [net for net in nets if net not in order]
    order += [mirror_net(net) for net in list(order) if mirror_net(net) not in order]
    array_left = first_x + part.extent.left
    left = {net: snap(array_left - ARRAY_TRUNK_GAP - tech.TRUNK / 2 - index * tech.TRUNK_PITCH) for index, net in enumerate(order)}
    trunk_x = {("left", net): x for net, x in left.items()}
    trunk_x.update({("right", mirror_net(net)): snap(-x) for net, x in left.items()})
    band_top = snap(row_y[-1] + part.extent.top)

    def wire(net, layer, x0, y0, x1, y1):
        wiring.setdefault(net, []).append((layer, kit.box(cell, layer, x0, y0, x1, y1)))

    half = tech.WIRE / 2
    lowest = {}
    stub_xs = {}
    for unit_row, column, instance, top, bottom in placed:
        x = snap(first_x + column * pitch_x)
        side = "left" if column < size / 2 else "right"
        # A unit right of the centre line is the mirror image of its twin on the left.
        if side == "left":
            transform = db.DTrans(db.DVector(x, row_y[unit_row]))
        else:
            transform = db.DTrans(db.DTrans.M90, db.DVector(snap(x + stage.unit.w), row_y[unit_row]))
        cell.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        for pin in part.pins:
            net = top if pin.role == "top" else bottom
            moved = pin.moved(transform)
            stub_x, pin_y = moved.choices[0][0], moved.y
            stub_xs.setdefault((unit_row, side, net), []).append(stub_x)
            ty = track_y[unit_row][net if side == "left" else mirror_net(net)]
            wire(net, "Metal2", stub_x - half, ty - tech.LANDING, stub_x + half, pin_y + tech.LANDING)
            kit.square(cell, "Via2", stub_x, ty, tech.VIA)
            lowest[(side, net)] = min(lowest.get((side, net), ty), ty)

    # Tracks
    for row in range(size):
        for net, ty in track_y[row].items():
            for side, name in (("left", net), ("right", mirror_net(net))):
                xs = stub_xs[(row, side, name)] + [trunk_x[(side, name)]]
                wire(name, "Metal3", min(xs) - tech.LANDING, ty - half, max(xs) + tech.LANDING, ty + half)
                kit.square(cell, "Via3", trunk_x[(side, name)], ty, tech.VIA)

    # Trunk tops
    pin_y = snap(band_top - tech.SHORTEST_WIRE / 2)
    for (side, net), x in sorted(trunk_x.items()):
        if (side, net) not in lowest:
            continue
        wire(net, "Metal4", x - tech.TRUNK / 2, lowest[(side, net)] - tech.LANDING, x + tech.TRUNK / 2, pin_y + tech.LANDING)
        via_stack(kit, cell, "Metal2", "Metal4", x, pin_y)
        result.pins.append(BandPin(net, f"array {side}", Pin(net, "Metal2", ((x, x),), pin_y), "up"))
    outline = db.DBox(min(trunk_x.values()) - tech.TRUNK, 0.0, max(trunk_x.values()) + tech.TRUNK, band_top)

    # Load capacitors
    # Turned over so that their pins face up, the right one the mirror image of the left.
    load = capacitor(kit, stage.load.w, stage.load.l)
    turned = load.extent.transformed(db.DTrans(db.DTrans.R180))
    x_inner = snap(outline.left - tech.CAP_SPACE - turned.right)
    y_top = snap(band_top - turned.top)
    for name, flip, x in (("load_p", db.DTrans.R180, x_inner), ("load_n", db.DTrans.M0, snap(-x_inner))):
        transform = db.DTrans(flip, db.DVector(x, y_top))
        cell.insert(db.DCellInstArray(load.cell.cell_index(), transform))
        item = circuit.instances[name]
        for pin in load.pins:
            moved = pin.moved(transform)
            net = item.nets[pin.role]
            result.pins.append(BandPin(net, name, moved, "up"))
        outline += load.extent.transformed(transform)
    result.extent = db.DBox(outline.left, 0.0, outline.right, band_top)
    return result


# SWITCH ROWS
def gate_slot(kit, circuit, name, kind, mirror, spare):
    item = circuit.instances[f"{name}_{kind}"]
    w, l = item.parameters["w"] * 1e6, item.parameters["l"] * 1e6
    part = transistor(kit, kind, w, l, int(round(item.parameters["ng"])))
    return Slot(f"{name}_{kind}", part, {role: item.nets[role] for role in ("g", "d", "s")}, mirror,
                spare=spare.get(group_key(f"{name}_{kind}"), 0.0))


def group_key(owner):
    """Both halves of a device widen together, so spare goes by its name less the side.

    The short's two devices share the centre line and widen each on its own.
    """
    gate, kind = owner.rsplit("_", 1)
    if gate == AXIS_GATE:
        return owner
    return f"{gate.rsplit('_', 1)[0]}_{kind}".replace("_c3_", "_c1_").replace("_c4_", "_c2_")


def axis_slot(kit, circuit, kind, spare):
    """The output short on the centre line.

    Its two devices face one channel. The NMOS has voutp on its strap next to the channel and
    the PMOS, mirrored, voutn, so their gate stubs land on either side. The PMOS's stubs stand
    a wire pitch further out so that the two devices' stubs don't meet.
    """
    item = circuit.instances[f"{AXIS_GATE}_{kind}"]
    ends = {item.nets["d"], item.nets["s"]}
    if ends != {"voutp", "voutn"}:
        raise LayoutError(f"{AXIS_GATE}_{kind} must join voutp and voutn, not {' and '.join(sorted(ends))}")
    w, l = item.parameters["w"] * 1e6, item.parameters["l"] * 1e6
    spread = spare.get(f"{AXIS_GATE}_{kind}", 0.0) + (2 * tech.WIRE_PITCH if kind == "pmos" else 0.0)
    part = switch(kit, kind, w, l, int(round(item.parameters["ng"])), spread)
    near, far = ("voutn", "voutp") if kind == "pmos" else ("voutp", "voutn")
    return Slot(f"{AXIS_GATE}_{kind}", part, {"g": item.nets["g"], "d": near, "s": far}, mirror=kind == "pmos")


def gate_row(kit, circuit, names, kind, spare, axis=False):
    """The p side's gates left of the centre line from the outside in, the n side's mirrored on the right."""
    left = [gate_slot(kit, circuit, name, kind, False, spare) for name in gate_names("p", names)]
    right = [gate_slot(kit, circuit, name, kind, True, spare) for name in reversed(gate_names("n", names))]
    middle = [axis_slot(kit, circuit, kind, spare)] if axis else []
    slots = tuple(left + middle + right)
    return Row(slots, range(0, len(slots)), len(left) if axis else None)


# OP-AMP
def amplifier_band(kit, layout, sizing_path, netlist_path, nets):
    """The op-amp's own layout with a Metal5 riser from each port's track down to a pin under it.

    The op-amp's labels are dropped, since the stage names the nets it joins. nets maps each of
    the op-amp's ports to the stage's net on it.
    """
    source, frame = ota.build(sizing_path, netlist_path)
    amplifier = layout.create_cell(ota.CELL)
    amplifier.copy_tree(source.cell(ota.CELL))
    for index in kit.texts.values():
        amplifier.shapes(index).clear()
    cell = kit.new_cell("ota_band")
    cell.insert(db.DCellInstArray(amplifier.cell_index(), db.DTrans()))
    result = Band("ota", cell, rails=list(frame.rails))
    box = amplifier.dbbox()
    metal4 = db.Region(amplifier.begin_shapes_rec(kit.layers["Metal4"])).merged()
    foot = snap(box.bottom - RISER_FOOT / 2)

    def free(x, y):
        pad = db.DBox(x - tech.WIRE / 2, y - tech.SHORTEST_WIRE / 2, x + tech.WIRE / 2, y + tech.SHORTEST_WIRE / 2)
        keep = pad.enlarged(tech.METAL_SPACE, tech.METAL_SPACE).to_itype(layout.dbu)
        return metal4.interacting(db.Region(keep)).is_empty()

    risers = {}

    def riser(port, x, y, top=None):
        kit.square(cell, "Via3", x, y, tech.VIA)
        kit.box(cell, "Metal4", x - tech.WIRE / 2, y - tech.SHORTEST_WIRE / 2, x + tech.WIRE / 2, y + tech.SHORTEST_WIRE / 2)
        kit.square(cell, "Via4", x, y, tech.VIA)
        net = nets[port]
        risers.setdefault(net, []).append(("Metal5", kit.box(cell, "Metal5", x - tech.WIRE / 2, foot, x + tech.WIRE / 2, max(y, top or y) + tech.LANDING)))
        via_stack(kit, cell, "Metal2", "Metal5", x, foot)
        kit.box(cell, "Metal2", x - FOOT_REACH, foot - tech.WIRE / 2, x + FOOT_REACH, foot + tech.WIRE / 2)
        # A stub lands on the foot's via or a wire pitch clear of it.
        reach = FOOT_REACH - tech.LANDING
        choices = ((snap(x - reach), snap(x - tech.WIRE_PITCH)), (x, x), (snap(x + tech.WIRE_PITCH), snap(x + reach)))
        result.pins.append(BandPin(net, "ota", Pin(port, "Metal2", choices, foot), "down"))

    def points(port):
        """Grid points along each of the port's tracks, the lowest track first."""
        found = []
        for channel in sorted(frame.route.channels, key=lambda channel: channel.bottom):
            if port in channel.nets:
                low, high = channel.spans[port]
                y = channel.track_y(port)
                start, stop = round((low + tech.LANDING) / tech.GRID), round((high - tech.LANDING) / tech.GRID)
                found += [(snap(step * tech.GRID), y) for step in range(start, stop + 1)]
        if not found:
            raise LayoutError(f"the op-amp's port {port} reaches no track")
        return found

    taken = []

    def clear(x, y):
        return free(x, y) and all(abs(x - other) >= 2 * FOOT_REACH + tech.WIRE_PITCH for other in taken)

    # Pairs first, as mirror images with the p side's net on the left, then the rest nearest the centre.
    done = set()
    for port in [port for port in ota.PORTS if port not in (SUPPLY, SUBSTRATE)]:
        if port in done:
            continue
        mate = differential(port, set(ota.PORTS))
        if mate is not None:
            left_port, right_port = (port, mate) if nets[port].endswith("p") else (mate, port)
            right = set(points(right_port))
            found = next(((x, y) for x, y in points(left_port) if x <= -(FOOT_REACH + tech.WIRE_PITCH / 2) and clear(x, y)
                          and any(abs(other_x + x) < 1e-6 and clear(other_x, other_y) for other_x, other_y in right)), None)
            if found is None:
                raise LayoutError(f"no mirror-image room for risers from the op-amp's {left_port} and {right_port}")
            x, y = found
            other_y = next(other_y for other_x, other_y in sorted(right, key=lambda point: point[1]) if abs(other_x + x) < 1e-6 and clear(other_x, other_y))
            # Both risers of a pair run up to the higher of their two tracks, as the router's trunks do.
            riser(left_port, x, y, other_y)
            riser(right_port, snap(-x), other_y, y)
            taken += [x, snap(-x)]
            done |= {port, mate}
        else:
            found = next(((x, y) for x, y in sorted(points(port), key=lambda point: (point[1], abs(point[0]), point[0])) if clear(x, y)), None)
            if found is None:
                raise LayoutError(f"no room for a riser from the op-amp's {port}")
            riser(port, *found)
            taken.append(found[0])
            done.add(port)
    result.extent = db.DBox(box.left, box.bottom - RISER_FOOT, box.right, box.top)
    return result, risers


# SYMMETRY
def asymmetry(wiring, pairs):
    """Pairs of nets whose wiring is no mirror image about x = 0, each with what differs.

    On each layer the mirror image of one half's wires must stand where the other half's do,
    each horizontal wire with the same length and each vertical wire at the same x, with the
    same length of vertical wire in all. Two halves that cross the centre line lie on tracks of
    their own, and the output short on the centre line gives each half one long and one short
    stub, so neither a track's height nor a stub's own length is held.
    """
    faults = []
    step = MIRROR_TOLERANCE

    def summary(shapes, mirrored):
        places, length = [], {}
        for layer, box in shapes:
            left, right = (-box.right, -box.left) if mirrored else (box.left, box.right)
            horizontal = box.width() > box.height()
            places.append((layer, horizontal, round(left / step), round(right / step), round(box.height() / step) if horizontal else 0))
            if not horizontal:
                length[layer] = length.get(layer, 0.0) + box.height()
        return sorted(places), {layer: round(total / step) for layer, total in length.items()}

    for positive, negative in pairs:
        ours, theirs = wiring.get(positive, []), wiring.get(negative, [])
        if not ours or not theirs:
            faults.append(f"{positive} and {negative}: {'no wiring' if not ours and not theirs else 'wiring on one only'}")
            continue
        (our_places, our_length), (their_places, their_length) = summary(ours, True), summary(theirs, False)
        if our_places != their_places:
            extra = len(set(our_places) ^ set(their_places))
            faults.append(f"{positive} and {negative}: {extra} wires stand where the other half has none")
        elif our_length != their_length:
            faults.append(f"{positive} and {negative}: vertical wire of unequal length")
    return faults


def stage_pairs(circuit):
    nets = {net for item in circuit.instances.values() for net in item.nets.values()} | set(circuit.ports)
    return sorted((net, differential(net, nets)) for net in nets if net.endswith("p") and differential(net, nets)
                  and not net.startswith("d"))


# ASSEMBLY
def build(sizing_path, netlist_path, ota_netlist_path):
    if tech.broken():
        raise LayoutError("drawing choices break kit rules: " + "; ".join(tech.broken()))
    sizing = load(sizing_path)
    circuit = read(netlist_path, CELL, {ota.CELL: ota.PORTS})
    units = check_sizes(circuit, sizing)
    spare = {}
    while True:
        try:
            return assemble(circuit, sizing, units, spare, sizing_path, ota_netlist_path)
        except RoomError as error:
            keys = [group_key(owner) for owner in error.owners if owner.endswith(("_nmos", "_pmos"))]
            key = next((key for key in keys if spare.get(key, 0.0) < MOST_SPARE - 1e-9), None)
            if key is None:
                widened = " and ".join(f"{key} by {room:g} um" for key, room in sorted(spare.items()))
                raise LayoutError(f"{error}. Widening {widened} did not make room" if widened else str(error)) from None
            spare[key] = snap(spare.get(key, 0.0) + tech.WIRE_PITCH)


def assemble(circuit, sizing, units, spare, sizing_path, ota_netlist_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = tech.TECHNOLOGY
    kit = Kit(layout)
    top = kit.new_cell(CELL)
    wiring = {}

    array = array_band(kit, circuit, sizing, units, wiring)
    # Each switch row faces a channel of its own, since two rows of alike small devices facing one
    # channel would put six stubs where a device's width holds three.
    plates = band(kit, "plates_nmos", "p", SUBSTRATE, gate_row(kit, circuit, PLATE_GATES, "nmos", spare, axis=True), None)
    sources = band(kit, "switch_pmos", "n", SUPPLY, gate_row(kit, circuit, PLATE_GATES, "pmos", spare, axis=True),
                   gate_row(kit, circuit, INNER_GATES, "pmos", spare))
    inner = band(kit, "inner_nmos", "p", SUBSTRATE, None, gate_row(kit, circuit, INNER_GATES, "nmos", spare))
    amplifier, risers = amplifier_band(kit, layout, sizing_path, ota_netlist_path, circuit.instances["ota"].nets)
    frame = stack(kit, top, [array, plates, sources, inner, amplifier])

    # Wiring of each net in the top cell's coordinates
    for net, shapes in frame.wiring.items():
        wiring.setdefault(net, []).extend(shapes)
    offset = frame.offsets[-1]
    for net, shapes in risers.items():
        wiring.setdefault(net, []).extend((layer, box.moved(db.DVector(0, offset))) for layer, box in shapes)
    faults = asymmetry(wiring, stage_pairs(circuit))
    if faults:
        raise LayoutError("the two sides' wiring is no mirror image: " + "; ".join(faults))

    # Ports
    # pa and pab reach no gate in the stage, so each gets a Metal3 pad of its own at the lower left.
    routed = [port for port in circuit.ports if port in frame.straps or any(port in channel.nets for channel in frame.route.channels)]
    label_ports(kit, top, frame, routed)
    x = snap(min(frame.straps[SUBSTRATE]) + tech.EDGE_STRAP / 2 + 2 * tech.EDGE_STRAP_GAP + tech.EDGE_STRAP)
    for port in [port for port in circuit.ports if port not in routed]:
        pad = kit.box(top, "Metal3", x - tech.WIRE / 2, -tech.SHORTEST_WIRE - tech.CHANNEL_MARGIN, x + tech.WIRE / 2, -tech.CHANNEL_MARGIN)
        kit.label(top, "Metal3", port, pad.center().x, pad.center().y)
        x = snap(x + tech.WIRE_PITCH * 2)
    return layout


def main(sizing_path, netlist_path, ota_netlist_path, output):
    try:
        layout = build(sizing_path, netlist_path, ota_netlist_path)
    except (SizingError, NetlistError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ota.write(layout, output)
    box = layout.cell(CELL).dbbox()
    print(f"{output}: {CELL} is {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    given = {name: globals().get(name) for name in ("sizing", "netlist", "ota_netlist", "output")}
    unset = [name for name, value in given.items() if not value]
    if unset:
        print(f"error: give {' '.join(f'-rd {name}=PATH' for name in unset)}", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(given["sizing"], given["netlist"], given["ota_netlist"], given["output"]))
