import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bakgain import spice
from bakgain.benches.wiring import WiringError, value
from bakgain.netlist import NetlistError, instance, number, subcircuit

CELL = "ota"
RESISTORS = ("rppd", "rhigh")
TIE_OFF = 1e15
CORNERS = ("ff_cold", "ss_hot")
BENCHES = {
    "loop": ("dc_gain_db", "phase_margin_deg", "supply_ua"),
    "cmfb": ("cm_error_mv", "cm_overshoot_pct"),
}
NETLISTS = ("plain", "split")

# A body goes to the free resistor that couples most to it only when that coupling is
# at least this many times the next free resistor's.
MARGIN = 1.2


class BodyError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    p: str
    n: str


@dataclass(frozen=True)
class Body:
    node: str
    resistor: Resistor
    farads: float
    coupling: float
    runner_up: float
    dropped: float


# READING
def read(path, cell=CELL):
    """The capacitors, kit resistors and tied-off nodes of the subcircuit, and the nets every other element touches."""
    try:
        _, lines = subcircuit(path, cell)
    except NetlistError as error:
        raise BodyError(str(error)) from None
    capacitors, resistors, ties, wired = [], [], {}, {}
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        where = f"{path}: {cell}, {words[0]}"
        if kind == "c":
            if len(words) != 4:
                raise BodyError(f"{where}: wants two nets and a value, not {line!r}")
            first, second = words[1].lower(), words[2].lower()
            if first == second:
                raise BodyError(f"{where}: joins {first} to itself")
            try:
                capacitors.append(Capacitor(words[0], first, second, value(words[3], where)))
            except WiringError as error:
                raise BodyError(str(error)) from None
        elif kind == "r":
            if len(words) != 4:
                raise BodyError(f"{where}: wants two nets and a value, not {line!r}")
            try:
                ohms = number(words[3], where)
            except NetlistError as error:
                raise BodyError(str(error)) from None
            nets = (words[1].lower(), words[2].lower())
            if ohms == TIE_OFF and "0" in nets and nets != ("0", "0"):
                node = nets[1] if nets[0] == "0" else nets[0]
                if node in ties:
                    raise BodyError(f"{where}: {node} is tied off twice")
                ties[node] = words[0]
            else:
                for net in nets:
                    wired.setdefault(net, words[0])
        else:
            if kind == "x" and kit_resistor(words):
                try:
                    item = instance(line, f"{path}: {cell}")
                except NetlistError as error:
                    raise BodyError(str(error)) from None
                resistors.append(Resistor(words[0], item.model, item.nets["p"], item.nets["n"]))
            for word in words[1:]:
                if "=" not in word:
                    wired.setdefault(word.lower(), words[0])
    names = [item.name.lower() for item in capacitors]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BodyError(f"{path}: {cell} names {', '.join(twice)} twice")
    return capacitors, resistors, ties, wired


def kit_resistor(words):
    models = [word.lower() for word in words[1:] if "=" not in word]
    return bool(models) and models[-1] in RESISTORS


# OWNERS
def couplings(capacitors, node, resistors):
    """{resistor: F} of wiring capacitance between the node and the resistor's two terminal nets."""
    found = {resistor: 0.0 for resistor in resistors}
    for capacitor in capacitors:
        if node not in (capacitor.first, capacitor.second):
            continue
        other = capacitor.second if capacitor.first == node else capacitor.first
        for resistor in resistors:
            if other in (resistor.p, resistor.n):
                found[resistor] += capacitor.farads
    return found


def owners(capacitors, resistors, ties, wired, path="netlist"):
    """{node: resistor} of every tied-off node. Each resistor has one body, so the strongest claim
    among the free nodes and resistors is settled first, and a resistor that has its body is out of the running."""
    for node, tie in ties.items():
        if node in wired:
            raise BodyError(f"{path}: {node} is tied off by {tie} but {wired[node]} connects it, so it is not floating")
    table = {node: couplings(capacitors, node, resistors) for node in ties}
    free_nodes, free_resistors, found = set(ties), list(resistors), {}
    while free_nodes:
        if not free_resistors:
            raise BodyError(f"{path}: {', '.join(sorted(free_nodes))} floats with every resistor taken, so some resistor would have two bodies")
        node, resistor = max(((node, resistor) for node in sorted(free_nodes) for resistor in free_resistors),
                             key=lambda pair: table[pair[0]][pair[1]])
        best = table[node][resistor]
        if best <= 0:
            raise BodyError(f"{path}: {node} floats but couples to no free resistor's terminals, so it belongs to no resistor")
        others = [table[node][other] for other in free_resistors if other is not resistor]
        runner_up = max(others, default=0.0)
        if runner_up * MARGIN > best:
            raise BodyError(f"{path}: {node} couples {best * 1e15:.3f} fF to {resistor.name} and {runner_up * 1e15:.3f} fF "
                            f"to another resistor, so its owner is not clear")
        found[node] = (resistor, best, runner_up)
        free_nodes.remove(node)
        free_resistors.remove(resistor)
    return found


