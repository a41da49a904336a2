"""Command line: python -m douse.benches BENCH, run by signoff with its SIGNOFF_ variables set."""

import argparse
import math
import os
import sys
from pathlib import Path

from douse import spec as specification
from douse.benches import clocks, ota
from douse.benches.point import BenchError, from_environment, setup
from douse.circuits.netlist import NetlistError
from douse.kit import KitError
from douse.ota.errors import OtaError
from douse.spec import SpecError
from douse.spice.run import SpiceError


def capacitors(spec):
    """(Cs1, Ci1) of one side in F, from the allocation's capacitor record."""
    record = spec.table.get("allocation", {}).get("capacitors")
    where = f"{spec.path} [allocation.capacitors]"
    if not isinstance(record, dict):
        raise BenchError(f"{where} is missing")
    unit = record.get("unit_ff")
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit) or unit <= 0:
        raise BenchError(f"{where} unit_ff must be a capacitance above 0, not {unit!r}")
    counts = [record.get(key) for key in ("cs1", "ci1")]
    if not all(isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in counts):
        raise BenchError(f"{where} cs1 and ci1 must be whole numbers of units, not {counts!r}")
    return tuple(count * unit * 1e-15 for count in counts)


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python -m douse.benches")
    parser.add_argument("bench", choices=(*ota.BENCH_NAMES, "clocks"))
    parser.add_argument("--ota", choices=ota.OTAS, default="ota1", help="the sizing record an OTA bench reads")
    parser.add_argument("--spec", type=Path, default=Path("specs/dsm2.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"),
                        help="where the plain twin's netlist lies (pz_compare)")
    args = parser.parse_args(argv)
    try:
        point = from_environment(os.environ if environment is None else environment)
        if args.bench == "clocks":
            for line in clocks.report(clocks.run(point, specification.load(args.spec))):
                print(line)
            return 0
        # ota_ac, pz_compare and ota_noise load the first integrator's capacitors and compare its plain twin
        if args.ota != "ota1" and args.bench != "ota_startup":
            raise BenchError(f"{args.bench} runs on ota1 only, not on {args.ota}")
        found = setup(specification.load(args.spec), point.process, point.temp, point.vdd, args.ota)
        result = ota.run(args.bench, point, found, args.netlists / f"{found.plain_cell}.spice",
                         capacitors(specification.load(args.spec)))
    except (BenchError, SpiceError, OtaError, SpecError, KitError, NetlistError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    # Only figures go to standard output, since signoff judges every line of it
    for name, value in result.figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
