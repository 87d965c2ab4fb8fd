from dataclasses import dataclass, replace

import klayout.db as db

from bakgain.layout import tech
from bakgain.layout.tech import snap


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """A terminal that the router reaches with a vertical Metal2 stub.

    Each choice is an x range where the stub may land on the pin's metal, at height y.
    """
    role: str
    layer: str
    choices: tuple
    y: float

    def moved(self, trans):
        ends = [(trans * db.DPoint(a, self.y), trans * db.DPoint(b, self.y)) for a, b in self.choices]
        choices = tuple((snap(min(p.x, q.x)), snap(max(p.x, q.x))) for p, q in ends)
        return replace(self, choices=choices, y=snap(ends[0][0].y))


@dataclass(frozen=True)
class Part:
    """A drawn cell, its pins and its outline in its own coordinates."""
    cell: object
    pins: tuple
    extent: object

    def pin(self, role):
        return next(pin for pin in self.pins if pin.role == role)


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

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, tech.LIBRARY, params)
        if cell is None:
            raise LayoutError(f"the {tech.LIBRARY} library has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def new_cell(self, name):
        if self.layout.has_cell(name):
            raise LayoutError(f"cell {name} is drawn twice")
        return self.layout.create_cell(name)


def microns(value):
    return f"{round(value, 4):g}u"


# VIA STACK
def via_stack(kit, cell, bottom, top, x, y):
    """Vias and landing pads from metal bottom up to metal top, centred on (x, y)."""
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    for lower, upper in zip(tech.METALS[low:high], tech.METALS[low + 1:high + 1]):
        via = tech.VIAS[(lower, upper)]
        if via == "TopVia1":
            kit.square(cell, via, x, y, tech.TOPVIA1)
            kit.square(cell, "Metal5", x, y, tech.TOPVIA1 + 2 * tech.TOPVIA1_IN_METAL5)
            kit.square(cell, "TopMetal1", x, y, tech.TOPMETAL1_WIDTH)
        else:
            kit.square(cell, via, x, y, tech.VIA)
            for metal in (lower, upper):
                kit.box(cell, metal, x - tech.WIRE / 2, y - 0.28, x + tech.WIRE / 2, y + 0.28)


# TRANSISTOR
def transistor(kit, kind, w, l, fingers):
    """One kit MOS with a poly gate bar, a gate contact at each end and Metal1 straps.

    The drain strap and the gate bar face +y, the source strap -y.
    """
    key = ("mos", kind, round(w, 4), round(l, 4), fingers)
    if key in kit.parts:
        return kit.parts[key]
    finger = w / fingers
    if abs(snap(finger) - finger) > 1e-9:
        raise LayoutError(f"{kind} w = {w} um over {fingers} fingers is off the {tech.GRID} um grid")
    pitch = l + tech.FINGER_EXTRA
    active = fingers * pitch + tech.ACTIV_EXTRA
    cell = kit.new_cell(f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p"))
    device = kit.pcell(kind, {"w": microns(w), "l": microns(l), "ng": fingers})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    # SOURCE AND DRAIN STRAPS
    low, high = -tech.STRAP_GAP - tech.STRAP, finger + tech.STRAP_GAP + tech.STRAP
    for index in range(fingers + 1):
        x = index * pitch + tech.STRIP_OFFSET
        if index % 2:
            kit.box(cell, "Metal1", x, finger - 0.01, x + tech.STRIP_WIDTH, high)
        else:
            kit.box(cell, "Metal1", x, low, x + tech.STRIP_WIDTH, 0.01)
    left, right = tech.STRIP_OFFSET, active - tech.STRIP_OFFSET
    kit.box(cell, "Metal1", left, low, right, -tech.STRAP_GAP)
    kit.box(cell, "Metal1", left, finger + tech.STRAP_GAP, right, high)

    # GATE BAR AND CONTACTS
    bar_low = finger + tech.BAR_GAP
    bar_middle = bar_low + tech.BAR / 2
    pad_middle = tech.GATE_PAD_GAP + tech.GATE_PAD / 2
    kit.box(cell, "GatPoly", -tech.GATE_PAD_GAP - tech.GATE_PAD, bar_low, active + tech.GATE_PAD_GAP + tech.GATE_PAD, bar_low + tech.BAR)
    for x in (-pad_middle, active + pad_middle):
        kit.square(cell, "Cont", x, bar_middle, tech.CONT)
        kit.square(cell, "Metal1", x, bar_middle, tech.GATE_PAD)

    margin = tech.VIA / 2 + tech.VIA_END + 0.055
    pins = (
        Pin("g", "Metal1", ((snap(-pad_middle),) * 2, (snap(active + pad_middle),) * 2), snap(bar_middle)),
        Pin("d", "Metal1", ((snap(left + margin), snap(right - margin)),), snap(high - tech.STRAP / 2)),
        Pin("s", "Metal1", ((snap(left + margin), snap(right - margin)),), snap(low + tech.STRAP / 2)),
    )
    extent = db.DBox(-tech.GATE_PAD_GAP - tech.GATE_PAD, low, active + tech.GATE_PAD_GAP + tech.GATE_PAD, high)
    part = Part(cell, pins, extent)
    kit.parts[key] = part
    return part


def transistor_active(part):
    """The box of a transistor part's active region."""
    extent = part.extent
    return db.DBox(extent.left + tech.GATE_PAD_GAP + tech.GATE_PAD, extent.bottom + tech.STRAP_GAP + tech.STRAP,
                   extent.right - tech.GATE_PAD_GAP - tech.GATE_PAD, extent.top - tech.STRAP_GAP - tech.STRAP)


# TIES
def tie_strip(kit, cell, kind, x0, y0, x1, y1):
    """A substrate (kind p) or well (kind n) tie: active, a row of contacts and Metal1."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    kit.box(cell, "Activ", x0, y0, x1, y1)
    kit.box(cell, "Metal1", x0, y0, x1, y1)
    if kind == "p":
        kit.box(cell, "pSD", x0 - tech.PSD_OVER_TIE, y0 - tech.PSD_OVER_TIE, x1 + tech.PSD_OVER_TIE, y1 + tech.PSD_OVER_TIE)
    along = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    end = tech.CONT_IN_ACTIV + 0.1
    count = int((length - 2 * end - tech.CONT) // tech.TIE_CONT_PITCH) + 1
    if count < 1:
        raise LayoutError(f"a tie strip of {length:.3f} um holds no contact")
    start = (length - (count - 1) * tech.TIE_CONT_PITCH) / 2
    for index in range(count):
        offset = start + index * tech.TIE_CONT_PITCH
        if along:
            kit.square(cell, "Cont", snap(x0 + offset), (y0 + y1) / 2, tech.CONT)
        else:
            kit.square(cell, "Cont", (x0 + x1) / 2, snap(y0 + offset), tech.CONT)


def guard_ring(kit, cell, kind, inner):
    """A closed tie ring of width TIE whose inside edge is the box inner."""
    t = tech.TIE
    outer = inner.enlarged(t, t)
    tie_strip(kit, cell, kind, outer.left, outer.bottom, outer.right, inner.bottom)
    tie_strip(kit, cell, kind, outer.left, inner.top, outer.right, outer.top)
    tie_strip(kit, cell, kind, outer.left, inner.bottom, inner.left, inner.top)
    tie_strip(kit, cell, kind, inner.right, inner.bottom, outer.right, inner.top)
    return outer


# MATCHED PAIR
def matched_pair(kit, name, kind, w, l, fingers, pattern):
    """Two equal transistors A and B split into units in the order pattern (ABBA for a common centroid).

    Each unit has fingers / (units per side) fingers. The pair sits in its own well inside a
    well tie ring, with a substrate tie ring around that. The part's origin is the centre
    line of the bottom substrate tie, so that it can sit on a row's rail.
    """
    if kind != "pmos":
        raise LayoutError(f"{name}: a matched pair in its own well must be pmos")
    per_side = pattern.count("A")
    if per_side != pattern.count("B") or fingers % per_side:
        raise LayoutError(f"{name}: {fingers} fingers do not split into the pattern {pattern}")
    unit = transistor(kit, kind, w / per_side, l, fingers // per_side)
    cell = kit.new_cell(name)
    t = tech.TIE

    # UNITS
    width = unit.extent.width()
    base = t / 2 + tech.NWELL_TO_PTIE + tech.NWELL_OVER_TIE + t + tech.RAIL_TO_STRAP - unit.extent.bottom
    pins, x = [], 0.0
    for index, side in enumerate(pattern):
        mirror = index >= len(pattern) / 2
        origin = x - unit.extent.left if not mirror else x + unit.extent.right
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(origin), snap(base)))
        cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
        pins += [replace(pin.moved(trans), role=f"{side}{index}.{pin.role}") for pin in unit.pins]
        x += width + tech.DEVICE_GAP
    units = db.DBox(0, base + unit.extent.bottom, x - tech.DEVICE_GAP, base + unit.extent.top)

    # RINGS
    well_inner = units.enlarged(tech.RING_CLEARANCE + (t / 2 if False else 0), tech.RAIL_TO_STRAP)
    well_outer = guard_ring(kit, cell, "n", well_inner)
    well = well_outer.enlarged(tech.NWELL_OVER_TIE, tech.NWELL_OVER_TIE)
    kit.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    substrate_outer = guard_ring(kit, cell, "p", well.enlarged(tech.NWELL_TO_PTIE, tech.NWELL_TO_PTIE))
    pins.append(Pin("well", "Metal1", ((snap(well_outer.left + 0.3), snap(well_outer.right - 0.3)),), snap(well_outer.top - t / 2)))

    # Shift so that the bottom substrate tie is centred on y = 0.
    shift = db.DTrans(db.DVector(snap(-units.center().x), snap(-(substrate_outer.bottom + t / 2))))
    cell.transform(shift)
    pins = tuple(pin.moved(shift) for pin in pins)
    return Part(cell, pins, substrate_outer.transformed(shift))


# CAPACITOR
def capacitor(kit, w, l):
    """A MIM capacitor with both plates brought down to Metal2 pins below its bottom edge.

    The top plate leaves on TopMetal1 and drops through TopVia1; the bottom plate leaves on
    a Metal5 tab. Both stacks sit STACK_TO_PLATE clear of the plate's Metal5.
    """
    key = ("cmim", round(w, 4), round(l, 4))
    if key in kit.parts:
        return kit.parts[key]
    cell = kit.new_cell(f"cmim_w{w:g}_l{l:g}".replace(".", "p"))
    device = kit.pcell("cmim", {"w": microns(w), "l": microns(l)})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    plate = tech.METAL5_OVER_MIM
    island = tech.TOPVIA1 + 2 * tech.TOPVIA1_IN_METAL5
    y = -(plate + tech.STACK_TO_PLATE + island / 2)
    top_x, bottom_x = snap(w / 2 - 1.0), snap(w / 2 + 1.0)

    # TOP PLATE
    half = tech.TOPMETAL1_WIDTH / 2
    low = y - tech.TOPVIA1 / 2 - tech.TOPVIA1_IN_TOPMETAL1
    kit.box(cell, "TopMetal1", top_x - half, low, top_x + half, 1.0)
    via_stack(kit, cell, "Metal2", "TopMetal1", top_x, y)

    # BOTTOM PLATE
    kit.box(cell, "Metal5", bottom_x - island / 2, y - island / 2, bottom_x + island / 2, -plate + 0.1)
    via_stack(kit, cell, "Metal2", "Metal5", bottom_x, y)

    pins = (Pin("top", "Metal2", ((top_x, top_x),), snap(y)), Pin("bottom", "Metal2", ((bottom_x, bottom_x),), snap(y)))
    extent = db.DBox(-plate, low, w + plate, l + plate)
    part = Part(cell, pins, extent)
    kit.parts[key] = part
    return part


# RESISTOR
def resistor(kit, kind, w, l, horizontal):
    """A straight poly resistor with Metal1 pins p and n at its ends.

    Lying along x, p is the right end. Standing along y, p is the bottom end and the top
    end reaches its pin through a Metal1 tab beside the body, so that both stubs can run down.
    """
    key = (kind, round(w, 4), round(l, 4), horizontal)
    if key in kit.parts:
        return kit.parts[key]
    cell = kit.new_cell(f"{kind}_w{w:g}_l{l:g}_{'h' if horizontal else 'v'}".replace(".", "p"))
    device = kit.pcell(kind, {"w": microns(w), "l": microns(l), "b": 0})
    bounds = device.dbbox()
    contact = [box for box in (db.DBox(s.dbbox()) for s in device.each_shape(kit.layers["Metal1"])) if box.top <= 0]
    if not contact:
        raise LayoutError(f"the {kind} PCell drew no Metal1 end contact")
    pad = contact[0]
    if horizontal:
        trans = db.DTrans(db.DTrans.R90, db.DVector(l, 0))
        cell.insert(db.DCellInstArray(device.cell_index(), trans))
        p_pad, n_pad = pad.transformed(trans), db.DBox(pad.left, l - pad.top, pad.right, l - pad.bottom).transformed(trans)
        pins = (Pin("p", "Metal1", ((snap(p_pad.center().x),) * 2,), snap(p_pad.center().y)),
                Pin("n", "Metal1", ((snap(n_pad.center().x),) * 2,), snap(n_pad.center().y)))
        extent = bounds.transformed(trans)
    else:
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        top_y = l - pad.center().y
        tab_x = w + 0.2 + 0.5
        kit.box(cell, "Metal1", pad.left, top_y - pad.height() / 2, tab_x + tech.WIRE / 2 + 0.05, top_y + pad.height() / 2)
        pins = (Pin("p", "Metal1", ((snap(pad.center().x),) * 2,), snap(pad.center().y)),
                Pin("n", "Metal1", ((snap(tab_x),) * 2,), snap(top_y)))
        extent = db.DBox(bounds.left, bounds.bottom, tab_x + tech.WIRE / 2 + 0.05, bounds.top)
    part = Part(cell, pins, extent)
    kit.parts[key] = part
    return part
