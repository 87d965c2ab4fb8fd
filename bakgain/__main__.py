import argparse
import sys
from pathlib import Path

from bakgain import requirements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bakgain")
    commands = parser.add_subparsers(dest="command", required=True)
    solver = commands.add_parser("requirements", help="the minimums that a converter specification sets on the residue stage")
    solver.add_argument("spec", type=Path)
    solver.add_argument("--output", type=Path, help="default: build/requirements/NAME.toml")
    tables = commands.add_parser("tables", help="sweep the kit's core devices at every locked corner into gm/ID tables")
    tables.add_argument("--output", type=Path, default=Path("build") / "gmid")
    tables.add_argument("--kit", default=requirements.KIT)
    tables.add_argument("--workers", type=int, help="parallel ngspice runs, default: one a core")
    lookup = commands.add_parser("lookup", help="one device's quantities at a gm/ID, L and VDS from its table")
    lookup.add_argument("device")
    lookup.add_argument("--corner", default="tt")
    lookup.add_argument("--gm-id", type=float, required=True, help="1/V")
    lookup.add_argument("--length", type=float, required=True, help="m")
    lookup.add_argument("--vds", type=float, required=True, help="V, a magnitude")
    lookup.add_argument("--tables", type=Path, default=Path("build") / "gmid")
    arguments = parser.parse_args(argv)

    if arguments.command == "tables":
        return build_tables(arguments)
    if arguments.command == "lookup":
        return look_up(arguments)

    try:
        result = requirements.solve(requirements.load(arguments.spec))
    except requirements.RequirementError as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    print(requirements.table(result))
    output = arguments.output or Path("build") / "requirements" / f"{arguments.spec.stem}.toml"
    requirements.write(result, output)
    print(f"wrote {output}")
    return 0


def build_tables(arguments):
    from bakgain import spice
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
        point = gmid.load(arguments.device, arguments.corner, arguments.tables).at(arguments.gm_id, arguments.length, arguments.vds)
    except gmid.TableError as error:
        print(f"bakgain: {error}", file=sys.stderr)
        return 2
    units = {"l": "m", "vds": "V", "vgs": "V", "id_w": "A/m", "gm_id": "1/V", "gm_gds": "", "ft": "Hz",
             "cgg_w": "F/m", "cdd_w": "F/m", "vth": "V", "vdsat": "V"}
    for name, unit in units.items():
        print(f"{name} = {getattr(point, name):.5g} {unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
