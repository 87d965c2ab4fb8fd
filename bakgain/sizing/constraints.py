import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bakgain import netlist as spice_netlist
from bakgain import spice
from bakgain.benches import crossings, offset, saturation, stage

CONFIGURATION = spice.ROOT / "signoff" / "mdac.toml"
MARGINS = spice.ROOT / "designs" / "adc10" / "margins.toml"
BENCHES = spice.ROOT / "benches"

# CORNERS
# A candidate runs its corners in this order and stops after the first where a row misses. ss_hot binds
# settling and the offset cases, ff_hot_hv and ff_cold phase margin and supply, ss_cold the switches.
ORDER = ("ss_hot", "ff_hot_hv", "ff_cold", "ss_cold", "ff_hot", "tt")

# WIRING
# Until the stage is laid out, each summing node carries this much wiring in every candidate's stage benches
# (Bakgain architecture, Sizer, and design review of the plan, R21).
WIRING = 20e-15
SUMMING = ("summing_p", "summing_n")

# The stage offset case's short form runs the residue bench's worst sequence only. With the extracted
# op-amp, forced_minus gave the worst settling at every corner of the crossings and of the sign-off runs.
STAGE_OFFSET_SEQUENCE = "forced_minus"

# What the short benches measure, as signoff names the figures, and the op-amp rows among them that keep
# the committed point's schematic-to-extracted difference.
MEASURED = ("loop.dc_gain_db", "loop.phase_margin_deg", "loop.supply_ua", "cmfb.cm_error_mv", "step.step_error_mv",
            "offset.offset_step_error_mv", "saturation.saturation_margin_mv", "residue.settle_error_mv",
            "residue.residue_error_mv", "residue.recycled_error_mv", "noise.total_noise_mv",
            "stage_offset.offset_settle_error_mv", "mdac.area_um2")
OP_AMP = ("loop.dc_gain_db", "loop.phase_margin_deg", "loop.supply_ua", "cmfb.cm_error_mv", "step.step_error_mv",
          "offset.offset_step_error_mv", "saturation.saturation_margin_mv", "stage_offset.offset_settle_error_mv")
PHASE_MARGIN = "loop.phase_margin_deg"

# The plan's agreement bounds of the predicted figures. A candidate predicted past a row by more than its
# bound at some corner is not simulated.
SCREENS = {"loop.dc_gain_db": ("dc_gain_db", "dB", 3.0), "loop.phase_margin_deg": ("phase_margin_deg", "deg", 8.0),
           "noise.total_noise_mv": ("total_noise_mv", "%", 0.25)}


class ConstraintError(Exception):
    pass


# ROWS
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bound: str
    limit: float
    unit: str

    @property
    def scale(self):
        """A miss is taken over the limit, or in the row's own unit where the limit is zero."""
        return abs(self.limit) or 1.0

    def violation(self, value):
        """How far value lies past the limit over the scale, below zero when met."""
        miss = self.limit - value if self.bound == "min" else value - self.limit
        return miss / self.scale


def specifications(path=CONFIGURATION):
    """[[spec]] entries of the sign-off configuration and the files it includes, each once."""
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"{path}: no sign-off configuration")
    try:
        data = tomllib.loads(path.read_text())
        included = [tomllib.loads((spice.ROOT / name).read_text()) for name in ([data["include"]] if isinstance(data.get("include"), str)
                                                                                 else data.get("include", []))]
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConstraintError(f"{path}: {error}") from None
    return [entry for source in (*included, data) for entry in source.get("spec", [])]


