import math
import sys
from dataclasses import dataclass
from pathlib import Path

from bakgain.layout import tech
from bakgain.sizing import Device, SizingError, load


class AreaError(Exception):
    pass


# Drawn bounding box over device area of the op-amp, the geometric mean over five sized points
# of the history: c6e09f2 (first cut), 96a9a55 and df15bd7 (second cut), ce39dad (reset) and
# f10a27a. Each was drawn by make views with the layout generator of f10a27a. The stage has no
# layout yet, so its own parts take the op-amp's factor.
ROUTING_FACTOR = 2.497

# The plan's bound on predicted against drawn area
AGREEMENT = 0.30


@dataclass(frozen=True)
class Footprint:
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


# FOOTPRINTS
# Each is the outline of the part that bakgain/layout/cells.py draws for the device, from the
# same numbers in bakgain/layout/tech.py.
def active_length(device):
    return device.fingers * (device.l + tech.FINGER_EXTRA) + tech.ACTIV_EXTRA


def transistor(device):
    """A kit MOS with a gate contact at each end and its source and drain straps."""
    return Footprint(active_length(device) + 2 * tech.GATE_REACH, device.finger_w + 2 * tech.STRAP_REACH)


def switch(device):
    """A transistor across the halves of a differential net, its straps run out one wire pitch
    past the gate contacts and its drain strap raised clear of them."""
    out = tech.snap(tech.GATE_PAD_GAP + tech.GATE_PAD / 2 + tech.WIRE_PITCH) + tech.LANDING
    raised = tech.snap(device.finger_w + tech.BAR_GAP + tech.BAR / 2 + tech.GATE_PAD / 2 + tech.METAL1_WIDE_SPACE)
    return Footprint(active_length(device) + 2 * out, tech.STRAP_REACH + raised + tech.STRAP)


