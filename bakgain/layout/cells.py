from dataclasses import dataclass, replace

import klayout.db as db

from bakgain.layout import tech
from bakgain.layout.tech import snap


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """A terminal that the router reaches with a vertical Metal2 stub.

    Each choice is an x range on the pin's metal where the stub may land, at height y.
    """
    role: str
    layer: str
    choices: tuple
    y: float

    def moved(self, transform):
        ends = [(transform * db.DPoint(a, self.y), transform * db.DPoint(b, self.y)) for a, b in self.choices]
        choices = tuple(sorted((snap(min(p.x, q.x)), snap(max(p.x, q.x))) for p, q in ends))
        return replace(self, choices=choices, y=snap(ends[0][0].y))


@dataclass(frozen=True)
class Part:
    """A drawn cell with its pins, outline and kind. A transistor also gives its active box."""
    cell: object
    pins: tuple
    extent: object
    kind: str
    active: object = None


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.layers = {name: layout.layer(*spec) for name, spec in tech.LAYERS.items()}
        self.texts = {name: layout.layer(*spec) for name, spec in tech.TEXT.items()}
        self.parts = {}

    def box(self, cell, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        cell.shapes(self.layers[layer]).insert(box)
        return box

    def square(self, cell, layer, x, y, size):
        return self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.texts[layer]).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, tech.LIBRARY, parameters)
        if cell is None:
            raise LayoutError(f"the {tech.LIBRARY} library has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def new_cell(self, name):
        if self.layout.has_cell(name):
            raise LayoutError(f"cell {name} is drawn twice")
        return self.layout.create_cell(name)


def microns(value):
    return f"{round(value, 4):g}u"


def cell_name(kind, **sizes):
    return "_".join([kind] + [f"{key}{value:g}" for key, value in sizes.items()]).replace(".", "p")


# VIA STACK
def via_stack(kit, cell, bottom, top, x, y):
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    for lower, upper in zip(tech.METALS[low:high], tech.METALS[low + 1:high + 1]):
        via = tech.VIAS[(lower, upper)]
        if via == "TopVia1":
            kit.square(cell, via, x, y, tech.TOPVIA1)
            kit.square(cell, "Metal5", x, y, tech.STACK_ISLAND)
            kit.square(cell, "TopMetal1", x, y, tech.TOPMETAL1_WIDTH)
        else:
            kit.square(cell, via, x, y, tech.VIA)
            for metal in (lower, upper):
                kit.box(cell, metal, x - tech.WIRE / 2, y - tech.SHORTEST_WIRE / 2, x + tech.WIRE / 2, y + tech.SHORTEST_WIRE / 2)


# TRANSISTOR
def device_cell(kit, name, kind, w, l, fingers):
    """A new cell holding the kit's PCell, with its finger width, finger pitch and active length."""
    finger = w / fingers
    if abs(snap(finger) - finger) > 1e-9:
        raise LayoutError(f"{kind} w = {w:g} um over {fingers} fingers is off the {tech.GRID} um grid")
    pitch = l + tech.FINGER_EXTRA
    active = fingers * pitch + tech.ACTIV_EXTRA
    cell = kit.new_cell(name)
    device = kit.pcell(kind, {"w": microns(w), "l": microns(l), "ng": fingers})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    return cell, finger, pitch, active


def strips(kit, cell, fingers, pitch, finger, low, high):
    """Metal1 strips from every other diffusion up to high (drains) and the rest down to low (sources)."""
    for index in range(fingers + 1):
        x = index * pitch + tech.STRIP_OFFSET
        if index % 2:
            kit.box(cell, "Metal1", x, finger - tech.GRID, x + tech.STRIP_WIDTH, high)
        else:
            kit.box(cell, "Metal1", x, low, x + tech.STRIP_WIDTH, tech.GRID)


def gate(kit, cell, finger, active):
    """The poly bar over the fingers with a contact pad at each end. Returns the bar's and the pads' middles."""
    reach = tech.GATE_REACH
    bar_middle = finger + tech.BAR_GAP + tech.BAR / 2
    pad_middle = tech.GATE_PAD_GAP + tech.GATE_PAD / 2
    kit.box(cell, "GatPoly", -reach, bar_middle - tech.BAR / 2, active + reach, bar_middle + tech.BAR / 2)
    for x in (-pad_middle, active + pad_middle):
        kit.square(cell, "Cont", x, bar_middle, tech.CONT)
        kit.square(cell, "Metal1", x, bar_middle, tech.GATE_PAD)
    return bar_middle, pad_middle


def transistor(kit, kind, w, l, fingers):
    """One kit MOS with a poly gate bar, a gate contact at each end and Metal1 straps.

    The drain strap and the gate bar face +y, the source strap -y. The source strap runs out
    under the gate contacts to the part's edges, so that even a one finger device has room
    for a source stub beside its drain stub.
    """
    key = (kind, round(w, 4), round(l, 4), fingers)
    if key in kit.parts:
        return kit.parts[key]
    cell, finger, pitch, active = device_cell(kit, cell_name(kind, w=w, l=l, f=fingers), kind, w, l, fingers)

    # Source and drain straps
    low, high = -tech.STRAP_REACH, finger + tech.STRAP_REACH
    strips(kit, cell, fingers, pitch, finger, low, high)
    left, right = tech.STRIP_OFFSET, active - tech.STRIP_OFFSET
    reach = tech.GATE_REACH
    kit.box(cell, "Metal1", -reach, low, active + reach, -tech.STRAP_GAP)
    kit.box(cell, "Metal1", left, finger + tech.STRAP_GAP, right, high)

    # Gate bar and contacts
    bar_middle, pad_middle = gate(kit, cell, finger, active)

    pins = (
        Pin("g", "Metal1", ((snap(-pad_middle),) * 2, (snap(active + pad_middle),) * 2), snap(bar_middle)),
        Pin("d", "Metal1", ((snap(left + tech.LANDING), snap(right - tech.LANDING)),), snap(high - tech.STRAP / 2)),
        Pin("s", "Metal1", ((snap(-reach + tech.LANDING), snap(active + reach - tech.LANDING)),), snap(low + tech.STRAP / 2)),
    )
    part = Part(cell, pins, db.DBox(-reach, low, active + reach, high), kind, db.DBox(0, 0, active, finger))
    kit.parts[key] = part
    return part


# SWITCH
def switch(kit, kind, w, l, fingers, spread=0.0):
    """A transistor that bridges the two halves of a differential net from the centre line.

    The drain strap (pin d) rises clear of the gate contacts, so that it and the source strap
    (pin s) can both run on past the gate contacts to either side. The drain's stub lands
    left of the gate contacts and the source's right of them, one wire pitch out, so the two
    stubs are mirror images about the part's middle. The gate's stub lands on the drain's side,
    so that in a pair of switches that put opposite halves on their drain straps, each half
    has the gate's stub beside it once. spread moves both stub points further out by half its
    value each.
    """
    key = ("switch", kind, round(w, 4), round(l, 4), fingers, round(spread, 4))
    if key in kit.parts:
        return kit.parts[key]
    cell, finger, pitch, active = device_cell(kit, cell_name(f"{kind}_switch", w=w, l=l, f=fingers, s=spread), kind, w, l, fingers)

    # Gate bar and contacts
    bar_middle, pad_middle = gate(kit, cell, finger, active)

    # Source and drain straps
    # Both run the same length, out to the stub points plus a landing.
    out = snap(pad_middle + tech.WIRE_PITCH + spread / 2)
    left, right = -out - tech.LANDING, active + out + tech.LANDING
    low = -tech.STRAP_REACH
    raised = snap(bar_middle + tech.GATE_PAD / 2 + tech.METAL1_WIDE_SPACE)
    high = raised + tech.STRAP
    strips(kit, cell, fingers, pitch, finger, low, high)
    kit.box(cell, "Metal1", left, low, right, -tech.STRAP_GAP)
    kit.box(cell, "Metal1", left, raised, right, high)

    pins = (
        Pin("g", "Metal1", ((snap(-pad_middle),) * 2,), snap(bar_middle)),
        Pin("d", "Metal1", ((snap(-out),) * 2,), snap(high - tech.STRAP / 2)),
        Pin("s", "Metal1", ((snap(active + out),) * 2,), snap(low + tech.STRAP / 2)),
    )
    part = Part(cell, pins, db.DBox(left, low, right, high), kind, db.DBox(0, 0, active, finger))
    kit.parts[key] = part
    return part


# TIES
def tie_strip(kit, cell, kind, x0, y0, x1, y1):
    """A substrate (kind p) or well (kind n) tie of active, Metal1 and a row of contacts along it."""
    kit.box(cell, "Activ", x0, y0, x1, y1)
    kit.box(cell, "Metal1", x0, y0, x1, y1)
    if kind == "p":
        kit.box(cell, "pSD", x0 - tech.PSD_OVER_TIE, y0 - tech.PSD_OVER_TIE, x1 + tech.PSD_OVER_TIE, y1 + tech.PSD_OVER_TIE)
    along = abs(x1 - x0) >= abs(y1 - y0)
    start, length = (min(x0, x1), abs(x1 - x0)) if along else (min(y0, y1), abs(y1 - y0))
    count = int((length - 2 * tech.TIE_CONT_END - tech.CONT) // tech.TIE_CONT_PITCH) + 1
    if count < 1:
        raise LayoutError(f"a tie strip of {length:.3f} um holds no contact")
    first = start + (length - (count - 1) * tech.TIE_CONT_PITCH) / 2
    for index in range(count):
        offset = snap(first + index * tech.TIE_CONT_PITCH)
        x, y = (offset, (y0 + y1) / 2) if along else ((x0 + x1) / 2, offset)
        kit.square(cell, "Cont", x, y, tech.CONT)


def guard_ring(kit, cell, kind, inner, open_bottom=False):
    """A tie ring of width TIE around the box inner. An open ring leaves its bottom side to a rail."""
    outer = inner.enlarged(tech.TIE, tech.TIE)
    if not open_bottom:
        tie_strip(kit, cell, kind, outer.left, outer.bottom, outer.right, inner.bottom)
    tie_strip(kit, cell, kind, outer.left, inner.top, outer.right, outer.top)
    tie_strip(kit, cell, kind, outer.left, inner.bottom, inner.left, inner.top)
    tie_strip(kit, cell, kind, inner.right, inner.bottom, outer.right, inner.top)
    return outer


# MATCHED PAIR
def gate_side(pattern, place):
    """The side (-1 left, 1 right) of a unit's gate stub: towards a neighbour of the other letter,
    the row's middle first. A and B gate stubs then meet in each gap between an A and a B."""
    inward = 1 if place < len(pattern) / 2 else -1
    for side in (inward, -inward):
        if 0 <= place + side < len(pattern) and pattern[place + side] != pattern[place]:
            return side
    return inward


def unit_pins(unit, side):
    """The unit's pins at fixed points, so that every unit of a pair has its stubs in the same places.

    Source and drain sit a wire pitch apart about the middle, and the gate on the pad at side.
    A unit too narrow for that keeps its pins' whole ranges.
    """
    middle = unit.active.center().x
    pins = []
    for pin in unit.pins:
        if pin.role == "g":
            x = pin.choices[0][0] if side < 0 else pin.choices[-1][0]
        else:
            x = snap(middle + (tech.WIRE_PITCH if pin.role == "d" else -tech.WIRE_PITCH) / 2)
            if not any(low <= x <= high for low, high in pin.choices):
                return unit.pins
        pins.append(replace(pin, choices=((x, x),)))
    return pins


def matched_pair(kit, name, kind, w, l, fingers, pattern, spread=0.0, dummies=False):
    """Transistors A and B cut into equal units laid out in the order pattern, such as ABBA.

    Neighbouring units are DEVICE_GAP apart, plus spread where their stubs need the room.
    With dummies, an off unit of one finger stands at each end at the same spacing, so that
    the end units see a gate beside them as the inner ones do.

    The units sit in their own well inside a well tie ring, with a substrate tie ring around
    that. The substrate ring is open at the bottom, where a row's rail closes it, and the
    part's origin is on that rail's centre line. Pin roles are the unit's letter and place,
    then its terminal (A0.g, B1.d), and well for the well tie. A dummy has no pins, since
    its gate, drain and source join the well ring on Metal1.
    """
    if kind != "pmos":
        raise LayoutError(f"{name}: a pair in its own well must be pmos, not {kind}")
    units = pattern.count("A")
    if units != pattern.count("B") or set(pattern) != {"A", "B"} or fingers % units:
        raise LayoutError(f"{name}: {fingers} fingers do not split into the pattern {pattern}")
    unit = transistor(kit, kind, w / units, l, fingers // units)
    dummy = transistor(kit, kind, w / fingers, l, 1) if dummies else None
    cell = kit.new_cell(name)

    # Units
    row = ("D" if dummies else "") + pattern + ("D" if dummies else "")
    pins, placed, x = [], [], 0.0
    for index, letter in enumerate(row):
        part = dummy if letter == "D" else unit
        mirror = index >= len(row) / 2
        origin = x + part.extent.right if mirror else x - part.extent.left
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(origin), snap(-part.extent.bottom)))
        cell.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        placed.append((letter, part, transform))
        if letter != "D":
            place = index - (1 if dummies else 0)
            side = gate_side(pattern, place) * (-1 if mirror else 1)
            pins += [replace(pin.moved(transform), role=f"{letter}{place}.{pin.role}") for pin in unit_pins(unit, side)]
        x += part.extent.width() + tech.DEVICE_GAP + spread
    inside = db.DBox(0, 0, x - tech.DEVICE_GAP - spread, unit.extent.height())

    # Rings
    around = inside.enlarged(tech.RING_CLEARANCE, tech.RAIL_TO_STRAP)
    if around.height() / 2 > tech.WELL_TIE_REACH:
        raise LayoutError(f"{name}: the middle of each finger is {around.height() / 2:.2f} um from the well tie ring, "
                          f"past the kit's {tech.WELL_TIE_REACH:g} um. Its fingers are too wide")
    well_tie = guard_ring(kit, cell, "n", around)
    well = well_tie.enlarged(tech.NWELL_OVER_TIE, tech.NWELL_OVER_TIE)
    kit.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    outline = guard_ring(kit, cell, "p", well.enlarged(tech.NWELL_TO_PTIE, tech.NWELL_TO_PTIE), open_bottom=True)
    along = ((snap(well_tie.left + tech.LANDING), snap(well_tie.right - tech.LANDING)),)
    pins.append(Pin("well", "Metal1", along, snap(well_tie.top - tech.TIE / 2)))

    # Dummy ties
    # Metal1 from the ring into the dummy's outer side meets its source strap and outer gate pad,
    # and runs on to the start of its drain strap.
    for letter, part, transform in placed:
        if letter == "D":
            reach = -part.extent.left
            tie = db.DBox(-reach - tech.RING_CLEARANCE - tech.TIE / 2, part.extent.bottom, tech.STRIP_OFFSET, part.extent.top)
            tie = tie.transformed(transform)
            kit.box(cell, "Metal1", tie.left, tie.bottom, tie.right, tie.top)

    shift = db.DTrans(db.DVector(snap(-inside.center().x), snap(-(outline.bottom + tech.TIE / 2))))
    cell.transform(shift)
    return Part(cell, tuple(pin.moved(shift) for pin in pins), outline.transformed(shift), "pair")


# CAPACITOR
def capacitor(kit, w, l):
    """A MIM capacitor whose plates come down to Metal2 pins top and bottom below its lower edge.

    The top plate leaves on a TopMetal1 strip and drops through TopVia1. The bottom plate
    leaves on a Metal5 tab. Both stacks keep STACK_TO_PLATE from the plate's Metal5.
    """
    key = ("cmim", round(w, 4), round(l, 4))
    if key in kit.parts:
        return kit.parts[key]
    cell = kit.new_cell(cell_name("cmim", w=w, l=l))
    device = kit.pcell("cmim", {"w": microns(w), "l": microns(l)})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    plate = tech.METAL5_OVER_MIM
    island = tech.STACK_ISLAND
    y = snap(-tech.STACK_BELOW_MIM)
    apart = (tech.TOPMETAL1_WIDTH + island) / 2 + tech.STACK_TO_PLATE
    top_x, bottom_x = snap((w - apart) / 2), snap((w + apart) / 2)

    # Top plate
    # The strip runs one strip width into the plate, past the PCell's own TopMetal1 inset.
    half = tech.TOPMETAL1_WIDTH / 2
    low = -tech.REACH_BELOW_MIM
    kit.box(cell, "TopMetal1", top_x - half, low, top_x + half, tech.TOPMETAL1_WIDTH)
    via_stack(kit, cell, "Metal2", "TopMetal1", top_x, y)

    # Bottom plate
    kit.box(cell, "Metal5", bottom_x - island / 2, y - island / 2, bottom_x + island / 2, -plate + island / 2)
    via_stack(kit, cell, "Metal2", "Metal5", bottom_x, y)

    pins = (Pin("top", "Metal2", ((top_x, top_x),), y), Pin("bottom", "Metal2", ((bottom_x, bottom_x),), y))
    part = Part(cell, pins, db.DBox(-plate, low, w + plate, l + plate), "cmim")
    kit.parts[key] = part
    return part


# RESISTOR
def resistor(kit, kind, w, l, lying):
    """A straight poly resistor with Metal1 pins p and n at its ends.

    Lying along x, p is the right end. Standing, p is the bottom end and the top end reaches
    its pin through a Metal1 tab beside the body, so that both stubs can run down.
    """
    key = (kind, round(w, 4), round(l, 4), lying)
    if key in kit.parts:
        return kit.parts[key]
    cell = kit.new_cell(cell_name(f"{kind}_{'lying' if lying else 'standing'}", w=w, l=l))
    device = kit.pcell(kind, {"w": microns(w), "l": microns(l)})
    bounds = device.dbbox()
    reaches = (-bounds.left, -bounds.bottom, bounds.right - w, bounds.top - l)
    wanted = (tech.RESISTOR_SIDE, tech.RESISTOR_HEAD, tech.RESISTOR_SIDE, tech.RESISTOR_HEAD)
    if any(abs(reach - want) > tech.DBU / 2 for reach, want in zip(reaches, wanted)):
        raise LayoutError(f"the {kind} PCell reaches {', '.join(f'{reach:.3f}' for reach in reaches)} um past its body "
                          f"(left, bottom, right, top), not the {tech.RESISTOR_SIDE:g} and {tech.RESISTOR_HEAD:g} um of tech.py")
    metal = db.Region(device.begin_shapes_rec(kit.layers["Metal1"])).merged()
    ends = [polygon.bbox().to_dtype(kit.layout.dbu) for polygon in metal.each() if polygon.bbox().top <= 0]
    if len(ends) != 1:
        raise LayoutError(f"the {kind} PCell drew {len(ends)} Metal1 contacts below its body, not one")
    bottom = ends[0]
    top = db.DBox(bottom.left, l - bottom.top, bottom.right, l - bottom.bottom)

    if lying:
        transform = db.DTrans(db.DTrans.R90, db.DVector(l, 0))
        cell.insert(db.DCellInstArray(device.cell_index(), transform))
        p, n = bottom.transformed(transform).center(), top.transformed(transform).center()
        pins = (Pin("p", "Metal1", ((snap(p.x),) * 2,), snap(p.y)), Pin("n", "Metal1", ((snap(n.x),) * 2,), snap(n.y)))
        extent = bounds.transformed(transform)
    else:
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        tab_x = snap(bounds.right + tech.WIRE_PITCH)
        tab_end = tab_x + tech.LANDING
        kit.box(cell, "Metal1", top.left, top.bottom, tab_end, top.top)
        p, n = bottom.center(), top.center()
        pins = (Pin("p", "Metal1", ((snap(p.x),) * 2,), snap(p.y)), Pin("n", "Metal1", ((tab_x, tab_x),), snap(n.y)))
        extent = db.DBox(bounds.left, bounds.bottom, tab_end, bounds.top)
    part = Part(cell, pins, extent, kind)
    kit.parts[key] = part
    return part