def rows(spec=None, path=CONFIGURATION):
    """Every row of the lock and the project's own rows that the short benches measure. A row over mismatch
    samples is held by the offset cases and the phase margin's sigma instead, and a stretch row gates nothing.
    The specification's own current limit tightens supply_current where it is lower."""
    found = {}
    for entry in specifications(path):
        if entry.get("figure") not in MEASURED or entry.get("samples") or entry.get("stretch"):
            continue
        bounds = [key for key in ("min", "max") if key in entry]
        if len(bounds) != 1:
            raise ConstraintError(f"row {entry.get('name')} has {' and '.join(bounds) or 'no bound'}, not one")
        limit = entry[bounds[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise ConstraintError(f"row {entry.get('name')} has {bounds[0]} = {limit!r}, not a number")
        if entry["name"] == "supply_current" and spec is not None and spec.supply_current is not None:
            limit = min(limit, spec.supply_current * 1e6)
        found[entry["figure"]] = Row(entry["name"], entry["figure"], bounds[0], float(limit), str(entry.get("unit", "")))
    missing = [figure for figure in MEASURED if figure not in found]
    if missing:
        raise ConstraintError(f"no row holds {', '.join(missing)}")
    return [found[figure] for figure in MEASURED]


# MARGINS
@dataclass(frozen=True)
class Margins:
    """{corner: {figure: margin}} in each row's unit, each at least zero, and the phase margin's sigma."""
    by_corner: dict
    phase_sigma: float
    source: str

    def of(self, figure, corner):
        value = self.by_corner.get(corner, {}).get(figure, 0.0)
        if figure == PHASE_MARGIN:
            value += 3 * self.phase_sigma
        return value


def worsening(row, schematic, extracted):
    """How much extraction worsened a figure, and zero where it improved it, so that extraction never
    loosens a row."""
    change = schematic - extracted if row.bound == "min" else extracted - schematic
    return max(0.0, change)


def read_margins(path=MARGINS, table=None):
    """The committed point's schematic and extracted op-amp figures that bakgain margins wrote, as margins."""
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"{path}: no margins file, run bakgain margins on the committed point after make")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConstraintError(f"{path}: not a TOML file ({error})") from None
    table = table or {row.figure: row for row in rows()}
    by_corner = {}
    for corner in ORDER:
        sides = [data.get(side, {}).get(corner) for side in ("schematic", "extracted")]
        if not all(isinstance(side, dict) for side in sides):
            raise ConstraintError(f"{path}: no [schematic.{corner}] and [extracted.{corner}]")
        by_corner[corner] = {}
        for figure in OP_AMP:
            values = [side.get(figure) for side in sides]
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
                raise ConstraintError(f"{path}: {corner} has no number for {figure}: {values}")
            by_corner[corner][figure] = worsening(table[figure], *values)
    sigma = data.get("phase_margin_mc", {}).get("sigma_deg")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0:
        raise ConstraintError(f"{path}: phase_margin_mc.sigma_deg is {sigma!r}, not a sigma")
    return Margins(by_corner, float(sigma), str(path))


def write_margins(margins, output):
    lines = [f"# The margins bakgain size held each candidate's op-amp rows to, from {margins.source}.",
             f"# Each is the committed point's schematic-to-extracted worsening, never below zero. The phase margin adds",
             f"# three times the sigma of its 40-sample row, {margins.phase_sigma:.4g} deg. Summing nodes carry {WIRING * 1e15:g} fF each.",
             f"wiring_ff = {WIRING * 1e15:g}", f"phase_sigma_deg = {margins.phase_sigma!r}", ""]
    for corner in ORDER:
        lines.append(f"[{corner}]")
        lines += [f'"{figure}" = {margins.of(figure, corner)!r}' for figure in OP_AMP]
        lines.append("")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    return Path(output)


# NETLISTS
@dataclass(frozen=True)
class Netlists:
    """The op-amp the benches run, its schematic, the conditions and the stage with that op-amp inside."""
    ota: Path
    reference: Path
    ota_conditions: Path
    mdac_conditions: Path
    stage: Path

    @property
    def stage_text(self):
        return self.stage.read_text()


def with_wiring(text, capacitance):
    """The stage's netlist with a capacitor from each net of capacitance, {net: F}, to vss inside the mdac
    subcircuit, or from each summing node where capacitance is one number. The capacitors belong to the
    sizer's benches and never to the cell."""
    if not isinstance(capacitance, dict):
        capacitance = {net: capacitance for net in SUMMING}
    if not capacitance:
        raise ConstraintError("no net to add the wiring to")
    for net, farads in capacitance.items():
        if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not math.isfinite(farads) or farads <= 0:
            raise ConstraintError(f"the wiring of {net} is {farads!r}, not a capacitance")

    lines, inside, nets, added = [], False, set(), 0
    for line in spice_netlist.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "mdac"
        elif keyword == ".ends" and inside:
            missing = [net for net in (*capacitance, "vss") if net.lower() not in nets]
            if missing:
                raise ConstraintError(f"the stage's mdac subcircuit has no net {', '.join(missing)}")
            lines += [f"cwiring_{net} {net} vss {farads:.6g}" for net, farads in capacitance.items()]
            added += 1
            inside = False
        if inside:
            nets.update(word.lower() for word in words if "=" not in word)
        lines.append(line)
    if added != 1:
        raise ConstraintError("the stage's netlist holds no mdac subcircuit to add the wiring to" if not added
                              else f"the stage's netlist defines mdac {added} times")
    return "\n".join(lines) + "\n"


def prepare(sizing, folder, wiring=WIRING, extracted=None):
    """The candidate's netlists in folder, the stage's with its op-amp, or the extracted op-amp given, and
    with the wiring unless it is None. wiring is one number for each summing node, or {net: F} as
    bakgain.benches.wiring.stage reads it from an extracted stage."""
    folder = Path(folder)
    ota, mdac = stage.generate(sizing, folder / "netlist")
    used = Path(extracted) if extracted is not None else ota
    if not used.is_file():
        raise ConstraintError(f"{used}: no such netlist")
    combined = stage.first_definitions(used.read_text() + mdac.read_text())
    if wiring is not None:
        combined = with_wiring(combined, wiring)
    path = folder / "netlist" / "stage.spice"
    path.write_text(combined)
    return Netlists(used, ota, ota.with_name("ota_conditions.spice"), mdac.with_name("mdac_conditions.spice"), path)


# MEASUREMENT
def deck(bench, netlists):
    text = (BENCHES / f"{bench}.sp").read_text()
    if bench == "residue":
        return stage.conditioned(text, netlists.ota_conditions, netlists.mdac_conditions)
    return offset.conditioned(text, netlists.ota_conditions)


def figure(values, name, where):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise ConstraintError(f"{where} printed no usable {name} ({value})")
    return value


def measure(sizing, corner, netlists, kit, folder, whole=False, stage_benches=True, stop=None, found=None):
    """Every measured figure of one corner on the candidate's schematic, bench by bench. whole runs the
    residue bench's every sequence and the stage offset case on the worst of them, as signoff does. Without
    stage_benches the residue and noise benches are left out and the stage offset case runs its short form.
    stop(found) is asked after each bench, and a true answer ends the corner there. found, when given, takes
    each figure as it is measured, so that a bench that fails leaves the others' figures."""
    folder = Path(folder)
    header = spice.header(corner)
    found = {} if found is None else found
    stop = stop or (lambda found: False)

    def run(deck_text, netlist_text, name):
        path = folder / name / "stage.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist_text)
        return offset.bench(deck_text, header, folder / name, path)

    # OP-AMP
    for bench, names in (("loop", ("dc_gain_db", "phase_margin_deg", "supply_ua")), ("cmfb", ("cm_error_mv",)),
                         ("step", ("step_error_mv",))):
        values = offset.bench(deck(bench, netlists), header, folder / bench, netlists.ota)
        for name in names:
            found[f"{bench}.{name}"] = figure(values, name, f"the {bench} bench at {corner.name}")
        if stop(found):
            return found
    points = saturation.check(header, folder / "saturation", netlists.ota, netlists.reference, netlists.ota_conditions)
    found["saturation.saturation_margin_mv"] = saturation.worst(points).margin * 1e3
    estimate = offset.estimate(sizing, netlists.ota, netlists.reference, header, folder / "operating_point", kit)
    result = offset.case(estimate.sigma_mv, lambda text, name: offset.bench(text, header, folder / f"step_{name}", netlists.ota),
                         deck("step", netlists))
    found["offset.offset_step_error_mv"] = result.worst_mv
    if stop(found):
        return found

    # STAGE
    residue = deck("residue", netlists)
    text = netlists.stage_text
    worst = STAGE_OFFSET_SEQUENCE
    if stage_benches:
        if whole:
            values = run(residue, text, "residue")
            for name in ("settle_error_mv", "residue_error_mv", "recycled_error_mv"):
                found[f"residue.{name}"] = figure(values, name, f"the residue bench at {corner.name}")
            worst = stage.worst(values, stage.sequences(residue)["names"])
        else:
            runs = {name: run(stage.only(residue, name), text, f"residue_{name}") for name in crossings.SEQUENCES}
            values, _ = crossings.worst_sequence(runs)
            found.update({f"residue.{name}": value for name, value in values.items()})
        noise = offset.bench(deck("noise", netlists), header, folder / "noise", netlists.stage)
        found["noise.total_noise_mv"] = figure(noise, "total_noise_mv", f"the noise bench at {corner.name}")
        if stop(found):
            return found
    shift = offset.SIGMAS * estimate.sigma_mv
    errors = [stage.settle(run(stage.only(residue, worst), stage.with_offset(text, sign * shift), f"stage_{label}"),
                           f"at {sign * shift:+.3f} mV") for label, sign in (("plus", 1), ("minus", -1))]
    found["stage_offset.offset_settle_error_mv"] = max(errors)
    return found


# JUDGEMENT
@dataclass
class Judgement:
    """Each row's figure at each corner run, with its margin, and the signed violation of its worst."""
    figures: dict = field(default_factory=dict)
    violations: dict = field(default_factory=dict)
    corners: list = field(default_factory=list)
    failures: dict = field(default_factory=dict)
    unmeasured: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)

    def add(self, corner, found, table, margins):
        self.corners.append(corner)
        for row in table:
            if row.figure not in found:
                continue
            value = found[row.figure]
            margin = margins.of(row.figure, corner) if margins is not None else 0.0
            held = value - margin if row.bound == "min" else value + margin
            self.figures[corner, row.name] = value
            violation = row.violation(held)
            self.violations[row.name] = max(self.violations.get(row.name, -math.inf), violation)
            self.measured[row.name] = max(self.measured.get(row.name, -math.inf), violation)

    def fail(self, corner, table, reason):
        """A corner whose bench failed. Each row it measured nothing of there counts as missed by its whole limit,
        since a check that cannot run is no pass."""
        self.failures[corner] = reason
        for row in table:
            if (corner, row.name) not in self.figures:
                self.violations[row.name] = max(self.violations.get(row.name, -math.inf), 1.0)
                self.unmeasured.setdefault(row.name, []).append(corner)

    def missed(self):
        return [name for name, value in self.violations.items() if value > 0]


def screen(predicted, table):
    """{row: violation} of each screened row predicted past its limit by more than its agreement bound at
    some corner, the predicted miss as the violation, or {} when the candidate is to be simulated."""
    found = {}
    for row in table:
        if row.figure not in SCREENS:
            continue
        name, unit, bound = SCREENS[row.figure]
        for figures in predicted.values():
            value = getattr(figures, name)
            past = row.limit - value if row.bound == "min" else value - row.limit
            allowed = bound * abs(row.limit) if unit == "%" else bound
            if past > allowed:
                found[row.name] = max(found.get(row.name, 0.0), row.violation(value))
    return found

