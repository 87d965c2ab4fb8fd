import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from bakgain.layout import ota, pattern, tech
from bakgain.layout.cells import Kit, LayoutError, Pin, capacitor, switch, transistor, via_stack
from bakgain.layout.pattern import PatternError
from bakgain.layout.place import Band, BandPin, Row, Slot, band
from bakgain.layout.route import RoomError, differential, label_ports, stack
from bakgain.layout.tech import snap
from bakgain.netlist import NetlistError, read
from bakgain.sizing import SizingError, load

CELL = "mdac"
SUBSTRATE, SUPPLY = "vss", "vdd"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}

# FLOORPLAN
# Transmission gates of each side from the outside in, {sampling} and {feedback} standing for
# the side's own capacitors. The plate gates drive the array's outer plates from above it. The
# summing-node and inner-plate gates sit between the op-amp and the array.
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
# The array's trunks, at its sides and in its spine, stand this far from its units.
ARRAY_TRUNK_GAP = 2.0
# The spine's trunks stand two trunk pitches apart, which took 8 fF off each summing node's load
# as it settles against one pitch (note "Residue stage layout").
SPINE_PITCH = 2 * tech.TRUNK_PITCH
# Room under the op-amp for the via stacks at the foot of its port risers. Each foot carries a
# Metal2 bar this far either side, so that the stub below it can move clear of the switch stubs.
RISER_FOOT = 1.2
FOOT_REACH = 2 * tech.WIRE_PITCH
# A stub with no room widens its gate's slot by a wire pitch at a time, up to this much.
MOST_SPARE = 8 * tech.WIRE_PITCH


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
        ota.check_parameters(name, item, wanted, source)
    return units


# ARRAY
# Nets below the array take this prefix in the router, so that no trunk of the router crosses
# the array. The array's own feedthroughs join each such net to its namesake above.
BELOW = "below_"
FEEDTHROUGHS = ("voutp", "voutn", "vcm")
SHIELD = "shield"
GAP = "gap"


def mirror_net(net):
    return differential(net, {net[:-1] + "p", net[:-1] + "n"}) or net


def real_net(net):
    return net[len(BELOW):] if net.startswith(BELOW) else net


