import argparse
import math
import os
import re
import shutil
import signal
import sys
import tempfile
import tomllib
from importlib import metadata
from pathlib import Path

from bakgain import requirements, spice

# Every default lies under the project's own build/, wherever the command is run from.
BUILD = spice.ROOT / "build"
TABLES = BUILD / "gmid"
NETLISTS = ("ota.spice", "ota_conditions.spice", "mdac.spice", "mdac_conditions.spice")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?"


def main(argv=None):
    """The command line. A closed standard output, as from a pipe into head, ends the run as it ends any
    Unix tool, by SIGPIPE, without a traceback."""
    try:
        try:
            return run(argv)
        finally:
            sys.stdout.flush()
    except BrokenPipeError:
        closed_pipe()


def closed_pipe():
    # Python ignores SIGPIPE and raises instead, so we point standard output at /dev/null, which keeps the
    # interpreter's last flush quiet, and end the process by the signal it would have had.
    os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)
    os.kill(os.getpid(), signal.SIGPIPE)


def run(argv=None):
    parser = Parser(prog="bakgain")
    parser.add_argument("--version", action=Version)
    commands = parser.add_subparsers(dest="command", required=True)
    solver = commands.add_parser("requirements", help="the minimums that a converter specification sets on the residue stage")
    solver.add_argument("spec", type=Path)
    solver.add_argument("--output", type=Path, help="default: build/requirements/NAME.toml in the project")
    tables = commands.add_parser("tables", help="sweep the kit's core devices at every locked corner into gm/ID tables")
    tables.add_argument("--output", type=Path, default=TABLES, help="default: build/gmid in the project")
    tables.add_argument("--kit", default=requirements.KIT)
    tables.add_argument("--workers", type=int, help="parallel ngspice runs, default: one a core")
    lookup = commands.add_parser("lookup", help="one device's quantities at a gm/ID, L and VDS from its table", add_help=False,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    lookup.add_argument("-h", "--help", action=LookupHelp)
    lookup.add_argument("device", help="a device with a table, listed below")
    lookup.add_argument("--corner", default="tt", help="a locked corner, listed below, default: tt")
    lookup.add_argument("--gm-id", type=quantity(""), required=True, help="1/V")
    lookup.add_argument("--length", type=quantity("m"), required=True, help="m, with a SPICE suffix or not: 0.5u, 500n, 0.5e-6")
    lookup.add_argument("--vds", type=quantity("v"), required=True, help="V, a magnitude, with a SPICE suffix or not: 600m, 0.6")
    lookup.add_argument("--tables", type=Path, default=TABLES, help="default: build/gmid in the project")
    saturation = commands.add_parser("saturation", help="|Vds| - Vdsat of each saturated op-amp transistor at the loop bench's operating point")
    saturation.add_argument("--corner", action="append", help="a locked corner, again for more, default: all")
    saturation.add_argument("--netlist", type=Path, help="default: build/cells/ota.spice in the project")
    saturation.add_argument("--output", type=Path, default=BUILD / "saturation",
                            help="a run folder for each corner in it, default: build/saturation in the project")
    crossings = commands.add_parser("crossings", help="the op-amp's and the stage's benches at the crossings that no locked corner holds, run outside CI")
    crossings.add_argument("--netlist", type=Path, default=BUILD / "signoff" / "mdac" / "netlists" / "ota.spice",
                           help="default: build/signoff/mdac/netlists/ota.spice in the project")
    crossings.add_argument("--stage", type=Path, help="the stage's schematic, the op-amp of --netlist standing in it, "
                                                      "default: build/cells/mdac.spice in the project")
    crossings.add_argument("--output", type=Path, default=BUILD / "crossings", help="default: build/crossings in the project")
    crossings.add_argument("--workers", type=int, help="crossings run side by side, default: one a core")
    wiring = commands.add_parser("wiring", help="wiring capacitance of each differential pair of nets in an extracted op-amp netlist")
    wiring.add_argument("netlist", type=Path, nargs="?", help="default: $SIGNOFF_NETLIST")
    offsets = commands.add_parser("offset", help="the op-amp's input-referred offset sigma at each locked corner, and its three-sigma step case")
    offsets.add_argument("sizing", type=Path)
    offsets.add_argument("--case", action="store_true", help="the step bench at plus and minus three sigma of input offset")
    offsets.add_argument("--samples", type=int, help="compare with this many mismatch samples at tt, seeds from 1")
    offsets.add_argument("--stage", action="store_true", help="the residue bench's worst sequence at plus and minus three sigma, in the stage")
    offsets.add_argument("--output", type=Path, help="default: build/offset/POINT, or build/stage_offset/POINT with --stage, "
                                                     "in the project, POINT being the sizing file's path")
    bodies = commands.add_parser("bodies", help="the loop and cmfb benches with each resistor body's capacitance split onto its terminals")
    bodies.add_argument("netlist", type=Path)
    bodies.add_argument("--output", type=Path, required=True, help="the split netlist, a table and a run folder for each run")
    predict = commands.add_parser("predict", help="the sized point's figures at every locked corner by the two-stage hand model on the gm/ID tables")
    predict.add_argument("sizing", type=Path)
    predict.add_argument("--tables", type=Path, default=TABLES, help="default: build/gmid in the project")
    predict.add_argument("--agreement", action="store_true", help="also run the loop and noise benches at tt and hold the prediction against them")
    predict.add_argument("--output", type=Path, help="the agreement's run folder, default: build/predict/ and the sizing file's path")
    predict.add_argument("--strict", action="store_true", help="exit 1 when a predicted figure misses its locked row")
    area = commands.add_parser("area", help="the op-amp's and the stage's estimated layout area with their parts")
    area.add_argument("sizing", type=Path)
    area.add_argument("--drawn", type=Path, help="a GDS of cell ota, or of cell mdac with ota as its subcell, "
                                                 "whose bounding boxes the estimates are held against")
    area.add_argument("--output", type=Path, help="also write the tables here")
    guesses = commands.add_parser("guess", help="a hand-style first sized point from a specification, its minimums and the gm/ID tables")
    guesses.add_argument("spec", type=Path)
    guesses.add_argument("--output", type=Path, help="default: build/sizer/NAME/first_guess.toml in the project")
    guesses.add_argument("--tables", type=Path, default=TABLES, help="default: build/gmid in the project")
    guesses.add_argument("--strict", action="store_true", help="exit 1 when a predicted figure misses its locked row")
    size = commands.add_parser("size", help="the smallest stage that meets every row, by optuna over the schematic's short benches")
    size.add_argument("spec", type=Path)
    size.add_argument("--trials", type=int, required=True, help="how many candidates, the first guess first")
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--workers", type=int, help="candidates run side by side, default: one a core")
    size.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    size.add_argument("--output", type=Path, help="default: build/sizer/NAME in the project")
    size.add_argument("--margins", type=Path, help="default: designs/adc10/margins.toml in the project")
    margins = commands.add_parser("margins", help="the op-amp rows' schematic and extracted figures of a sized point, for the sizer's margins")
    margins.add_argument("sizing", type=Path)
    margins.add_argument("--extracted", type=Path, default=BUILD / "signoff" / "mdac" / "netlists" / "ota.spice",
                         help="default: build/signoff/mdac/netlists/ota.spice in the project")
    margins.add_argument("--output", type=Path, required=True)
    margins.add_argument("--workers", type=int, help="runs side by side, default: one a core")
    netlist = commands.add_parser("netlist", help="the op-amp's and the stage's netlists and conditions of a sized point, as make netlist writes them")
    netlist.add_argument("sizing", type=Path)
    netlist.add_argument("--output", type=Path, required=True, help="the folder for ota.spice, mdac.spice and their conditions")
    arguments = parser.parse_args(argv)

    if arguments.command == "tables":
        return build_tables(arguments)
    if arguments.command == "lookup":
        return look_up(arguments)
    if arguments.command == "saturation":
        return check_saturation(arguments)
    if arguments.command == "crossings":
        return run_crossings(arguments)
    if arguments.command == "wiring":
        return check_wiring(arguments)
    if arguments.command == "offset":
        if arguments.stage:
            from bakgain.benches import stage
            return stage.command(arguments.sizing, arguments.output)
        from bakgain.benches import offset
        return offset.command(arguments.sizing, arguments.case, arguments.samples, arguments.output)
    if arguments.command == "bodies":
        return run_bodies(arguments)
    if arguments.command == "predict":
        from bakgain.sizing import predict
        return predict.command(arguments.sizing, arguments.tables, arguments.agreement, output=arguments.output, strict=arguments.strict)
    if arguments.command == "area":
        from bakgain.sizing import area
        return area.command(arguments.sizing, arguments.drawn, arguments.output)
    if arguments.command == "guess":
        from bakgain.sizing import guess
        return guess.command(arguments.spec, arguments.output, arguments.tables, strict=arguments.strict)
    if arguments.command == "netlist":
        return write_netlists(arguments)
    if arguments.command == "size":
        from bakgain.sizing import constraints, search
        return search.command(arguments.spec, arguments.trials, arguments.seed, arguments.workers, arguments.sampler,
                              arguments.output, arguments.margins or constraints.MARGINS)
    if arguments.command == "margins":
        from bakgain.sizing import margins
        return margins.command(arguments.sizing, arguments.extracted, arguments.output, arguments.workers)

    try:
        result = requirements.solve(requirements.load(arguments.spec))
    except requirements.RequirementError as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(requirements.table(result))
    output = arguments.output or BUILD / "requirements" / f"{arguments.spec.stem}.toml"
    requirements.write(result, output)
    print(f"wrote {output}")
    return 0


# OPTIONS
class Parser(argparse.ArgumentParser):
    """argparse's parser with its help written as any other output, since argparse drops a failed write and
    would end a closed pipe with 0. The subcommands' parsers are of this class too."""

    def print_help(self, file=None):
        (file or sys.stdout).write(self.format_help())


class Version(argparse.Action):
    def __init__(self, option_strings, dest, **keywords):
        super().__init__(option_strings, dest=argparse.SUPPRESS, default=argparse.SUPPRESS, nargs=0,
                         help="print the package's version and exit")

    def __call__(self, parser, namespace, values, option_string=None):
        found = version()
        if found is None:
            parser.exit(2, "bakgain: no version, since the package is not installed and has no readable pyproject.toml beside it\n")
        print(f"bakgain {found}")
        parser.exit()


def version():
    """The version in the project's pyproject.toml beside the package, else the installed one, else None. An
    editable install keeps the version it was installed with, so the source tree's own file comes first."""
    try:
        project = tomllib.loads((spice.ROOT / "pyproject.toml").read_text()).get("project", {})
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError):
        project = {}
    if project.get("name") == "bakgain" and "version" in project:
        return str(project["version"])
    try:
        return metadata.version("bakgain")
    except metadata.PackageNotFoundError:
        return None