# SPLIT
def ends(net, owned):
    """[(net, role, share)] that one end of a capacitor goes to."""
    if net in owned:
        resistor = owned[net][0]
        return [(resistor.p, "p", 0.5), (resistor.n, "n", 0.5)]
    return [(net, "", 1.0)]


def replace(capacitor, owned):
    """The capacitors that take a moved capacitor's place, and the part that lands on a single net and is dropped."""
    lines, dropped = [], 0.0
    for first, first_role, first_share in ends(capacitor.first, owned):
        for second, second_role, second_share in ends(capacitor.second, owned):
            farads = capacitor.farads * first_share * second_share
            if first == second:
                dropped += farads
                continue
            lines.append(Capacitor(f"{capacitor.name}_{first_role}{second_role}", first, second, farads))
    return lines, dropped


def split(path, cell=CELL):
    """The netlist's text with every body's capacitors moved to its resistor's terminals, half to each, and the bodies."""
    capacitors, resistors, ties, wired = read(path, cell)
    owned = owners(capacitors, resistors, ties, wired, path)
    moved = {}
    bodies = {node: {"farads": 0.0, "dropped": 0.0} for node in owned}
    for capacitor in capacitors:
        touched = [net for net in (capacitor.first, capacitor.second) if net in owned]
        if not touched:
            continue
        lines, dropped = replace(capacitor, owned)
        moved[capacitor.name.lower()] = lines
        for node in touched:
            bodies[node]["farads"] += capacitor.farads
            bodies[node]["dropped"] += dropped / len(touched)
    taken = {item.name.lower() for item in capacitors} | {word.lower() for word in ties.values()}
    clashes = sorted(new.name for lines in moved.values() for new in lines if new.name.lower() in taken)
    if clashes:
        raise BodyError(f"{path}: {cell} already names {', '.join(clashes)}")
    text = rewrite(Path(path).read_text(), cell, moved)
    found = [Body(node, resistor, bodies[node]["farads"], coupling, runner_up, bodies[node]["dropped"])
             for node, (resistor, coupling, runner_up) in owned.items()]
    return text, sorted(found, key=lambda body: resistors.index(body.resistor))


def rewrite(text, cell, moved):
    """The text with each moved capacitor's line, continuations too, replaced by its new lines. Every other line stays."""
    out, inside, dropping = [], False, False
    for raw in text.splitlines(keepends=True):
        words = raw.split()
        head = words[0].lower() if words else ""
        if dropping and head.startswith("+"):
            continue
        dropping = False
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head in moved:
            out.extend(f"{new.name} {new.first} {new.second} {new.farads:.9g}\n" for new in moved[head])
            dropping = True
            continue
        out.append(raw)
    return "".join(out)


def write(path, output, cell=CELL):
    text, found = split(path, cell)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return found


# BENCHES
def measure(netlist, corner, bench, folder):
    deck = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
    values = spice.run(deck, corner, folder, [netlist])
    missing = [name for name in BENCHES[bench] if name not in values]
    if missing:
        raise BodyError(f"{folder}: {bench} printed no {', '.join(missing)}")
    return {name: values[name] for name in BENCHES[bench]}


def run(netlists, output, workers=None):
    """{(netlist, corner): {figure: value}} of both benches at each corner, one folder and one thread a run."""
    locked = spice.corners()
    missing = [name for name in CORNERS if name not in locked]
    if missing:
        raise BodyError(f"{', '.join(missing)} is not a locked corner")
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(label, corner, bench): pool.submit(measure, Path(netlist).resolve(), locked[corner], bench,
                                                    Path(output) / label / corner / bench)
                for label, netlist in netlists.items() for corner in CORNERS for bench in BENCHES}
        results = {}
        for (label, corner, _), job in jobs.items():
            results.setdefault((label, corner), {}).update(job.result())
    return results


def table(results, found):
    names = [name for figures in BENCHES.values() for name in figures]
    lines = ["| corner | netlist | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 2)]
    for corner in CORNERS:
        for label in NETLISTS:
            figures = results[label, corner]
            lines.append(f"| {corner} | {label} | " + " | ".join(f"{figures[name]:.2f}" for name in names) + " |")
    lines += ["", "| resistor | model | terminals | body | moved (fF) | dropped (fF) | coupling (fF) | next free (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for body in found:
        resistor = body.resistor
        lines.append(f"| {resistor.name} | {resistor.model} | {resistor.p} {resistor.n} | {body.node} | {body.farads * 1e15:.3f} "
                     f"| {body.dropped * 1e15:.3f} | {body.coupling * 1e15:.3f} | {body.runner_up * 1e15:.3f} |")
    return "\n".join(lines)
