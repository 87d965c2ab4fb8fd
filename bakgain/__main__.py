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
    arguments = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
