import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bakgain import spice
from bakgain.benches import offset, saturation
from bakgain.netlist import NetlistError, logical_lines
from bakgain.sizing import SizingError, load

RESIDUE = spice.ROOT / "benches" / "residue.sp"
LISTS = ("names", "inputs", "firsts", "seconds")
SETTLE = re.compile(r"^([a-z_]+)_settle_(first|second)_mv$")
OTA_CONDITIONS = re.compile(r"(?m)^\.include\s+build/cells/ota_conditions\.spice[ \t]*$")
# The op-amp's tail in the stage's flat extraction, where the op-amp instance xota's net tail is xota_tail
EXTRACTED_TAIL = "xota_tail"
MDAC_CONDITIONS = re.compile(r"(?m)^\.include\s+build/cells/mdac_conditions\.spice[ \t]*$")


class StageError(Exception):
    pass


# NETLISTS
def generate(sizing, folder):
    """The op-amp's and the stage's netlists and conditions of the sized point, written into folder."""
    return offset.generate(sizing, folder), offset.generate(sizing, folder, "mdac")


def defines(text, cell):
    return any(line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == cell
               for line in logical_lines(text))


def first_definitions(text):
    """The netlist with each subcircuit kept at its first definition, so that the op-amp given first stands
    in the stage rather than any copy that follows it."""
    kept, seen, skipping = [], set(), False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StageError(f"a .subckt line names no cell: {line!r}")
            name = words[1].lower()
            skipping = name in seen
            seen.add(name)
        if not skipping:
            kept.append(line)
        if keyword == ".ends":
            skipping = False
    for cell in ("ota", "mdac"):
        if cell not in seen:
            raise StageError(f"the netlist defines no {cell}")
    return "\n".join(kept) + "\n"


def with_offset(text, offset_mv):
    """The netlist with a source of offset_mv in series with the op-amp's positive input inside the stage,
    as the step bench places it.

    In the stage's schematic the source goes before the op-amp instance's inp. The stage's extraction is
    flat, so there it goes before the gates of the input pair's positive half, the PMOS on summing_n whose
    bulk is the op-amp's tail.
    """
    lines, inside, gates, changed, end = [], False, 0, 0, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "mdac"
        elif keyword == ".ends":
            if inside:
                end = len(lines)
            inside = False
        elif inside and keyword.startswith("x") and words[-1].lower() == "ota":
            if len(words) != 12 or words[1].lower() != "summing_n":
                raise StageError(f"the stage's op-amp instance is not as the generator writes it: {line!r}")
            lines.append(f"voffset offset_input summing_n {offset_mv:.6g}m")
            line = " ".join([words[0], "offset_input", *words[2:]])
            changed += 1
        elif inside and keyword.startswith("x") and input_gate(words):
            words[2] = "offset_input"
            line = " ".join(words)
            gates += 1
        lines.append(line)
    if gates and changed:
        raise StageError("the stage holds both an op-amp instance and the op-amp's own devices")
    if gates:
        lines.insert(end, f"voffset offset_input summing_n {offset_mv:.6g}m")
    elif changed != 1:
        raise StageError(f"the stage holds {changed} op-amp instances, not one")
    return "\n".join(lines) + "\n"


def input_gate(words):
    """A device line of the extracted stage that is a unit of the input pair's positive half."""
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    return len(nodes) == 5 and nodes[4] == "sg13_lv_pmos" and nodes[1] == "summing_n" and nodes[3] == EXTRACTED_TAIL


def op_amp(text, folder):
    """The op-amp's subcircuit alone, for the offset estimate."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "ota":
            inside = True
        if inside:
            lines.append(line)
        if keyword == ".ends" and inside:
            break
    path = Path(folder) / "ota.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# BENCH
def conditioned(text, ota_conditions, mdac_conditions):
    for pattern, path in ((OTA_CONDITIONS, ota_conditions), (MDAC_CONDITIONS, mdac_conditions)):
        if len(pattern.findall(text)) != 1:
            raise StageError(f"the residue bench holds no single include of {pattern.pattern}")
        text = pattern.sub(lambda _, path=path: f".include {Path(path).resolve()}", text)
    return text


def sequences(text):
    """{list: words} of the residue bench's sequence lists."""
    found = {}
    for key in LISTS:
        matches = re.findall(rf"(?m)^set {key} = \( ([^)]*) \)$", text)
        if len(matches) != 1:
            raise StageError(f"the residue bench holds no single 'set {key} = ( ... )' line")
        found[key] = matches[0].split()
    if len({len(words) for words in found.values()}) != 1:
        raise StageError("the residue bench's sequence lists differ in length")
    return found


def only(text, name):
    """The residue bench with its one sequence name."""
    lists = sequences(text)
    if name not in lists["names"]:
        raise StageError(f"the residue bench has no sequence {name}")
    index = lists["names"].index(name)
    for key, words in lists.items():
        text = re.sub(rf"(?m)^set {key} = \( [^)]* \)$", f"set {key} = ( {words[index]} )", text)
    return text


