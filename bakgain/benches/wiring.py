import re
import tomllib
from pathlib import Path

from bakgain.netlist import NetlistError, subcircuit

CELL = "ota"
CONFIGURATION = Path(__file__).resolve().parents[2] / "signoff" / "mdac.toml"
ROW = "wiring_match"

# Differential pairs of nets, each named by its nets less the last p or n.
PAIRS = {
    "in": ("inp", "inn"),
    "fold": ("fold_p", "fold_n"),
    "first": ("first_p", "first_n"),
    "out": ("outp", "outn"),
    "top": ("top_p", "top_n"),
    "zero": ("zero_p", "zero_n"),
}

# Nets of the stage whose extracted wiring the sizer's benches carry, each as one capacitor to vss (review R27)
STAGE = "mdac"
STAGE_NETS = ("summing_p", "summing_n", "inner_p", "inner_n", "outer_p", "outer_n", "voutp", "voutn")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?", re.I)


class WiringError(Exception):
    pass


def value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{where}: {text!r} is not a capacitance")
    farads = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if farads < 0:
        raise WiringError(f"{where}: {text!r} is negative")
    return farads


def totals(path, cell=CELL):
    """{net: F} of every net that a wiring capacitor of the subcircuit touches."""
    try:
        _, lines = subcircuit(path, cell)
    except NetlistError as error:
        raise WiringError(str(error)) from None
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        where = f"{path}: {cell}, {words[0]}"
        if not words[0].lower().startswith("cw"):
            raise WiringError(f"{where}: a capacitor that is no wiring capacitor")
        if len(words) != 4:
            raise WiringError(f"{where}: wants two nets and a value, not {line!r}")
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            raise WiringError(f"{where}: joins {first} to itself")
        farads = value(words[3], where)
        for net in (first, second):
            found[net] = found.get(net, 0.0) + farads
    return found


def stage(path):
    """{net: F} of each of STAGE_NETS in an extracted stage, its wiring to every other net."""
    nets = totals(path, STAGE)
    missing = [net for net in STAGE_NETS if nets.get(net, 0.0) <= 0]
    if missing:
        raise WiringError(f"{path}: no wiring capacitance on {', '.join(missing)}")
    return {net: nets[net] for net in STAGE_NETS}


def mismatch(positive, negative):
    """|Cp - Cn| over the smaller of the two, in percent."""
    return abs(positive - negative) / min(positive, negative) * 100


def pairs(nets):
    """{pair: (Cp, Cn, mismatch in percent)} of every pair in PAIRS."""
    missing = [net for pair in PAIRS.values() for net in pair if nets.get(net, 0.0) <= 0]
    if missing:
        raise WiringError(f"no wiring capacitance on {', '.join(missing)}")
    return {name: (nets[p], nets[n], mismatch(nets[p], nets[n])) for name, (p, n) in PAIRS.items()}


def worst(figures):
    """The pair of largest mismatch, the first of equal ones."""
    return max(figures, key=lambda name: figures[name][2])


def limit(configuration=CONFIGURATION):
    """The row's max from the sign-off configuration, the one place that holds it."""
    try:
        rows = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"{configuration}: {error}") from None
    found = [row for row in rows if row.get("name") == ROW]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise WiringError(f"{configuration}: no single row {ROW} with a max")
    return float(found[0]["max"])


def holds(figures, most):
    return figures[worst(figures)][2] <= most


def report(figures):
    lines = [f"wiring_{name}_pct = {mismatch_pct:.2f}" for name, (_, _, mismatch_pct) in figures.items()]
    name = worst(figures)
    lines.append(f"wiring_mismatch_pct = {figures[name][2]:.2f}")
    lines.append("")
    lines.append(f"{'pair':<8} {'p net':<8} {'n net':<8} {'p fF':>8} {'n fF':>8}")
    for name, (positive, negative, _) in figures.items():
        p, n = PAIRS[name]
        lines.append(f"{name:<8} {p:<8} {n:<8} {positive * 1e15:8.2f} {negative * 1e15:8.2f}")
    return "\n".join(lines)
