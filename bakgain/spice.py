import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|Can't evaluate|"
                   r"Unable to open|is not a valid|Undefined parameter", re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def limits(path=None, wanted="no locked corner"):
    """The limits file read whole. wanted says what its absence leaves undone."""
    path = Path(path) if path is not None else LIMITS
    if not path.is_file():
        raise SimulationError(f"{path}: no such limits file, so {wanted}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: not a TOML file ({error})") from None


def corners(path=None):
    """The locked corners, in the order the limits file gives them."""
    path = Path(path) if path is not None else LIMITS
    data = limits(path)
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SimulationError(f"{path}: corner must be an array of tables [[corner]]")
    found = []
    for number, entry in enumerate(entries, 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SimulationError(f"{path}: corner {number} has no {', '.join(missing)}")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: corner {entry['name']} gives vdd and temp that are not numbers") from None
        found.append(Corner(entry["name"], entry["process"], vdd, temp, entry.get("res", "typ"), entry.get("cap", "typ")))
    if not found:
        raise SimulationError(f"{path} names no corner")
    return {corner.name: corner for corner in found}


def run_name(path):
    """A sized point's run folder name, its path under the project without the suffix, so that the first
    guesses of two specifications and the committed point each get their own."""
    path = Path(path).resolve()
    try:
        parts = path.relative_to(ROOT).with_suffix("").parts
    except ValueError:
        parts = ("outside", *path.with_suffix("").parts[1:])
    return Path(*parts)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(corner, mismatch=False, seed=None):
    """The corner's models, temperature and supply. With mismatch, the kit's mismatch sections, which draw
    once per instance when ngspice reads the deck, from the given seed."""
    models = kit() / "libs.tech" / "ngspice" / "models"
    drawn = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{drawn}",
        f".lib {models}/cornerRES.lib res_{corner.res}{drawn}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{drawn}",
        *([f".option seed={seed:d}"] if seed is not None else []),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def simulate(text, folder):
    """Run a whole deck's text in its own folder with ngspice on one thread. Returns the log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    init = (kit() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.txt").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")
    return log


def run(deck, corner, folder, includes=(), mismatch=False, seed=None):
    """Run a deck's text at a corner in its own folder, one thread. Returns {name: value} of its 'name = number' lines."""
    title, _, body = deck.partition("\n")
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda m: f".include {(ROOT / m[1]) if not Path(m[1]).is_absolute() else m[1]}", body)
    text = "\n".join([title, header(corner, mismatch, seed), *(f".include {Path(path).resolve()}" for path in includes), body])
    log = simulate(text, folder)
    values = {name.lower(): float(number) for name, number in VALUE.findall(log)}
    if not values:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return values
