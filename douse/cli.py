"""Command line: douse netlists|layout|gmid SPEC --out DIR."""

import argparse
import sys
from pathlib import Path

from douse import spec as specification
from douse.circuits.netlist import NetlistError
from douse.gmid.grid import GridError
from douse.gmid.native import NativeError
from douse.gmid.table import TableError
from douse.kit import KitError
from douse.layout.primitives import LayoutError
from douse.spec import SpecError
from douse.spice.run import SpiceError


def netlists(spec, out, jobs=None):
    from douse.circuits import cells

    out.mkdir(parents=True, exist_ok=True)
    for name, text in cells.netlists(spec).items():
        (out / f"{name}.spice").write_text(text)
        print(f"wrote {out / name}.spice")


def layout(spec, out, jobs=None):
    from douse.layout import cells

    out.mkdir(parents=True, exist_ok=True)
    for name, path in cells.write_all(spec, out).items():
        print(f"wrote {path}")


def gmid(spec, out, jobs=None):
    import time

    from douse.gmid.build import build

    started = time.monotonic()
    build(spec, out, jobs=jobs)
    print(f"wrote the gm/ID tables in {out} in {time.monotonic() - started:.0f} s")


COMMANDS = {"netlists": netlists, "layout": layout, "gmid": gmid}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="douse")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("spec", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, help="simulations run side by side (default: one per core)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        COMMANDS[args.command](specification.load(args.spec), args.out, args.jobs)
    # The switch, plot and mismatch code report a bad record or size as ValueError.
    except (SpecError, KitError, NetlistError, LayoutError, GridError, SpiceError, TableError, NativeError,
            ValueError) as error:
        print(f"douse: {error}", file=sys.stderr)
        return 2
    return 0