def pair_inside(device):
    """The units of an ABBA pair and an off dummy finger at each end, DEVICE_GAP apart."""
    if device.fingers % 2:
        raise AreaError(f"{device.name}: {device.fingers} fingers do not split into the pattern ABBA")
    unit = transistor(Device(device.name, device.kind, device.w / 2, device.l, device.fingers // 2))
    dummy = transistor(device.one_finger())
    return Footprint(4 * unit.width + 2 * dummy.width + 5 * tech.DEVICE_GAP, unit.height)


def pair(device):
    """The pair inside its well tie ring, its well and the substrate tie ring around that."""
    inside = pair_inside(device)
    rings = 2 * tech.TIE + tech.NWELL_OVER_TIE + tech.NWELL_TO_PTIE
    return Footprint(inside.width + 2 * (tech.RING_CLEARANCE + rings), inside.height + 2 * (tech.RAIL_TO_STRAP + rings))


def capacitor(device):
    """The MIM's Metal5 plate and the two via stacks that bring its plates down below it."""
    return Footprint(device.w + 2 * tech.METAL5_OVER_MIM, device.l + tech.METAL5_OVER_MIM + tech.REACH_BELOW_MIM)


def lying(device):
    """A straight resistor along x."""
    return Footprint(device.l + 2 * tech.RESISTOR_HEAD, device.w + 2 * tech.RESISTOR_SIDE)


def standing(device):
    """A straight resistor along y with the Metal1 tab that brings its top end down beside it."""
    right = tech.snap(device.w + tech.RESISTOR_SIDE + tech.WIRE_PITCH) + tech.LANDING
    return Footprint(right + tech.RESISTOR_SIDE, device.l + 2 * tech.RESISTOR_HEAD)


FORMS = {
    "transistor": transistor,
    "switch": switch,
    "pair": pair,
    "capacitor": capacitor,
    "lying": lying,
    "standing": standing,
}

KIND_FORMS = {
    "nmos": ("transistor", "switch"),
    "pmos": ("transistor", "switch", "pair"),
    "cmim": ("capacitor",),
    "rppd": ("lying", "standing"),
    "rhigh": ("lying", "standing"),
}


def footprint(device, form):
    if device.kind not in KIND_FORMS:
        raise AreaError(f"{device.name}: no footprint for device kind {device.kind!r}, "
                        f"the area model knows {', '.join(KIND_FORMS)}")
    if form not in KIND_FORMS[device.kind]:
        raise AreaError(f"{device.name}: a {device.kind} is not drawn as a {form}")
    return FORMS[form](device)


# OP-AMP
# Each group's drawn form and how many of it the op-amp holds, as bakgain/layout/ota.py places them
OTA_PARTS = {
    "bias_reference": ("transistor", 1),
    "bias_pmos_sink": ("transistor", 1),
    "bias_pmos_diode": ("transistor", 1),
    "bias_pcascode_sink": ("transistor", 1),
    "bias_pcascode_diode": ("transistor", 1),
    "bias_ncascode_source": ("transistor", 1),
    "bias_ncascode_diode": ("transistor", 1),
    "tail": ("transistor", 1),
    "input": ("pair", 1),
    "sink": ("transistor", 2),
    "cmfb_sink": ("transistor", 2),
    "ncascode": ("transistor", 2),
    "pcascode": ("transistor", 2),
    "psource": ("transistor", 2),
    "reset_nmos": ("switch", 1),
    "reset_pmos": ("switch", 1),
    "driver": ("transistor", 2),
    "load": ("transistor", 2),
    "miller": ("capacitor", 2),
    "nulling": ("standing", 2),
    "sense_resistor": ("lying", 2),
    "sense_capacitor": ("capacitor", 2),
    "cmfb_tail": ("transistor", 1),
    "cmfb_pair": ("transistor", 2),
    "cmfb_load": ("transistor", 2),
    "cmfb_mirror": ("transistor", 1),
    "cmfb_diode": ("transistor", 1),
}

# STAGE
# Transmission gates of each switch group, as bakgain/circuits/mdac.py writes them
STAGE_GATES = {"input": 4, "summing_reset": 6, "feedback": 2, "summing": 2, "dac": 6, "resample": 2, "short": 1}

@dataclass(frozen=True)
class Part:
    name: str
    count: int
    area: float


@dataclass(frozen=True)
class Estimate:
    """Parts whose sum the routing factor multiplies, and what stands before them unmultiplied."""
    name: str
    parts: tuple
    routing: float
    base: Part = None

    @property
    def devices(self):
        return sum(part.area for part in self.parts)

    @property
    def area(self):
        return (self.base.area if self.base else 0.0) + self.routing * self.devices


def ota(sizing, routing=ROUTING_FACTOR):
    pair_name = "input pair, drawn as 4 units, and its 2 dummies"
    sums = {"transistors": [0, 0.0], pair_name: [0, 0.0], "guard rings, well and substrate": [0, 0.0],
            "capacitors": [0, 0.0], "resistors": [0, 0.0]}

    def add(name, count, area):
        sums[name][0] += count
        sums[name][1] += area

    for group, (form, count) in OTA_PARTS.items():
        device = sizing[group]
        area = count * footprint(device, form).area
        if form == "pair":
            inside = pair_inside(device).area
            add(pair_name, 4, inside)
            add("guard rings, well and substrate", 0, area - inside)
        elif device.kind in ("nmos", "pmos"):
            add("transistors", count, area)
        elif device.kind == "cmim":
            add("capacitors", count, area)
        else:
            add("resistors", count, area)
    return Estimate("ota", tuple(Part(name, count, area) for name, (count, area) in sums.items()), routing)


def array_grid(count):
    """Rows and columns of the most nearly square common-centroid core of count units."""
    rows = max(divisor for divisor in range(1, math.isqrt(count) + 1) if count % divisor == 0)
    return rows, count // rows


def mdac(sizing, routing=ROUTING_FACTOR):
    """The op-amp's estimate plus the stage's own parts, taken with the op-amp's routing factor."""
    stage = sizing.mdac
    rows, columns = array_grid(sum(stage.units.values()))
    units = (rows + 2) * (columns + 2)
    gates = sum(STAGE_GATES.values())
    switches = sum(count * (footprint(stage[group].nmos, "transistor").area + footprint(stage[group].pmos, "transistor").area)
                   for group, count in STAGE_GATES.items())
    parts = (
        Part(f"capacitor array, {rows} x {columns} core in a ring of dummies", units, units * footprint(stage.unit, "capacitor").area),
        Part("load capacitors", 2, 2 * footprint(stage.load, "capacitor").area),
        Part(f"switches, {gates} transmission gates", 2 * gates, switches),
    )
    return Estimate("mdac", parts, routing, Part("op-amp", 1, ota(sizing, routing).area))


def fit(points):
    """The routing factor of [(device area, drawn area)], the geometric mean of their ratios."""
    if not points:
        raise AreaError("no drawn layout to fit the routing factor on")
    return math.exp(sum(math.log(drawn / devices) for devices, drawn in points) / len(points))


def agrees(estimated, drawn):
    return abs(estimated / drawn - 1) <= AGREEMENT


# DRAWN LAYOUT
def read(gds):
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds}: not a layout ({error})") from None
    return layout


def bounding(layout, gds, cell):
    """Width and height of the bounding box of cell, in um."""
    if not layout.has_cell(cell):
        raise AreaError(f"{gds} has no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise AreaError(f"{gds}: cell {cell} is empty")
    return Footprint(box.width(), box.height())


def drawn_cells(gds):
    """{cell: box} of the stage and its op-amp where the GDS holds mdac, or of the op-amp alone."""
    layout = read(gds)
    if not layout.has_cell("mdac"):
        return {"ota": bounding(layout, gds, "ota")}
    stage = bounding(layout, gds, "mdac")
    if "ota" not in {layout.cell(index).name for index in layout.cell("mdac").called_cells()}:
        raise AreaError(f"{gds}: cell mdac holds no subcell ota")
    return {"ota": bounding(layout, gds, "ota"), "mdac": stage}


# REPORT
def table(estimate):
    lines = ["| Part | Devices | Area (um2) |", "|---|---|---|"]
    if estimate.base:
        lines.append(f"| {estimate.base.name} | {estimate.base.count} | {estimate.base.area:.0f} |")
    lines += [f"| {part.name} | {part.count or ''} | {part.area:.0f} |" for part in estimate.parts]
    parts = "of its own parts" if estimate.base else "of the parts above"
    lines.append(f"| routing, {estimate.routing - 1:.3f} times the {estimate.devices:.0f} um2 {parts} | | "
                 f"{(estimate.routing - 1) * estimate.devices:.0f} |")
    lines.append(f"| {estimate.name} | | {estimate.area:.0f} |")
    return "\n".join(lines)


def verdict(estimate, box, gds):
    error = estimate.area / box.area - 1
    word = "within" if agrees(estimate.area, box.area) else "outside"
    return (f"{estimate.name} drawn in {gds}: {box.width:.2f} x {box.height:.2f} um, {box.area:.0f} um2. "
            f"The estimate is {error * 100:+.1f} % off, {word} the {AGREEMENT * 100:.0f} % bound.")


def report(sizing_path, gds=None):
    """The tables, each estimate held against its drawn box, and whether every one held lies within the bound.
    A GDS holding mdac holds the stage to its box and the op-amp to its subcell ota, any other the op-amp only."""
    sizing = load(sizing_path)
    estimates = {"ota": ota(sizing), "mdac": mdac(sizing)}
    boxes = drawn_cells(gds) if gds is not None else {}
    text = [f"ota from {sizing_path}", "", table(estimates["ota"])]
    if "ota" in boxes:
        text += ["", verdict(estimates["ota"], boxes["ota"], gds)]
    if "mdac" in boxes:
        opening = "The stage's estimate is"
    else:
        opening = "The stage has no drawn layout, so its estimate is"
    text += ["", "mdac", "", f"{opening} the op-amp's plus its own parts times the op-amp's routing factor.", "", table(estimates["mdac"])]
    if "mdac" in boxes:
        text += ["", verdict(estimates["mdac"], boxes["mdac"], gds)]
    return "\n".join(text), all(agrees(estimates[cell].area, box.area) for cell, box in boxes.items())


def command(sizing_path, gds=None, output=None):
    try:
        text, holds = report(sizing_path, gds)
    except (SizingError, AreaError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(text)
    if output is not None:
        output = Path(output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text + "\n")
    return 0 if holds else 1
