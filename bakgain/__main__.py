import argparse
import os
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
    saturation = commands.add_parser("saturation", help="|Vds| - Vdsat of each saturated op-amp transistor at the loop bench's operating point")
    saturation.add_argument("--corner", action="append", help="a locked corner, again for more, default: all")
    saturation.add_argument("--netlist", type=Path, help="default: build/cells/ota.spice")
    saturation.add_argument("--output", type=Path, default=Path("build") / "saturation", help="a run folder for each corner in it")
    crossings = commands.add_parser("crossings", help="the op-amp's and the stage's benches at the crossings that no locked corner holds, run outside CI")
    crossings.add_argument("--netlist", type=Path, default=Path("build") / "signoff" / "mdac" / "netlists" / "ota.spice")
    crossings.add_argument("--stage", type=Path, help="the stage's schematic, the op-amp of --netlist standing in it, default: build/cells/mdac.spice")
    crossings.add_argument("--output", type=Path, default=Path("build") / "crossings")
    crossings.add_argument("--workers", type=int, help="crossings run side by side, default: one a core")
    wiring = commands.add_parser("wiring", help="wiring capacitance of each differential pair of nets in an extracted op-amp netlist")
    wiring.add_argument("netlist", type=Path, nargs="?", help="default: $SIGNOFF_NETLIST")
    offsets = commands.add_parser("offset", help="the op-amp's input-referred offset sigma at each locked corner, and its three-sigma step case")
    offsets.add_argument("sizing", type=Path)
    offsets.add_argument("--case", action="store_true", help="the step bench at plus and minus three sigma of input offset")
    offsets.add_argument("--samples", type=int, help="compare with this many mismatch samples at tt, seeds from 1")
    offsets.add_argument("--stage", action="store_true", help="the residue bench's worst sequence at plus and minus three sigma, in the stage")
    offsets.add_argument("--output", type=Path, help="default: build/offset/NAME, or build/stage_offset/NAME with --stage")
    bodies = commands.add_parser("bodies", help="the loop and cmfb benches with each resistor body's capacitance split onto its terminals")
    bodies.add_argument("netlist", type=Path)
    bodies.add_argument("--output", type=Path, required=True, help="the split netlist, a table and a run folder for each run")
    predict = commands.add_parser("predict", help="the sized point's figures at every locked corner by the two-stage hand model on the gm/ID tables")
    predict.add_argument("sizing", type=Path)
    predict.add_argument("--tables", type=Path, default=Path("build") / "gmid")
    predict.add_argument("--agreement", action="store_true", help="also run the loop and noise benches at tt and hold the prediction against them")
    area = commands.add_parser("area", help="the op-amp's and the stage's estimated layout area with their parts")
    area.add_argument("sizing", type=Path)
    area.add_argument("--drawn", type=Path, help="the op-amp's GDS, whose bounding box the estimate is held against")
    area.add_argument("--output", type=Path, help="also write the tables here")
    guesses = commands.add_parser("guess", help="a hand-style first sized point from a specification, its minimums and the gm/ID tables")
    guesses.add_argument("spec", type=Path)
    guesses.add_argument("--output", type=Path, help="default: build/sizer/NAME/first_guess.toml")
    guesses.add_argument("--tables", type=Path, default=Path("build") / "gmid")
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
            from bakgain import stage
            return stage.command(arguments.sizing, arguments.output)
        from bakgain import offset
        return offset.command(arguments.sizing, arguments.case, arguments.samples, arguments.output)
    if arguments.command == "bodies":
        return run_bodies(arguments)
    if arguments.command == "predict":
        from bakgain.sizing import predict
        return predict.command(arguments.sizing, arguments.tables, arguments.agreement)
    if arguments.command == "area":
        from bakgain.sizing import area
        return area.command(arguments.sizing, arguments.drawn, arguments.output)
    if arguments.command == "guess":
        from bakgain.sizing import guess
        return guess.command(arguments.spec, arguments.output, arguments.tables)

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


def check_saturation(arguments):
    from bakgain import saturation, spice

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
    from bakgain import saturation, spice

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
    from bakgain import crossings, saturation, spice, stage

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
    from bakgain import wiring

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


def run_bodies(arguments):
    from bakgain import bodies, spice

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
