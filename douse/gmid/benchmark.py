"""Time of the batch table build against the same sweep with one model load per point, for the record."""

import argparse
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from douse import spec as specification
from douse.circuits.netlist import Mos, cards
from douse.gmid.grid import FREQUENCIES, grid as read_grid
from douse.kit import DEVICES, model_name
from douse.spice.run import run


def points(grid):
    """Operating points of the whole build, and how many of them also get a noise analysis."""
    devices = len(grid.devices())
    biases = len(grid.vgs) * len(grid.vds) * len(grid.vsb)
    noisy = len(grid.vgs) * len(grid.noise_vds)
    runs = len(grid.temps) * len(grid.corners) * devices
    return runs * biases, runs * noisy


def deck(device, length, width, vgs, vds, vsb, noise):
    polarity = DEVICES[device]["polarity"]
    sign = 1 if polarity == "n" else -1
    lines = ["one point", f"vg g 0 dc {sign * vgs:g} ac 1", f"vd d 0 dc {sign * vds:g}", f"vb b 0 dc {-sign * vsb:g}",
             "vs s 0 dc 0", "hsense out 0 vs 1", *cards(Mos("1", device, "d", "g", "s", "b", width, length)),
             ".control", "op", f"print @m.x1.m{model_name(device)}[id]"]
    if noise:
        lines += [f"noise v(out) vg lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1"]
    return "\n".join(lines + ["quit", ".endc"]) + "\n"


def per_point(grid, corner, folder, count, noise):
    """Seconds for one point run on its own, with its own model load, averaged over count points."""
    device, lengths = next(iter(grid.lengths.items()))
    started = time.monotonic()
    for index in range(count):
        vgs = grid.vgs[(index * 7) % len(grid.vgs)]
        run(deck(device, lengths[index % len(lengths)], grid.widths[0], vgs, grid.noise_vds[0], 0.0, noise),
            folder / f"point{index}", corner=corner, temp=grid.temps[index % len(grid.temps)])
    return (time.monotonic() - started) / count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m douse.gmid.benchmark")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--tables", type=Path, default=Path("build/gmid"))
    parser.add_argument("--folder", type=Path, default=Path("build/gmid-benchmark"))
    parser.add_argument("--points", type=int, default=24)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    grid = read_grid(specification.load(args.spec))
    manifest = json.loads((args.tables / "manifest.json").read_text())
    seconds = {}
    for noise in (False, True):
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            shares = [pool.submit(per_point, grid, grid.corners[0], args.folder / f"{noise:d}{worker}", args.points // args.jobs,
                                  noise) for worker in range(args.jobs)]
            seconds[noise] = sum(share.result() for share in shares) / args.jobs
    total, noisy = points(grid)
    estimate = ((total - noisy) * seconds[False] + noisy * seconds[True]) / args.jobs
    print(f"batch build: {manifest['sweep_seconds']:.0f} s on {manifest['jobs']} workers, one model load per corner")
    print(f"one model load per point: {seconds[False]:.3f} s for an operating point, {seconds[True]:.3f} s with its "
          f"noise analysis, each timed over {args.points // args.jobs * args.jobs} points")
    print(f"{total} operating points, {noisy} of them with noise, would take about {estimate / 3600:.0f} h on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
