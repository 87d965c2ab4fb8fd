from dataclasses import dataclass, field

import klayout.db as db

from bakgain.layout import tech
from bakgain.layout.cells import LayoutError, tie_strip
from bakgain.layout.tech import snap

FLIPS = {(False, "up"): db.DTrans.R0, (True, "up"): db.DTrans.M90, (False, "down"): db.DTrans.M0, (True, "down"): db.DTrans.R180}


@dataclass(frozen=True)
class Slot:
    """A part to place, the net on each of its pin roles, and whether it is mirrored left to right.

    base is the distance from the rail's centre line to the part's origin. spare is extra room
    on the slot's outer side, which is its left unless it is mirrored, so that the same spare
    on both halves of a pair keeps the row symmetric.
    """
    name: str
    part: object
    nets: dict
    mirror: bool = False
    base: float = tech.TRANSISTOR_BASE
    spare: float = 0.0


@dataclass(frozen=True)
class Row:
    """Slots from left to right. The slots in core are centred on x = 0.

    With an axis, the slot of that index sits on x = 0 instead, and the narrower side of the
    core gets the room that it lacks beside that slot, so that the core still spans the same
    distance either side of x = 0.
    """
    slots: tuple
    core: range
    axis: int = None


@dataclass(frozen=True)
class BandPin:
    net: str
    owner: str
    pin: object
    facing: str


@dataclass
class Band:
    """A cell of placed parts, its pins and its rails (net, y), in the band's own coordinates."""
    name: str
    cell: object
    pins: list = field(default_factory=list)
    rails: list = field(default_factory=list)
    extent: object = None


def row_transforms(row, facing):
    widths = [slot.part.extent.width() + slot.spare for slot in row.slots]
    room = [0.0] * (len(row.slots) + 1)
    if row.axis is not None:
        before = sum(widths[index] + tech.DEVICE_GAP for index in range(row.core.start, row.axis))
        after = sum(widths[index] + tech.DEVICE_GAP for index in range(row.axis + 1, row.core.stop))
        if before < after:
            room[row.axis] = after - before
        else:
            room[row.axis + 1] = before - after
    lefts, x = [], 0.0
    for index, width in enumerate(widths):
        x += room[index]
        lefts.append(x)
        x += width + tech.DEVICE_GAP
    last = row.core.stop - 1
    middle = (lefts[row.core.start] + lefts[last] + widths[last]) / 2
    placed = []
    for slot, left in zip(row.slots, lefts):
        extent = slot.part.extent
        origin_x = left - middle + (extent.right if slot.mirror else slot.spare - extent.left)
        origin_y = slot.base if facing == "up" else -slot.base
        placed.append((slot, db.DTrans(FLIPS[(slot.mirror, facing)], db.DVector(snap(origin_x), snap(origin_y)))))
    return placed


def band(kit, name, rail_kind, rail_net, lower=None, upper=None):
    """Rows of parts on either side of a supply rail along y = 0.

    The lower row faces down into the channel below, the upper row faces up. A transistor
    whose source is on the rail's net is strapped to the rail on Metal1 and needs no stub.
    """
    cell = kit.new_cell(f"{name}_band")
    result = Band(name, cell)
    outline, pmos = None, []
    for row, facing in ((lower, "down"), (upper, "up")):
        for slot, transform in row_transforms(row, facing) if row else ():
            part = slot.part
            if part.kind == "pair" and rail_kind != "p":
                raise LayoutError(f"{name}: {slot.name} has its own well and must sit on a substrate rail")
            if set(slot.nets) != {pin.role for pin in part.pins}:
                raise LayoutError(f"{name}: {slot.name} has no net for some of its pins")
            cell.insert(db.DCellInstArray(part.cell.cell_index(), transform))
            box = part.extent.transformed(transform)
            outline = box if outline is None else outline + box
            if part.kind == "pmos":
                reach = slot.base + part.active.top - tech.TIE / 2
                if reach > tech.WELL_TIE_REACH:
                    raise LayoutError(f"{name}: the active of {slot.name} reaches {reach:.2f} um from the well tie, "
                                      f"past the kit's {tech.WELL_TIE_REACH:g} um. Its fingers are too wide for this row")
                pmos.append(part.active.transformed(transform))
            for pin in part.pins:
                net = slot.nets[pin.role]
                if part.active is not None and pin.role == "s" and net == rail_net:
                    rail_edge = tech.RAIL / 2 - slot.base - tech.GRID
                    joint = db.DBox(tech.STRIP_OFFSET, rail_edge, part.active.right - tech.STRIP_OFFSET, part.extent.bottom + tech.GRID)
                    joint = joint.transformed(transform)
                    kit.box(cell, "Metal1", joint.left, joint.bottom, joint.right, joint.top)
                else:
                    result.pins.append(BandPin(net, slot.name, pin.moved(transform), facing))
    if outline is None:
        raise LayoutError(f"{name}: a band with no parts")

    # Rail
    tie_strip(kit, cell, rail_kind, outline.left, -tech.TIE / 2, outline.right, tech.TIE / 2)
    rail = kit.box(cell, "Metal1", outline.left, -tech.RAIL / 2, outline.right, tech.RAIL / 2)
    result.rails.append((rail_net, 0.0))
    outline += rail

    # Well
    if rail_kind == "n":
        well = db.DBox(outline.left, -tech.TIE / 2, outline.right, tech.TIE / 2).enlarged(tech.NWELL_OVER_TIE, tech.NWELL_OVER_TIE)
        for active in pmos:
            well += active.enlarged(tech.NWELL_OVER_PACTIV, tech.NWELL_OVER_PACTIV)
        outline += kit.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    elif pmos:
        raise LayoutError(f"{name}: pmos on a substrate rail needs a well of its own")
    result.extent = outline
    return result