class LookupHelp(argparse.Action):
    """The lookup's help, naming the devices with tables and the locked corners. They are read only when asked
    for, since the table reader needs numpy, which the solver's Python may lack."""

    def __init__(self, option_strings, dest, **keywords):
        super().__init__(option_strings, dest=argparse.SUPPRESS, default=argparse.SUPPRESS, nargs=0,
                         help="show this help message and exit")

    def __call__(self, parser, namespace, values, option_string=None):
        from bakgain.gmid import DEVICES

        try:
            locked = ", ".join(spice.corners())
        except spice.SimulationError as error:
            locked = f"none read, {error}"
        parser.epilog = f"devices: {', '.join(DEVICES)}\nlocked corners: {locked}"
        parser.print_help()
        parser.exit()


def quantity(unit):
    """An argparse type for a positive number with an optional SPICE suffix and, after it, the unit's own
    letters, so 0.5u, 0.5um, 500n and 0.5e-6 are the same length. As in SPICE, m and M are milli and meg is mega."""
    pattern = re.compile(NUMBER + (f"(?:{unit})?" if unit else ""), re.I)

    def read(text):
        match = pattern.fullmatch(text.strip())
        if not match:
            suffixes = " ".join(SCALES)
            raise argparse.ArgumentTypeError(f"{text!r} is not a number with an optional SPICE suffix ({suffixes})")
        value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
        if value <= 0:
            raise argparse.ArgumentTypeError(f"{text!r} is not above zero")
        if math.isinf(value):
            raise argparse.ArgumentTypeError(f"{text!r} is not finite")
        return value

    return read


