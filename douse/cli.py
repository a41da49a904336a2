"""Command line: douse netlists|layout SPEC --out DIR."""

import argparse
import sys
from pathlib import Path

from douse import spec as specification
from douse.circuits.netlist import NetlistError
from douse.kit import KitError
from douse.layout.primitives import LayoutError
from douse.spec import SpecError


def netlists(spec, out):
    from douse.circuits import cells

    out.mkdir(parents=True, exist_ok=True)
    for name, text in cells.netlists(spec).items():
        (out / f"{name}.spice").write_text(text)
        print(f"wrote {out / name}.spice")


def layout(spec, out):
    from douse.layout import cells

    out.mkdir(parents=True, exist_ok=True)
    for name, path in cells.write_all(spec, out).items():
        print(f"wrote {path}")


COMMANDS = {"netlists": netlists, "layout": layout}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="douse")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("spec", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](specification.load(args.spec), args.out)
    except (SpecError, KitError, NetlistError, LayoutError) as error:
        print(f"douse: {error}", file=sys.stderr)
        return 2
    return 0
