import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Terminal names of each kit model, in netlist order.
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("p", "n", "b"),
    "rhigh": ("p", "n", "b"),
}


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: dict
    parameters: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: dict


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip("'\"").lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance(line, where, terminals=TERMINALS):
    words = line.split()
    parameters = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        parameters[key.lower()] = number(value, f"{where}, {key}")
    if len(words) < 3:
        raise NetlistError(f"{where}: too few words in {line!r}")
    name, *nodes, model = words
    model = model.lower()
    if model not in terminals:
        raise NetlistError(f"{where}: {name} uses {model}, which the layout does not draw")
    terminals = terminals[model]
    if len(nodes) != len(terminals):
        raise NetlistError(f"{where}: {name} has {len(nodes)} nodes, {model} wants {len(terminals)}")
    if parameters.get("m", 1) != 1:
        raise NetlistError(f"{where}: {name} has m = {parameters['m']:g}; the layout repeats instances instead")
    return Instance(name[1:].lower(), model, dict(zip(terminals, (node.lower() for node in nodes))), parameters)


def subcircuit(path, cell):
    """The ports and the body lines of the one subcircuit cell of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        lines = logical_lines(path.read_text())
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: {error}") from None
    body, ports, found = None, (), None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if found is not None or body is not None:
                raise NetlistError(f"{path}: {cell} is defined twice")
            ports, body = tuple(word.lower() for word in words[2:] if "=" not in word), []
        elif keyword == ".ends" and body is not None:
            found, body = body, None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise NetlistError(f"{path}: {cell} has no .ends")
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return ports, found


def read(path, cell, cells=None):
    """The flat subcircuit cell of a SPICE file, with each kit device's nets and sizes.

    cells maps the name of each drawn cell that may stand among the kit devices to its ports.
    """
    terminals = dict(TERMINALS, **(cells or {}))
    ports, lines = subcircuit(path, cell)
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            raise NetlistError(f"{path}: {cell} holds {words[0]}, which is not a kit subcircuit instance")
        item = instance(line, f"{path}: {cell}", terminals)
        if item.name in found:
            raise NetlistError(f"{path}: {cell} names {item.name} twice")
        found[item.name] = item
    return Subcircuit(cell, ports, found)
