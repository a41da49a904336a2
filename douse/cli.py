"""Command line: douse netlists|layout|gmid|model|budget|ota SPEC --out DIR."""

import argparse
import sys
from pathlib import Path

from douse import spec as specification
from douse.budget.allocate import BudgetError
from douse.circuits.netlist import NetlistError
from douse.gmid.grid import GridError
from douse.gmid.native import NativeError
from douse.gmid.table import TableError
from douse.kit import KitError
from douse.layout.primitives import LayoutError
from douse.model.integrator import ModelError
from douse.ota.errors import OtaError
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


def model(spec, out, jobs=None, tables=None):
    from douse.model.build import build

    report = build(spec, out, tables)
    print(f"wrote the behavioural loop's figures in {out}; one record took {report.seconds:.2f} s")
    for miss in report.misses:
        print(f"miss: {miss}")


def budget(spec, out, jobs=None, tables=None):
    from douse.budget.build import build, departure_notes

    result, checks, departure = build(spec, out, tables)
    choice = result["choice"]
    print(f"wrote the noise allocation in {out}: the {choice.label} loop, "
          f"{sum(choice.current.values()) * 1e6:.2f} uA in all, predicted "
          f"{', '.join(f'{value:.2f}' for value in choice.per_tone.sndr_db)} dB at 125 C")
    print(f"optimiser against closed form: {checks['optimiser_against_closed_form']:.2g}")
    for note in departure_notes(departure):
        print(note)


def ota(spec, out, jobs=None, tables=None):
    from douse.ota.build import build

    results, seconds = build(spec, out, tables)
    for name, result in results.items():
        least = {phase: result.least(phase).phases[phase] for phase in ("integrate", "hold")}
        quarter = {phase: min(point.quarter[phase].smallest for point in result.points) for phase in ("integrate", "hold")}
        print(f"{result.sizing.choices.cell}: least phase margin {least['integrate'].smallest:.1f} deg integrating, "
              f"{least['hold'].smallest:.1f} deg holding; with Cc/4 {quarter['integrate']:.1f} deg integrating, "
              f"{quarter['hold']:.1f} deg holding")
    print(f"wrote the OTA sizing in {out} in {seconds:.0f} s")


COMMANDS = {"netlists": netlists, "layout": layout, "gmid": gmid, "model": model, "budget": budget, "ota": ota}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="douse")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("spec", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, help="simulations run side by side (default: one per core)")
    parser.add_argument("--tables", type=Path, default=Path("build/gmid"),
                        help="gm/ID tables, for douse model, budget and ota")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        options = {"tables": args.tables} if args.command in ("model", "budget", "ota") else {}
        COMMANDS[args.command](specification.load(args.spec), args.out, args.jobs, **options)
    # The switch, plot and mismatch code report a bad record or size as ValueError.
    except (SpecError, KitError, NetlistError, LayoutError, GridError, SpiceError, TableError, NativeError,
            ModelError, BudgetError, OtaError, ValueError) as error:
        print(f"douse: {error}", file=sys.stderr)
        return 2
    return 0