def worst(figures, names):
    """The sequence of the largest settling error of either amplify, the first of equals in bench order."""
    settle = {}
    for name in names:
        values = []
        for phase in ("first", "second"):
            value = figures.get(f"{name}_settle_{phase}_mv")
            if value is None or not math.isfinite(value) or value < 0:
                raise StageError(f"the residue bench printed no usable {name}_settle_{phase}_mv ({value})")
            values.append(value)
        settle[name] = max(values)
    unknown = sorted({match[1] for key in figures if (match := SETTLE.match(key))} - set(names))
    if unknown:
        raise StageError(f"the residue bench printed sequences it does not list: {', '.join(unknown)}")
    return max(names, key=lambda name: (settle[name], -names.index(name)))


def settle(figures, where):
    value = figures.get("settle_error_mv")
    if value is None or not math.isfinite(value) or value < 0:
        raise StageError(f"the residue bench {where} printed no usable settle_error_mv ({value})")
    return value


def case(sigma_mv, text, netlist_text, run):
    """The residue bench's worst sequence at plus and minus three sigma of the op-amp's offset.
    run(deck_text, netlist_text, name) gives a run's figures."""
    names = sequences(text)["names"]
    nominal = run(text, netlist_text, "nominal")
    name = worst(nominal, names)
    offset_mv = offset.SIGMAS * sigma_mv
    errors = {}
    for label, sign in (("plus", 1), ("minus", -1)):
        figures = run(only(text, name), with_offset(netlist_text, sign * offset_mv), label)
        errors[label] = settle(figures, f"at {sign * offset_mv:+.3f} mV")
    return name, settle(nominal, "without offset"), offset.Case(offset_mv, errors["plus"], errors["minus"])


# COMMAND
def command(sizing_path, output=None):
    """bakgain offset --stage. Under signoff (SIGNOFF_* set) one corner on the given netlist, else every
    locked corner on the sized point's own schematic. A miss still exits 0, as bakgain offset does."""
    told = {name: os.environ.get(f"SIGNOFF_{name}") for name in offset.SIGNOFF}
    try:
        sizing = load(sizing_path)
        kit = offset.parameters()
        if any(told.values()):
            return under_signoff(sizing, kit, told)
        return at_every_corner(sizing, kit, output)
    except (StageError, NetlistError, offset.OffsetError, SizingError, saturation.SaturationError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2


def one_corner(sizing, kit, header, netlist_text, folder):
    folder = Path(folder)
    reference, stage = generate(sizing, folder / "schematic")
    ota = op_amp(netlist_text, folder / "estimate")
    result = offset.estimate(sizing, ota, reference, header, folder / "operating_point", kit)
    text = conditioned(RESIDUE.read_text(), reference.with_name("ota_conditions.spice"),
                       stage.with_name("mdac_conditions.spice"))

    def run(deck_text, netlist, name):
        path = folder / name / "stage.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist)
        return offset.bench(deck_text, header, folder / name, path)

    return result, case(result.sigma_mv, text, netlist_text, run)


def report(corner, result, found):
    name, nominal, result_case = found
    print(f"offset_sigma_mv = {result.sigma_mv:.4f}")
    print(f"offset_settle_error_mv = {result_case.worst_mv:.4f}")
    print(f"offset_settle_error_plus_mv = {result_case.plus_mv:.4f}")
    print(f"offset_settle_error_minus_mv = {result_case.minus_mv:.4f}")
    print(f"nominal_settle_error_mv = {nominal:.4f}")
    print(f"{corner}: worst sequence {name}, 3 sigma {result_case.offset_mv:.3f} mV, worse sign {result_case.worse_sign}")


def under_signoff(sizing, kit, told):
    missing = [f"SIGNOFF_{name}" for name, value in told.items() if not value]
    if missing:
        raise StageError(f"{', '.join(missing)} not set, so this is no signoff run")
    folder = Path(told["DIR"])
    header = f".include {Path(told['HEADER']).resolve()}\n"
    netlist = Path(told["NETLIST"])
    if not netlist.is_file():
        raise StageError(f"{netlist}: no such netlist")

    # Where signoff gives no stage, its schematic comes from the sized point around the op-amp signoff gives.
    text = netlist.read_text()
    if not defines(text, "mdac"):
        _, schematic = generate(sizing, folder / "stage")
        text += schematic.read_text()
    text = first_definitions(text)
    result, found = one_corner(sizing, kit, header, text, folder)
    report(told["CORNER"], result, found)
    return 0


def run_folder(sizing_path):
    return spice.ROOT / "build" / "stage_offset" / spice.run_name(sizing_path)


def at_every_corner(sizing, kit, output):
    output = Path(output) if output is not None else run_folder(sizing.path)
    ota, stage = generate(sizing, output / "netlist")
    netlist_text = first_definitions(ota.read_text() + stage.read_text())
    locked = spice.corners()

    def one(name):
        return one_corner(sizing, kit, spice.header(locked[name]), netlist_text, output / name)

    with ThreadPoolExecutor(min(len(locked), os.cpu_count() or 1)) as pool:
        rows = dict(zip(locked, pool.map(one, locked)))
    lines = [f"{'corner':<10} {'sigma mV':>9} {'sequence':>13} {'nominal mV':>10} {'+ error mV':>10} {'- error mV':>10}"]
    for corner, (result, (name, nominal, found)) in rows.items():
        lines.append(f"{corner:<10} {result.sigma_mv:9.3f} {name:>13} {nominal:10.4f} {found.plus_mv:10.4f} {found.minus_mv:10.4f}")
    text = "\n".join(lines)
    (output / "table.md").write_text(text + "\n")
    print(text)
    return 0