# COMMANDS
def build_tables(arguments):
    from bakgain.gmid import DEVICES, TableError, plot, sweep

    try:
        runs, workers, seconds = sweep.build(arguments.output, workers=arguments.workers, kit=arguments.kit)
        figures = [plot.figure(device, arguments.output) for device in DEVICES]
    except (TableError, spice.SimulationError, ImportError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(f"swept {runs} runs on {workers} cores in {seconds:.1f} s into {arguments.output}")
    for figure in figures:
        print(f"wrote {figure}")
    return 0


def look_up(arguments):
    from bakgain import gmid

    try:
        locked = spice.corners()
        if arguments.corner not in locked:
            raise gmid.TableError(f"{arguments.corner} is not a locked corner: {', '.join(locked)}")
        point = gmid.load(arguments.device, arguments.corner, arguments.tables).at(arguments.gm_id, arguments.length, arguments.vds)
    except (gmid.TableError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    units = {"l": "m", "vds": "V", "vgs": "V", "id_w": "A/m", "gm_id": "1/V", "gm_gds": "", "ft": "Hz",
             "cgg_w": "F/m", "cdd_w": "F/m", "vth": "V", "vdsat": "V"}
    for name, unit in units.items():
        print(f"{name} = {getattr(point, name):.5g} {unit}".rstrip())
    return 0


def check_saturation(arguments):
    from bakgain.benches import saturation

    told = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("CORNER", "NETLIST", "HEADER", "DIR")}
    if any(told.values()):
        return check_saturation_under_signoff(told)

    netlist = arguments.netlist or saturation.SCHEMATIC
    failed = False
    try:
        locked = spice.corners()
        unknown = [name for name in arguments.corner or [] if name not in locked]
        if unknown:
            raise saturation.SaturationError(f"{', '.join(unknown)} is not a locked corner: {', '.join(locked)}")
        for name in arguments.corner or locked:
            points = saturation.check(spice.header(locked[name]), arguments.output / name, netlist)
            worst = saturation.worst(points)
            failed |= not saturation.holds(worst)
            print(f"{name}\n{saturation.table(points)}")
            print(f"worst at {name}: {worst.name} {worst.margin * 1e3:.2f} mV\n")
    except (saturation.SaturationError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


def check_saturation_under_signoff(told):
    """One corner as a signoff command. A negative margin still exits 0, since signoff drops every figure
    of a command that fails and the spec row could then not show how far it misses."""
    from bakgain.benches import saturation

    missing = [f"SIGNOFF_{name}" for name, value in told.items() if not value]
    if missing:
        print(f"bakgain: {', '.join(missing)} not set, so this is no signoff run", file=sys.stderr)
        return 2
    try:
        points = saturation.check(f".include {Path(told['HEADER']).resolve()}\n", Path(told["DIR"]), Path(told["NETLIST"]))
        worst = saturation.worst(points)
    except (saturation.SaturationError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(f"saturation_margin_mv = {worst.margin * 1e3:.2f}")
    print(f"worst at {told['CORNER']}: {worst.name}")
    print(saturation.table(points))
    return 0


def run_crossings(arguments):
    from bakgain.benches import crossings, saturation, stage

    try:
        results = crossings.run(arguments.netlist, arguments.output, arguments.stage or crossings.STAGE, arguments.workers)
    except (crossings.CrossingError, saturation.SaturationError, spice.SimulationError, stage.StageError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    text = crossings.table(results)
    (arguments.output / "table.md").write_text(text + "\n")
    print(text)
    return 0


def check_wiring(arguments):
    """Under signoff a mismatch past the limit still exits 0, since signoff drops every figure of a
    command that fails and the spec row could then not show how far it misses."""
    from bakgain.benches import wiring

    signoff = arguments.netlist is None
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("bakgain: give an extracted netlist, or run under signoff, which sets SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        figures = wiring.pairs(wiring.totals(netlist))
        holds = signoff or wiring.holds(figures, wiring.limit())
    except wiring.WiringError as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(wiring.report(figures))
    return 0 if holds else 1


def write_netlists(arguments):
    """The four files that make netlist writes. They are generated into a scratch folder first, so that a
    generator failure leaves nothing behind."""
    from bakgain.benches import offset, stage
    from bakgain.sizing import SizingError, load

    try:
        sizing = load(arguments.sizing)
        with tempfile.TemporaryDirectory() as scratch:
            stage.generate(sizing, scratch)
            arguments.output.mkdir(parents=True, exist_ok=True)
            for name in NETLISTS:
                shutil.copyfile(Path(scratch) / name, arguments.output / name)
    except (SizingError, offset.OffsetError, OSError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    for name in NETLISTS:
        print(f"wrote {arguments.output / name}")
    return 0


def run_bodies(arguments):
    from bakgain.benches import bodies

    split = arguments.output / "ota_split.spice"
    try:
        found = bodies.write(arguments.netlist, split)
        results = bodies.run({"plain": arguments.netlist, "split": split}, arguments.output)
    except (bodies.BodyError, spice.SimulationError) as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    text = bodies.table(results, found)
    (arguments.output / "table.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