def array_band(kit, circuit, sizing, units, wiring):
    """The capacitor array with its dummy ring, the load capacitors and the feedthroughs, as a band.

    Each row of units drops its plates to Metal3 tracks in a channel below it. A top plate's
    track runs to a spine of Metal4 trunks in the middle of the array, which leaves at the
    bottom towards the summing-node gates and the op-amp. A bottom plate's track runs to a
    trunk at the array's side, which leaves at the top towards the plate gates. A unit right
    of the centre line is the mirror image of its twin on the left, and so is its wiring with
    the p and n nets exchanged. Each net so has a trunk on either side, and the channel beyond
    joins the two. The load capacitors stand at the upper corners with their pins up.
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
    half = tech.WIRE / 2

    def wire(net, layer, x0, y0, x1, y1):
        box = kit.box(cell, layer, x0, y0, x1, y1)
        if net != SUBSTRATE:
            wiring.setdefault(real_net(net), []).append((layer, box))
        return box

    # Units
    counters = {name: iter(names) for name, names in units.items()}
    dummies = iter(f"dummy_{index}" for index in range(pattern.dummies(stage.units)))
    placed = []
    for row, line in enumerate(rows):
        for column, name in enumerate(line):
            instance = next(dummies) if name == pattern.DUMMY else next(counters[name])
            item = circuit.instances[instance]
            placed.append((row, column, item.nets["top"], item.nets["bottom"]))
    tops = []
    bottoms = []
    for row, column, top, bottom in placed:
        if column < size / 2 and top != SUBSTRATE:
            tops += [top] if top not in tops else []
            bottoms += [bottom] if bottom not in bottoms else []

    # Columns
    # The spine between the two middle columns holds a trunk for each top plate's net on either
    # side, the p side's and the n side's each after a vss trunk. A trunk beside one of the other
    # side would load both summing nodes with a capacitor between them, which counts twice.
    order = [SUBSTRATE] + [net for net in tops if net.endswith("p")] + [SUBSTRATE] + [net for net in tops if not net.endswith("p")]
    spine = [snap((index + 0.5) * SPINE_PITCH) for index in range(len(order))]
    middle_gap = 2 * (spine[-1] + tech.TRUNK / 2 + ARRAY_TRUNK_GAP)
    pitch_x = part.extent.width() + tech.CAP_SPACE
    width = part.extent.width()
    lefts = []
    for column in range(size):
        if column < size / 2:
            lefts.append(snap(-middle_gap / 2 - (size // 2 - column) * width - (size // 2 - 1 - column) * tech.CAP_SPACE))
        else:
            lefts.append(snap(-lefts[size - 1 - column] - width))
    trunk_x, spine_shields = {}, []
    for net, x in zip(order, spine):
        if net == SUBSTRATE:
            spine_shields += [snap(-x), x]
            continue
        trunk_x[("left", net)] = snap(-x)
        trunk_x[("right", mirror_net(net))] = x
    array_left = lefts[0]
    sides = bottoms + [SUBSTRATE]
    for index, net in enumerate(sides):
        x = snap(array_left - ARRAY_TRUNK_GAP - tech.TRUNK / 2 - index * tech.TRUNK_PITCH)
        trunk_x[("left", net)] = x
        trunk_x[("right", mirror_net(net))] = snap(-x)

    # Rows and their channels
    # A channel holds the left half's nets of its row: the top plates' tracks, the outermost
    # unit's lowest, then the bottom plates', with a vss track across the whole array below,
    # between and above them. The lower one keeps the top plates' tracks from the plates of the
    # row below, the middle one keeps a top plate's track from a bottom plate's that runs beside
    # it towards the other end, and the upper one keeps the bottom plates' tracks from the top
    # plates' strips of their own row. An empty track stands between the top plates' tracks and
    # each vss track beside them, which took 13 fF off each summing node's load as it settles
    # against vss tracks right beside them (note "Residue stage layout").
    # Every channel is as tall as the fullest, so that the rows stand at one pitch and the core's
    # centroid is the centre of the whole array. The rows start above the via stacks of the spine's pins.
    orders = []
    for row in range(size):
        left_units = sorted((column, top, bottom) for unit_row, column, top, bottom in placed if unit_row == row and column < size / 2)
        order = [SHIELD, GAP] + [top for _, top, _ in left_units if top != SUBSTRATE] + [GAP, SHIELD]
        order += [bottom for _, _, bottom in left_units if bottom != SUBSTRATE]
        orders.append(order + [SUBSTRATE])
    height = max(len(order) for order in orders) * tech.WIRE_PITCH - (tech.WIRE_PITCH - tech.WIRE) + 2 * tech.CHANNEL_MARGIN
    row_y, tracks, shields, y = [], [], [], tech.SHORTEST_WIRE
    for order in orders:
        places = [snap(y + tech.CHANNEL_MARGIN + tech.WIRE / 2 + index * tech.WIRE_PITCH) for index in range(len(order))]
        tracks.append({net: place for net, place in zip(order, places) if net not in (SHIELD, GAP)})
        shields += [place for net, place in zip(order, places) if net in (SHIELD, SUBSTRATE)]
        row_y.append(snap(y + height - part.extent.bottom))
        y = row_y[-1] + part.extent.top
    band_top = snap(y + tech.CHANNEL_MARGIN)

    # Units and stubs
    ends = {}
    for row, column, top, bottom in placed:
        side = "left" if column < size / 2 else "right"
        if side == "left":
            transform = db.DTrans(db.DVector(lefts[column] - part.extent.left, row_y[row]))
        else:
            transform = db.DTrans(db.DTrans.M90, db.DVector(lefts[column] + part.extent.right, row_y[row]))
        cell.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        for pin in part.pins:
            net = top if pin.role == "top" else bottom
            moved = pin.moved(transform)
            x = moved.choices[0][0]
            ty = tracks[row][net if side == "left" else mirror_net(net)]
            wire(net, "Metal2", x - half, ty - tech.LANDING, x + half, moved.y + tech.LANDING)
            kit.square(cell, "Via2", x, ty, tech.VIA)
            ends.setdefault((row, side, net), []).append(x)

    # Tracks
    reach = {}
    for ty in shields:
        wire(SUBSTRATE, "Metal3", trunk_x[("left", SUBSTRATE)] - tech.LANDING, ty - half, trunk_x[("right", SUBSTRATE)] + tech.LANDING, ty + half)
        for side in ("left", "right"):
            kit.square(cell, "Via3", trunk_x[(side, SUBSTRATE)], ty, tech.VIA)
            reach[(side, SUBSTRATE)] = (min(shields), max(shields))
    for x in spine_shields:
        kit.box(cell, "Metal4", x - tech.TRUNK / 2, min(shields) - tech.LANDING, x + tech.TRUNK / 2, max(shields) + tech.LANDING)
        for ty in shields:
            kit.square(cell, "Via3", x, ty, tech.VIA)
    for (row, side, net), xs in sorted(ends.items()):
        if net == SUBSTRATE:
            continue
        ty = tracks[row][net if side == "left" else mirror_net(net)]
        x = trunk_x[(side, net)]
        wire(net, "Metal3", min(xs + [x]) - tech.LANDING, ty - half, max(xs + [x]) + tech.LANDING, ty + half)
        kit.square(cell, "Via3", x, ty, tech.VIA)
        low, high = reach.get((side, net), (ty, ty))
        reach[(side, net)] = (min(low, ty), max(high, ty))

    # Trunks and pins
    # Spine trunks run down to pins at the band's foot, side trunks up to pins at its top. Each
    # pair of mirror trunks spans the same rows.
    foot, head = snap(tech.SHORTEST_WIRE / 2), snap(band_top - tech.SHORTEST_WIRE / 2)
    for (side, net), x in sorted(trunk_x.items()):
        low, high = reach[(side, net)]
        other = reach[("right" if side == "left" else "left", mirror_net(net))]
        low, high = min(low, other[0]), max(high, other[1])
        pin_y, facing = (foot, "down") if net in tops or mirror_net(net) in tops else (head, "up")
        wire(net, "Metal4", x - tech.TRUNK / 2, min(low, pin_y) - tech.LANDING, x + tech.TRUNK / 2, max(high, pin_y) + tech.LANDING)
        via_stack(kit, cell, "Metal2", "Metal4", x, pin_y)
        result.pins.append(BandPin(net, f"array {side}", Pin(net, "Metal2", ((x, x),), pin_y), facing))
    outline = db.DBox(min(trunk_x.values()) - tech.TRUNK, 0.0, max(trunk_x.values()) + tech.TRUNK, band_top)

    # Feedthroughs
    # voutp on the left, voutn on the right and vcm on both, each a Metal4 trunk from foot to top.
    x = snap(outline.left - ARRAY_TRUNK_GAP)
    for net in ("voutp", "vcm"):
        for side, place, name in (("left", x, net), ("right", snap(-x), mirror_net(net))):
            wire(name, "Metal4", place - tech.TRUNK / 2, foot - tech.LANDING, place + tech.TRUNK / 2, head + tech.LANDING)
            for pin_y, label, facing in ((foot, BELOW + name, "down"), (head, name, "up")):
                via_stack(kit, cell, "Metal2", "Metal4", place, pin_y)
                result.pins.append(BandPin(label, f"feedthrough {side}", Pin(name, "Metal2", ((place, place),), pin_y), facing))
        x = snap(x - tech.TRUNK_PITCH)
    outline += db.DBox(x - tech.TRUNK, 0.0, -x + tech.TRUNK, band_top)

    # Load capacitors
    # At the upper corners, turned over so that their pins face up, the right one the mirror image
    # of the left. Below the array each output would cross to the other side next to the spine's tracks.
    load = capacitor(kit, stage.load.w, stage.load.l)
    turned = load.extent.transformed(db.DTrans(db.DTrans.R180))
    x_inner = snap(outline.left - tech.CAP_SPACE - turned.right)
    y_top = snap(band_top - turned.top)
    for name, flip, x in (("load_p", db.DTrans.R180, x_inner), ("load_n", db.DTrans.M0, snap(-x_inner))):
        transform = db.DTrans(flip, db.DVector(x, y_top))
        cell.insert(db.DCellInstArray(load.cell.cell_index(), transform))
        item = circuit.instances[name]
        for pin in load.pins:
            result.pins.append(BandPin(item.nets[pin.role], name, pin.moved(transform), "up"))
        outline += load.extent.transformed(transform)
    result.extent = db.DBox(outline.left, 0.0, outline.right, max(band_top, outline.top))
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
    """The op-amp's own layout upside down, with a Metal5 riser from each port's track up to a pin above it.

    Turned over, its transistor bands face the stage and its capacitors lie at the far side, so
    the risers cross no Metal5. The op-amp's labels are dropped, since the stage names the nets
    it joins. nets maps each of the op-amp's ports to the net that the router knows it by. A
    pair's risers are mirror images, and a single port gets two risers, one each side, so that
    both halves of the stage see it alike.
    """
    source, frame = ota.build(sizing_path, netlist_path)
    amplifier = layout.create_cell(ota.CELL)
    amplifier.copy_tree(source.cell(ota.CELL))
    for index in kit.texts.values():
        amplifier.shapes(index).clear()
    box = amplifier.dbbox()
    flip = db.DTrans(db.DTrans.M0, db.DVector(0, box.top + box.bottom))
    cell = kit.new_cell("ota_band")
    cell.insert(db.DCellInstArray(amplifier.cell_index(), flip))
    result = Band("ota", cell, rails=[(net, snap(box.top + box.bottom - y)) for net, y in frame.rails])
    integer_flip = db.Trans(db.Trans.M0, db.Vector(0, round((box.top + box.bottom) / layout.dbu)))
    metal4 = db.Region(amplifier.begin_shapes_rec(kit.layers["Metal4"])).merged().transformed(integer_flip)
    foot = snap(box.top + RISER_FOOT / 2)

    def free(x, y):
        pad = db.DBox(x - tech.WIRE / 2, y - tech.SHORTEST_WIRE / 2, x + tech.WIRE / 2, y + tech.SHORTEST_WIRE / 2)
        keep = pad.enlarged(tech.METAL_SPACE, tech.METAL_SPACE).to_itype(layout.dbu)
        return metal4.interacting(db.Region(keep)).is_empty()

    risers = {}

    def riser(port, x, y, low):
        kit.square(cell, "Via3", x, y, tech.VIA)
        kit.box(cell, "Metal4", x - tech.WIRE / 2, y - tech.SHORTEST_WIRE / 2, x + tech.WIRE / 2, y + tech.SHORTEST_WIRE / 2)
        kit.square(cell, "Via4", x, y, tech.VIA)
        net = nets[port]
        risers.setdefault(real_net(net), []).append(("Metal5", kit.box(cell, "Metal5", x - tech.WIRE / 2, low - tech.LANDING, x + tech.WIRE / 2, foot)))
        via_stack(kit, cell, "Metal2", "Metal5", x, foot)
        kit.box(cell, "Metal2", x - FOOT_REACH, foot - tech.WIRE / 2, x + FOOT_REACH, foot + tech.WIRE / 2)
        # A stub lands on the foot's via or a wire pitch clear of it.
        reach = FOOT_REACH - tech.LANDING
        choices = ((snap(x - reach), snap(x - tech.WIRE_PITCH)), (x, x), (snap(x + tech.WIRE_PITCH), snap(x + reach)))
        result.pins.append(BandPin(net, "ota", Pin(port, "Metal2", choices, foot), "up"))

    def points(port, sign):
        """Grid points along each of the port's tracks on one side of the centre line, the track
        nearest the top first, then the point furthest out."""
        found = []
        for channel in frame.route.channels:
            if port in channel.nets:
                low, high = channel.spans[port]
                y = snap(box.top + box.bottom - channel.track_y(port))
                start, stop = round((low + tech.LANDING) / tech.GRID), round((high - tech.LANDING) / tech.GRID)
                found += [(snap(step * tech.GRID), y) for step in range(start, stop + 1)]
        if not found:
            raise LayoutError(f"the op-amp's port {port} reaches no track")
        inside = FOOT_REACH + tech.WIRE_PITCH / 2
        return sorted(((x, y) for x, y in found if sign * x >= inside), key=lambda point: (-point[1], -abs(point[0])))

    taken = []

    def clear(x, y):
        return free(x, y) and all(abs(x - other) >= 2 * FOOT_REACH + tech.WIRE_PITCH for other in taken)

    done = set()
    for port in [port for port in ota.PORTS if port not in (SUPPLY, SUBSTRATE)]:
        if port in done:
            continue
        mate = differential(port, set(ota.PORTS))
        if mate is None:
            left_port, right_port = port, port
        else:
            left_port, right_port = (port, mate) if real_net(nets[port]).endswith("p") else (mate, port)
        right = points(right_port, 1)
        found = None
        for x, y in points(left_port, -1):
            other = next((other_y for other_x, other_y in right if abs(other_x + x) < 1e-6 and clear(other_x, other_y)), None)
            if other is not None and clear(x, y):
                found = (x, y, other)
                break
        if found is None:
            raise LayoutError(f"no mirror-image room for risers from the op-amp's {left_port} and {right_port}")
        x, y, other_y = found
        # Both risers of a pair run down to the lower of their two tracks, as the router's trunks do.
        low = min(y, other_y)
        riser(left_port, x, y, low)
        riser(right_port, snap(-x), other_y, low)
        taken += [x, snap(-x)]
        done |= {port, mate or port}
    result.extent = db.DBox(box.left, box.bottom, box.right, box.top + RISER_FOOT)
    return result, risers


# SYMMETRY
def asymmetry(wiring, pairs):
    """Pairs of nets whose wiring is no mirror image about x = 0, each with what differs.

    On each layer the mirror image of one half's wires must stand where the other half's do to
    the database unit, each horizontal wire with the same length and each vertical wire at the
    same x, with the same length of vertical wire in all. Two halves that cross the centre line lie on tracks of
    their own, and the output short on the centre line gives each half one long and one short
    stub, so neither a track's height nor a stub's own length is held.
    """
    faults = []

    def units(value):
        return round(value / tech.DBU)

    def summary(shapes, mirrored):
        places, length = Counter(), Counter()
        for layer, box in shapes:
            left, right = (-box.right, -box.left) if mirrored else (box.left, box.right)
            horizontal = box.width() > box.height()
            places[(layer, horizontal, units(left), units(right), units(box.height()) if horizontal else 0)] += 1
            if not horizontal:
                length[layer] += units(box.height())
        return places, length

    for positive, negative in pairs:
        ours, theirs = wiring.get(positive, []), wiring.get(negative, [])
        if not ours or not theirs:
            faults.append(f"{positive} and {negative}: {'no wiring' if not ours and not theirs else 'wiring on one only'}")
            continue
        (our_places, our_length), (their_places, their_length) = summary(ours, True), summary(theirs, False)
        if our_places != their_places:
            extra = sum(((our_places - their_places) + (their_places - our_places)).values())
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
    wiring, array_wiring = {}, {}

    # Bands from the bottom up
    # The op-amp, the summing-node and inner-plate gates, the array, then the plate gates. Each
    # switch row faces a channel of its own, since two rows of alike small devices facing one
    # channel would put six stubs where a device's width holds three.
    inner_nmos = band(kit, "inner_nmos", "p", SUBSTRATE, gate_row(kit, circuit, INNER_GATES, "nmos", spare), None)
    inner_pmos = band(kit, "inner_pmos", "n", SUPPLY, gate_row(kit, circuit, INNER_GATES, "pmos", spare), None)
    array = array_band(kit, circuit, sizing, units, array_wiring)
    plates_nmos = band(kit, "plates_nmos", "p", SUBSTRATE, gate_row(kit, circuit, PLATE_GATES, "nmos", spare, axis=True), None)
    plates_pmos = band(kit, "plates_pmos", "n", SUPPLY, gate_row(kit, circuit, PLATE_GATES, "pmos", spare, axis=True), None)
    # The op-amp's cells come in last, since a copied cell takes a new name where one is taken already.
    below = {port: BELOW + net if net in FEEDTHROUGHS else net for port, net in circuit.instances["ota"].nets.items()}
    amplifier, risers = amplifier_band(kit, layout, sizing_path, ota_netlist_path, below)
    bands = [amplifier, inner_nmos, inner_pmos, array, plates_nmos, plates_pmos]
    frame = stack(kit, top, bands)

    # Channel i lies between bands i and i + 1, so a trunk from below the array to above it crosses it.
    level = bands.index(array)
    crossing = sorted(net for net, (first, last) in frame.route.reach.items() if net in frame.route.trunks and first < level <= last)
    if crossing:
        raise LayoutError(f"router trunks of {', '.join(crossing)} would cross the array")

    # Wiring of each net in the top cell's coordinates
    for net, shapes in frame.wiring.items():
        wiring.setdefault(real_net(net), []).extend(shapes)
    for part, shapes in ((amplifier, risers), (array, array_wiring)):
        offset = frame.offsets[bands.index(part)]
        for net, items in shapes.items():
            wiring.setdefault(net, []).extend((layer, box.moved(db.DVector(0, offset))) for layer, box in items)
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
